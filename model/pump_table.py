import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import calibration  # noqa: E402
from model import loopmodel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
CASES = ROOT / "tests" / "cases"
TARGET_FC = 3.2e6
AIM = (2.4e6, 4.2e6)
LIMITS = (2e6, 5e6)
WINDOW = (1.25, 0.45)
DRIFT = 0.03
MARGIN = 45.0
DIVIDES = range(8, 17)
CODES = range(8)


def fits(result, window):
    return result is not None and window[0] <= result["fc"] <= window[1] and result["margin"] >= MARGIN


def best_code(results, window=AIM):
    """The code whose worst fc over the given results lies nearest TARGET_FC by ratio, among those that keep every
    result inside window with 45 deg; None when no code does."""
    good = [code for code in CODES if all(fits(result[code], window) for result in results)]
    if not good:
        return None
    return min(good, key=lambda code: max(abs(math.log(result[code]["fc"] / TARGET_FC)) for result in results))


def nearest_code(results):
    """The code nearest TARGET_FC for one corner's result, whatever its margin."""
    reachable = [code for code in CODES if results[code] is not None]
    if not reachable:
        return 3
    return min(reachable, key=lambda code: abs(math.log(results[code]["fc"] / TARGET_FC)))


def corner_results(params, table):
    """{(N, band): {code: open-loop result}} for every band that serves N at this corner."""
    serving = loopmodel.serving_bands(params, table)
    return {(divide, band): {code: loopmodel.open_loop(params, band, divide, code) for code in CODES}
            for divide in DIVIDES for band in serving[divide]}


def constant_table(corners, table):
    """One code for each N and band over every corner where that band serves N, or the misses."""
    results = {name: corner_results(params, table) for name, params in corners.items()}
    keys = sorted({key for result in results.values() for key in result})
    codes, misses = {}, []
    for key in keys:
        seen = [result[key] for result in results.values() if key in result]
        code = best_code(seen) or best_code(seen, LIMITS)
        if code is None:
            misses.append(key)
        else:
            codes[key] = code
    return codes, misses, results


def speed_thresholds(corners, band):
    """Thresholds between the three corners' counts of one band: slow at or below, fast at or above."""
    counts = {name: loopmodel.sweep_counts(params)[band] for name, params in corners.items()}
    slow, typical, fast = counts["ss_hot"], counts["tt"], counts["ff_cold"]
    if not slow < typical < fast or fast >= 255:
        return None
    return (slow + typical) // 2, (typical + fast + 1) // 2, counts


def classed_table(corners, table):
    """Codes by speed class, N and band, each class from its own corner, with the speed band whose counts
    separate the corners most evenly."""
    choices = []
    for band in range(8):
        thresholds = speed_thresholds(corners, band)
        if thresholds is not None:
            slow_max, fast_min, counts = thresholds
            spread = min(counts["tt"] - counts["ss_hot"], counts["ff_cold"] - counts["tt"]) / counts["tt"]
            choices.append((spread, band, slow_max, fast_min))
    if not choices:
        raise loopmodel.ModelError("no band's count separates the three corners")
    _, band, slow_max, fast_min = max(choices)
    table = dict(table, speed_band=band, slow_max=slow_max, fast_min=fast_min)
    codes, misses = {}, []
    for speed, name in enumerate(("ss_hot", "tt", "ff_cold")):
        params = corners[name]
        if loopmodel.speed_class(params, table) != speed:
            raise loopmodel.ModelError(f"{name} does not fall in speed class {speed}")
        serving = loopmodel.serving_bands(params, table)
        for divide in DIVIDES:
            for band_code in range(8):
                results = {code: loopmodel.open_loop(params, band_code, divide, code) for code in CODES}
                if band_code in serving[divide]:
                    code = best_code([results]) or best_code([results], LIMITS)
                    if code is None:
                        misses.append((name, divide, band_code))
                        code = nearest_code(results)
                else:
                    code = nearest_code(results)
                codes[(speed, divide, band_code)] = code
    return codes, misses, table


def reach(params, band):
    """How far the band tunes from vpre up to the window top and down to its floor, as fractions."""
    centre = loopmodel.frequency(params, band, params["vpre"])
    top, floor = (loopmodel.frequency(params, band, volts) for volts in WINDOW)
    return top / centre - 1, 1 - floor / centre


def gate_counts(params, band):
    """The two counts that the sweep's gate can catch for a band at vpre. It counts whole fb edges, so a band of
    x counts reads floor(x) or floor(x) + 1, by where the ring's phase lies when the gate opens."""
    count = calibration.band_count(loopmodel.frequency(params, band, params["vpre"]))
    return math.floor(count), math.floor(count) + 1


def firmly_served(params, table):
    """Whether every N has a band, among those the sweep counts, that serves it at either count its gate can
    catch."""
    swept = [band for band, count in enumerate(loopmodel.sweep_counts(params)) if count != calibration.NOT_SWEPT]
    return all(any(all(calibration.serves(count, divide, table["below"], table["above"])
                       for count in gate_counts(params, band)) for band in swept)
               for divide in DIVIDES)


def acceptance(corners):
    """The widest acceptance, at most 12% on each side, that leaves every band at every corner a drift allowance
    beyond what its worst accepted count needs on the side of its target, and still serves every N at either count
    of the sweep's gate. The allowance starts at DRIFT and is given up in half percent steps until every N is
    served."""
    up = min(reach(params, band)[0] for params in corners.values() for band in range(8))
    down = min(reach(params, band)[1] for params in corners.values() for band in range(8))
    for step in range(int(DRIFT * 200), -1, -1):
        drift = step / 200
        # count c = 6N (1 - b) needs 1 / (1 - b) - 1 upwards; c = 6N (1 + a) needs 1 - 1 / (1 + a) downwards
        below = min(12, math.floor(100 * (1 - 1 / (1 + up - drift))))
        above = min(12, math.floor(100 * (1 / (1 - down + drift) - 1)))
        table = {"below": below, "above": above}
        if all(firmly_served(params, table) for params in corners.values()):
            return below, above, up, down, drift
    return 12, 12, up, down, None


def render(codes, table, runs, classed):
    lines = [f"{calibration.HEADER} from {'; '.join(runs)}; do not edit.",
             f"localparam int SPEED_BAND = {table['speed_band']};         // band whose sweep count classes the ring's speed",
             f"localparam int SPEED_SLOW_MAX = {table['slow_max']};     // count at or below which the class is slow (0)",
             f"localparam int SPEED_FAST_MIN = {table['fast_min']};   // count at or above which the class is fast (2); otherwise typical (1)",
             f"localparam int ACCEPT_BELOW_PCT = {table['below']};  // a band serves N when its count lies at most this far below 6N ...",
             f"localparam int ACCEPT_ABOVE_PCT = {table['above']};  // ... or at most this far above 6N",
             "",
             "function automatic logic [2:0] pump_code(input logic [1:0] speed, input logic [3:0] n, input logic [2:0] band);",
             "  logic [2:0] code;",
             "  case ({speed, n, band})"]
    for speed in range(3):
        for divide in DIVIDES:
            for band in range(8):
                code = codes.get((speed, divide, band)) if classed else codes.get((divide, band))
                if code is not None:
                    lines.append(f"    {{2'd{speed}, 4'd{divide - 8}, 3'd{band}}}: code = 3'd{code};")
    lines += ["    default: code = 3'd3;", "  endcase", "  return code;", "endfunction", ""]
    return "\n".join(lines)


def pump_code(table, params, divide, band):
    return calibration.code_for(table, loopmodel.speed_class(params, table), divide, band)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=str(calibration.TABLE))
    args = parser.parse_args()
    corners = {name: loopmodel.read_params(CASES / f"model_{name}.json") for name in CORNERS}
    runs = [corners[name]["run"] for name in CORNERS]
    below, above, up, down, drift = acceptance(corners)
    print(f"smallest reach from vpre over the corners: {100 * up:.1f}% up, {100 * down:.1f}% down")
    if drift is None:
        print("no acceptance inside the reach serves every N, so 12% is kept on both sides")
    else:
        print(f"acceptance {below}% below and {above}% above 6N leaves {100 * drift:.1f}% for drift")
    table = {"speed_band": 4, "slow_max": 0, "fast_min": 255, "below": below, "above": above}

    codes, misses, results = constant_table(corners, table)
    if not misses:
        print("one constant table by N and band holds 2 to 5 MHz and 45 deg at every corner")
        for name, result in results.items():
            worst = [(result[key][code]["fc"], result[key][code]["margin"]) for key, code in codes.items()
                     if key in result]
            print(f"{name}: fc {min(f for f, _ in worst) / 1e6:.2f} to {max(f for f, _ in worst) / 1e6:.2f} MHz, "
                  f"margin at least {min(m for _, m in worst):.1f} deg over {len(worst)} N and band pairs")
        constant = {(speed, divide, band): code for (divide, band), code in codes.items() for speed in range(3)}
        Path(args.output).write_text(render(constant, table, runs, True))
        return
    print("a constant table misses at " + ", ".join(f"N = {d} band {b}" for d, b in misses))
    codes, misses, table = classed_table(corners, table)
    for name, divide, band in misses:
        print(f"no code holds 2 to 5 MHz and 45 deg at {name}, N = {divide}, band {band}")
    print(f"speed class from band {table['speed_band']}: slow at or below {table['slow_max']}, "
          f"fast at or above {table['fast_min']}")
    Path(args.output).write_text(render(codes, table, runs, True))


if __name__ == "__main__":
    main()

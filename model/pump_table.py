import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import calibration  # noqa: E402
from model import loopmodel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLASSES = ("ss_hot", "tt", "ff_cold")   # corners of speed classes 0 (slow), 1 and 2 (fast)
CASES = ROOT / "tests" / "cases"
TARGET_FC = 3.2e6
AIM = (2.4e6, 4.2e6)
LIMITS = (2e6, 5e6)
WINDOW = (1.25, 0.45)
MARGIN = 45.0
DIVIDES = range(8, 17)
CODES = range(8)
# header function, width and the value of the unused class, which serves nothing
REACH_FUNCTIONS = (("span_up", 11, 0, "a count times this covers 6N above it"),
                   ("span_down", 11, 2047, "a count times this covers 6N below it"),
                   ("top_count", 8, 0, "highest 6N that the window top holds after drift"),
                   ("floor_count", 8, 255, "lowest 6N that the window floor holds after drift"))


# PUMP CODES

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


# SPEED CLASSES

def classes(cases):
    """The case files of each speed class, its own corner first: {corner: {name: params}}."""
    found = {}
    for corner in CLASSES:
        names = [corner] + [end for end, base in loopmodel.DRIFT_ENDS.items() if base == corner]
        missing = [name for name in names if name not in cases]
        if missing:
            raise loopmodel.ModelError("no case file for " + ", ".join(missing))
        found[corner] = {name: cases[name] for name in names}
    return found


def gate_counts(params, band):
    """The two counts that the sweep's gate can catch for a band at vpre. It counts whole fb edges, so a band of
    x counts reads floor(x) or floor(x) + 1, by where the ring's phase lies when the gate opens."""
    count = calibration.band_count(loopmodel.frequency(params, band, params["vpre"]))
    return math.floor(count), math.floor(count) + 1


def swept(params, band):
    """Whether the sweep reaches the band whatever the lower bands' gate counts."""
    return all(gate_counts(params, lower)[1] <= calibration.SWEEP_STOP for lower in range(band))


def speed_thresholds(grouped):
    """The speed band and its thresholds: of the bands that the sweep counts at every case file, the one whose
    gate counts leave the widest gap between the classes, each threshold in the middle of its gap. None where no
    band leaves a gap of two counts."""
    choices = []
    for band in range(8):
        if not all(swept(params, band) for group in grouped.values() for params in group.values()):
            continue
        spans = [[count for params in grouped[corner].values() for count in gate_counts(params, band)]
                 for corner in CLASSES]
        gaps = [min(spans[index + 1]) - max(spans[index]) for index in range(2)]
        if min(gaps) >= 2:
            slow_max = (max(spans[0]) + min(spans[1])) // 2
            fast_min = (max(spans[1]) + min(spans[2]) + 1) // 2
            choices.append((min(gaps), -band, band, slow_max, fast_min))
    if not choices:
        return None
    _, _, band, slow_max, fast_min = max(choices)
    return band, slow_max, fast_min


# REACH

def band_reach(group, band):
    """Reach of one band in one class: the spans up and down from vpre as ratios to the band's frequency there,
    the widest that any case file of the class shows, and the window ends as counts, the slowest top less a count
    and the fastest floor plus a count over every case file of the class. A band calibrated at one end of
    temperature and supply so still reaches at the other."""
    counts = [calibration.band_count(loopmodel.frequency(params, band, volts))
              for params in group.values() for volts in WINDOW]
    if min(counts) < 1:
        raise loopmodel.ModelError(f"band {band} counts under one at a window end")
    spans = [[loopmodel.frequency(params, band, volts) / loopmodel.frequency(params, band, params["vpre"])
              for params in group.values()] for volts in WINDOW]
    return {"span_up": math.floor(calibration.REACH_SCALE * max(spans[0])),
            "span_down": math.ceil(calibration.REACH_SCALE * min(spans[1])),
            "top_count": math.floor(min(counts[0::2])) - 1,
            "floor_count": math.ceil(max(counts[1::2])) + 1}


def reach_constants(grouped):
    """{name: {(speed, band): value}} for each of the reach constants."""
    found = {name: {} for name in calibration.REACH}
    for speed, corner in enumerate(CLASSES):
        for band in range(8):
            for name, value in band_reach(grouped[corner], band).items():
                found[name][(speed, band)] = value
    return found


def unserved(params, table):
    """The N for which no band serves at both counts that the gate can catch, at this case file."""
    speed = loopmodel.speed_class(params, table)
    bands = [band for band in range(8) if swept(params, band)]
    return [divide for divide in DIVIDES
            if not any(all(calibration.band_serves(count, divide, table, speed, band)
                           for count in gate_counts(params, band)) for band in bands)]


def balanced_code(results, seen, window):
    """Of the codes that hold the corner's result inside window with 45 deg, the one whose fc lies nearest TARGET_FC
    by ratio at its worst over the seen results, whatever their margin; None when no code holds the corner."""
    good = [code for code in CODES if fits(results[code], window)
            and all(result[code] is not None for result in seen)]
    if not good:
        return None
    return min(good, key=lambda code: max(abs(math.log(result[code]["fc"] / TARGET_FC)) for result in seen))


def classed_codes(grouped, table):
    """Codes by speed class, N and band. A pair that the corner stores takes the code that holds the corner inside
    the aim, else inside the limits. A pair that serves at the corner without being stored there can be stored
    after drift, so of the codes that hold the corner it takes the one nearest the target at its worst over every
    case file of the class where it serves. A pair that serves only at drift ends takes the code that holds them
    inside the aim, else the limits, and any other pair the code nearest the target at the corner. Also returns the
    pairs that serve at the corner where no code holds."""
    codes, misses = {}, []
    for speed, corner in enumerate(CLASSES):
        group = grouped[corner]
        serving = {name: loopmodel.serving_bands(params, table) for name, params in group.items()}
        counts = dict(enumerate(loopmodel.sweep_counts(group[corner])))
        for divide in DIVIDES:
            stored = calibration.choice(counts, divide, table, speed)
            for band in range(8):
                results = {name: {code: loopmodel.open_loop(params, band, divide, code) for code in CODES}
                           for name, params in group.items()}
                own = results[corner]
                seen = [results[name] for name in group if band in serving[name][divide]]
                if band == stored:
                    code = best_code([own]) or best_code([own], LIMITS)
                elif band in serving[corner][divide]:
                    code = balanced_code(own, seen, AIM) or balanced_code(own, seen, LIMITS)
                elif seen:
                    code = best_code(seen) or best_code(seen, LIMITS)
                else:
                    code = None
                if code is None and band in serving[corner][divide]:
                    misses.append((corner, divide, band))
                codes[(speed, divide, band)] = code if code is not None else nearest_code(own)
    return codes, misses


# HEADER

def render(codes, table, sources):
    scale = calibration.REACH_SCALE
    lines = [f"{calibration.HEADER} from {'; '.join(sources)}; do not edit.",
             f"localparam int SPEED_BAND = {table['speed_band']};         // band whose sweep count classes the ring's speed",
             f"localparam int SPEED_SLOW_MAX = {table['slow_max']};    // count at or below which the class is slow (0)",
             f"localparam int SPEED_FAST_MIN = {table['fast_min']};    // count at or above which the class is fast (2); otherwise typical (1)",
             f"localparam int REACH_SCALE = {scale};  // spans are in parts per thousand of the count",
             ""]
    for name, width, unused, about in REACH_FUNCTIONS:
        lines += [f"// {about}, by speed class and band",
                  f"function automatic logic [{width - 1}:0] {name}(input logic [1:0] speed, input logic [2:0] band);",
                  f"  logic [{width - 1}:0] value;",
                  "  case ({speed, band})"]
        for speed in range(3):
            for band in range(8):
                lines.append(f"    {{2'd{speed}, 3'd{band}}}: value = {width}'d{table[name][(speed, band)]};")
        lines += [f"    default: value = {width}'d{unused};", "  endcase", "  return value;", "endfunction", ""]
    lines += ["function automatic logic [2:0] pump_code(input logic [1:0] speed, input logic [3:0] n, input logic [2:0] band);",
              "  logic [2:0] code;",
              "  case ({speed, n, band})"]
    for speed in range(3):
        for divide in DIVIDES:
            for band in range(8):
                code = codes.get((speed, divide, band))
                if code is not None:
                    lines.append(f"    {{2'd{speed}, 4'd{divide - 8}, 3'd{band}}}: code = 3'd{code};")
    lines += ["    default: code = 3'd3;", "  endcase", "  return code;", "endfunction", ""]
    return "\n".join(lines)


def pump_code(table, params, divide, band):
    return calibration.code_for(table, loopmodel.speed_class(params, table), divide, band)


def read_cases(folder):
    """Every model case file in folder by name (model_NAME.json)."""
    names = list(CLASSES) + list(loopmodel.DRIFT_ENDS)
    missing = [name for name in names if not (Path(folder) / f"model_{name}.json").exists()]
    if missing:
        raise loopmodel.ModelError(f"{folder} lacks " + ", ".join(f"model_{name}.json" for name in missing))
    return {name: loopmodel.read_params(Path(folder) / f"model_{name}.json") for name in names}


def make_table(cases):
    """The speed classes, reach constants and codes from the case files, and the serving pairs that no code
    holds."""
    grouped = classes(cases)
    speed = speed_thresholds(grouped)
    if speed is None:
        raise loopmodel.ModelError("no band's count separates the three speed classes")
    band, slow_max, fast_min = speed
    table = {"speed_band": band, "slow_max": slow_max, "fast_min": fast_min}
    table |= reach_constants(grouped)
    for speed_class, corner in enumerate(CLASSES):
        for name, params in grouped[corner].items():
            if loopmodel.speed_class(params, table) != speed_class:
                raise loopmodel.ModelError(f"{name} does not fall in speed class {speed_class}")
    table["codes"], misses = classed_codes(grouped, table)
    return table, misses, grouped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=str(calibration.TABLE))
    parser.add_argument("--cases", default=str(CASES))
    args = parser.parse_args()
    cases = read_cases(args.cases)
    table, misses, grouped = make_table(cases)
    print(f"speed class from band {table['speed_band']}: slow at or below {table['slow_max']}, "
          f"fast at or above {table['fast_min']}")
    for speed, corner in enumerate(CLASSES):
        print(f"class {speed} ({', '.join(grouped[corner])}): "
              + "; ".join(f"{name} " + ", ".join(str(table[name][(speed, band)]) for band in range(8))
                          for name in calibration.REACH))
        for name, params in grouped[corner].items():
            gaps = unserved(params, table)
            if gaps:
                print(f"{name}: no band serves N = {', '.join(map(str, gaps))} at both gate counts")
    for corner, divide, band in misses:
        print(f"no code holds 2 to 5 MHz and 45 deg at {corner}, N = {divide}, band {band}")
    folder = Path(args.cases)
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    sources = [f"{shown}/model_{name}.json ({cases[name]['run']})" for name in cases]
    Path(args.output).write_text(render(table["codes"], table, sources))


if __name__ == "__main__":
    main()

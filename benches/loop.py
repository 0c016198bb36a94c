import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import loop, measure, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=sorted(loop.FORMS), default="split")
    args = parser.parse_args()
    where = spice.corner()

    band, frequencies = loop.choose_band(where, loop.N * loop.FREF)
    fit, kvco, points = loop.fit_oscillator(where, band)
    print(f"# form: {args.form}, {loop.FORMS[args.form]}")
    print(f"# band {band} chosen, f(0.85 V) by band: " + ", ".join(f"{f / 1e6:.0f}" for f in frequencies) + " MHz")
    spice.figure("band", band)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    code = loop.pump_code(kvco)
    spice.figure("pump_code", code)

    time, wave, paired, errors = loop.settle(where, args.form, band, code, fit)
    figures = measure.lock_figures(paired, errors)
    settled = measure.settle_time(paired, errors, 100e-12)
    spice.figure("start_error_ps", figures["start"] * 1e12)
    spice.figure("lock_error_ps", figures["lock"] * 1e12)
    spice.figure("static_error_ps", figures["static"] * 1e12)
    if settled is not None:
        spice.figure("settle_us", (settled - paired[0]) * 1e6)
    if settled is None or settled > paired[-20]:
        print("# the run ended before the phase error stayed within 100 ps for 20 cycles")


if __name__ == "__main__":
    main()

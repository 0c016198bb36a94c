import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import loop, spice  # noqa: E402
from model import blocks  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=sorted(loop.FORMS), default="split")
    args = parser.parse_args()
    loop.settling_bench(spice.corner(), blocks.table_rows, args.form)


if __name__ == "__main__":
    main()

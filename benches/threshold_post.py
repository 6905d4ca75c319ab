#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

# The script is run by path from any folder, so the project root is put on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caurex.converter import LSB  # noqa: E402
from caurex.threshold import (  # noqa: E402
    ideal_tap,
    parse_bisect_lines,
    parse_tap_volts,
    threshold_from_bisection,
)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Slice threshold from the bisection log of the slice bench")
    parser.add_argument("--tap-index", type=int, required=True, help="slice index k, ideal tap 0.35 V + k LSB")
    parser.add_argument("--tap-volts", type=float, help="simulated tap voltage, else the log's tap_volts line")
    parser.add_argument("--cell-mv", type=float, default=20.0 / 64,
                        help="cell of the search grid; the final bracket may be no wider")
    parser.add_argument("--file", default="run.log")
    args = parser.parse_args(argv)

    path = Path(os.environ.get("SIGNOFF_DIR") or ".") / args.file
    try:
        ideal = ideal_tap(args.tap_index)
        if not path.is_file():
            raise ValueError(f"{path}: no such log")
        lines = path.read_text(errors="replace").splitlines()
        # VIN is printed to six digits, which widens a one-cell bracket by up to 1 uV
        steps = parse_bisect_lines(lines, str(path))
        threshold = threshold_from_bisection(steps, min_steps=2, max_bracket=args.cell_mv * 1e-3 + 1.5e-6)

        # A tap more than half an LSB away from its ideal value means a wrong --tap-index.
        tap = args.tap_volts if args.tap_volts is not None else parse_tap_volts(lines, str(path))
        if tap is not None and abs(tap - ideal) > LSB / 2:
            raise ValueError(f"tap at {tap!r} V is not tap {args.tap_index} ({ideal!r} V)")
    except (OSError, ValueError) as problem:
        print(f"threshold_post: {problem}", file=sys.stderr)
        return 1

    print(f"threshold_v = {threshold.volts:.7f}")
    print(f"error_mv = {(threshold.volts - ideal) * 1e3:.4f}")
    if tap is not None:
        print(f"offset_mv = {(threshold.volts - tap) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

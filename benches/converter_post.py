#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# The script is run by path from any folder, so the project root is put on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caurex.converter import code_error_lsb, conversions, sampling_delay, sndr_db  # noqa: E402
from caurex.record import read_wrdata  # noqa: E402


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Conversion figures of the whole-converter bench")
    parser.add_argument("--start-ns", type=float, default=0.0, help="skip CLK edges before this time")
    parser.add_argument("--conversions", type=int, default=128)
    parser.add_argument("--read-offset-ns", type=float, default=0.2, help="code read time before the next edge")
    parser.add_argument("--logic-volts", type=float, help="bit decision level, else half of each bit's swing")
    parser.add_argument("--file", default="converter.dat")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        record = read_wrdata(folder / args.file)
        result = conversions(
            record,
            count=args.conversions,
            start=args.start_ns * 1e-9,
            read_offset=args.read_offset_ns * 1e-9,
            logic_level=args.logic_volts,
        )
        sndr = sndr_db(result.codes)
        error = code_error_lsb(result.vin, result.codes)
        # the search stays within half a period and within the record
        span = min(
            0.45 * float(np.median(np.diff(result.edges))),
            float(result.edges[0] - record.time[0]),
            float(record.time[-1] - result.edges[-1]),
        )
        delay = sampling_delay(record, result, span=span)
        if not math.isfinite(sndr):
            raise ValueError("SNDR is not finite (no noise in the codes)")
    except ValueError as problem:
        print(f"converter_post: {problem}", file=sys.stderr)
        return 1

    # PLOT DATA
    ideal = result.ideal
    lines = ["index,vin,code,ideal"]
    for index, (vin, code, expected) in enumerate(zip(result.vin, result.codes, ideal)):
        lines.append(f"{index},{vin:.7e},{code},{expected}")
    try:
        (folder / "codes.csv").write_text("\n".join(lines) + "\n")
    except OSError as problem:
        print(f"converter_post: cannot write codes.csv ({problem})", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.4f}")
    print(f"code_error_lsb = {error}")
    print(f"conversions = {result.codes.size}")
    print(f"sampling_delay_ns = {delay * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

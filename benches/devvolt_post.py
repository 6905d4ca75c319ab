#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

# The script is run by path from any folder, so the project root is put on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caurex.devvolt import NetlistError, RawError, device_stress, read_devices, read_raw, report_lines  # noqa: E402


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Largest terminal voltages of every MOS device in a run")
    parser.add_argument("--netlist", default="run.sp", help="the run's deck, which includes its cells")
    parser.add_argument("--file", default="devvolt.raw")
    parser.add_argument("--worst", type=int, default=12, help="devices listed, worst first")
    parser.add_argument("--limit", type=float, default=1.65, help="rating counted against in the listing")
    parser.add_argument("--keep-raw", action="store_true", help="leave the raw file in the run folder")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    raw = folder / args.file
    try:
        devices = read_devices(folder / args.netlist)
        names, data = read_raw(raw)
        stresses = device_stress(devices, names, data)
    except (NetlistError, RawError) as problem:
        print(f"devvolt_post: {problem}", file=sys.stderr)
        return 1
    finally:
        # every vector of the run is in the raw file, tens of MB a run, so it goes once read
        if not args.keep_raw:
            raw.unlink(missing_ok=True)

    for line in report_lines(stresses, args.worst, args.limit):
        print(line)
    print(f"max_v = {stresses[0].magnitude:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Writes the ASCII raw records in this folder, named .txt because git ignores .raw; the netlists
beside them are kept by hand.

Run as python3 tests/cases/devvolt/make_records.py [folder].
"""
import sys
from pathlib import Path

NAMES = ["time", "v(in)", "v(out)", "v(vdd)", "v(xtop.mid)", "i(vvdd)"]
ROWS = [
    [0.0, 0.0, 0.0, 1.2, 0.0, -1e-6],
    [1e-9, 1.2, 0.1, 1.2, 0.5, -2e-6],
    [2e-9, 0.3, 0.2, 1.2, 1.9, -3e-6],
]


def record_text(names, rows, garble=None):
    lines = ["Title: two-level netlist", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point, row in enumerate(rows):
        text = [f"{value:.15e}" for value in row]
        # one value of the second point loses its exponent digits
        if garble is not None and point == garble:
            text[2] = "1.0e-0x"
        lines.append(f" {point}\t{text[0]}")
        lines.extend(f"\t{value}" for value in text[1:])
    return "\n".join(lines) + "\n\n"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    (folder / "record.txt").write_text(record_text(NAMES, ROWS))
    (folder / "record_garbled.txt").write_text(record_text(NAMES, ROWS, garble=1))
    # the inner node xtop.mid is not saved
    keep = [0, 1, 2, 3, 5]
    (folder / "record_nomid.txt").write_text(
        record_text([NAMES[index] for index in keep], [[row[index] for index in keep] for row in ROWS])
    )


if __name__ == "__main__":
    main()

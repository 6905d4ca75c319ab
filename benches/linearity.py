#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

# The script is run by path from any folder, so the project root is put on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caurex import model  # noqa: E402
from caurex.bench import CLOCK_MHZ, FAILURES, RAMP, fail, parameter_set, print_characterisation  # noqa: E402
from caurex.characterise import Corner, characterise  # noqa: E402
from caurex.linearity import histogram_linearity  # noqa: E402


def main() -> int:
    try:
        corner = Corner.from_environment()

        # TRANSISTOR CHARACTERISATION
        # A clocked ramp's previous sample is within an LSB of the present one, so the searches after
        # a sample at a rail are left out and the model's memory term is held at zero.
        result = characterise(corner, memory=False)

        # MODEL RAMP
        binary = model.build(corner.folder)
        codes = model.run(binary, corner.folder, [parameter_set(result)], RAMP, CLOCK_MHZ[corner.speed], "ramp")[0]
        linearity = histogram_linearity(codes)
    except FAILURES as problem:
        return fail("linearity", problem)

    rows = ["code,dnl_lsb,inl_lsb"]
    for code, dnl in zip(linearity.inner, linearity.dnl):
        rows.append(f"{code},{dnl:.5f},{linearity.inl[code - 1]:.5f}")
    rows.append(f"15,,{linearity.inl[-1]:.5f}")
    (corner.folder / "linearity.csv").write_text("\n".join(rows) + "\n")

    print_characterisation(result)
    print(f"missing_codes = {len(linearity.missing)}")
    print(f"dnl_lsb = {linearity.dnl_lsb:.4f}")
    print(f"inl_lsb = {linearity.inl_lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

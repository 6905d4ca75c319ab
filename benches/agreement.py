#!/usr/bin/env python3
import re
import sys
from pathlib import Path

# The script is run by path from any folder, so the project root is put on the import path.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caurex import model  # noqa: E402
from caurex.bench import CLOCK_MHZ, FAILURES, fail, parameter_set, print_characterisation  # noqa: E402
from caurex.characterise import CharacteriseError, Corner, characterise, start_deck  # noqa: E402
from caurex.converter import conversions, sndr_db  # noqa: E402
from caurex.record import read_wrdata  # noqa: E402

# the blocks of the converter deck that signoff's netlist already holds
CELL_FILES = ("ip/sampler.sp", "ip/slice.sp")


def converter_deck(corner: Corner) -> str:
    """The converter bench's own deck on signoff's header and netlist, with its includes resolved."""
    lines = (ROOT / "benches" / "converter.sp").read_text().splitlines()
    deck = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line)
        if match and match.group(1) in CELL_FILES:
            continue
        if match and match.group(1).endswith(".inc"):
            deck += (ROOT / match.group(1)).read_text().replace("$ROOT", str(ROOT)).splitlines()
            continue
        deck.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(deck) + "\n"
    if "$ROOT" in text or ".include $" in text:
        raise CharacteriseError("converter deck keeps an unresolved include")
    return text


def main() -> int:
    try:
        corner = Corner.from_environment()
        if corner.fclk_mhz != CLOCK_MHZ[corner.speed]:
            raise CharacteriseError(f"the agreement is taken at {CLOCK_MHZ[corner.speed]:g} MHz, not {corner.fclk_mhz}")

        # TRANSISTOR CONVERTER AND CHARACTERISATION
        # The converter deck runs on its own thread beside the characterisation, and is stopped when
        # the characterisation fails, so that a failed bench does not hold a core for 20 minutes.
        folder = corner.folder / "converter"
        converter = start_deck(folder, "converter", converter_deck(corner))
        try:
            result = characterise(corner)
        except BaseException:
            converter.stop()
            raise
        converter.finish()
        record = read_wrdata(folder / "converter.dat")
        transistor = conversions(record, count=128)
        transistor_sndr = sndr_db(transistor.codes)

        # MODEL ON THE SAME INPUT SAMPLES
        binary = model.build(corner.folder)
        codes = model.run(binary, corner.folder, [parameter_set(result)], transistor.vin, corner.fclk_mhz, "sine")[0]
        model_sndr = sndr_db(codes)
    except FAILURES as problem:
        return fail("agreement", problem)

    rows = ["index,vin,transistor,model"]
    for index, (vin, code, modelled) in enumerate(zip(transistor.vin, transistor.codes, codes)):
        rows.append(f"{index},{vin:.7e},{code},{modelled}")
    (corner.folder / "agreement.csv").write_text("\n".join(rows) + "\n")

    print_characterisation(result)
    print(f"sndr_transistor_db = {transistor_sndr:.3f}")
    print(f"sndr_model_db = {model_sndr:.3f}")
    print(f"code_differences = {int((codes != transistor.codes).sum())}")
    print(f"sndr_error_db = {abs(model_sndr - transistor_sndr):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

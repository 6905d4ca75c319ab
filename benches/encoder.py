#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The script is run by path from any folder, so the project root is put on the import path.
sys.path.insert(0, str(ROOT))

from caurex.encoder import BenchLogError, parse_encoder_bench, parse_reset_test  # noqa: E402

BENCH = ROOT / "benches" / "encoder_tb.sv"
RESET_TEST = ROOT / "benches" / "encoder_reset_tb.sv"
MODEL = ROOT / "model" / "caurex.sv"
ENCODER = ROOT / "rtl" / "encoder.sv"

# registers start from random values with a fixed seed, so the reset checks see a real clear
VERILATOR_RUN_OPTIONS = ["+verilator+rand+reset+2", "+verilator+seed+7"]


class RunError(RuntimeError):
    """A tool that is missing, or a build or run that failed."""


def run_folder(argument: str | None) -> Path:
    """$SIGNOFF_DIR, else the folder given on the command line; never the source tree outside build/."""
    given = os.environ.get("SIGNOFF_DIR") or argument
    if not given:
        raise RunError("no run folder: set SIGNOFF_DIR or give a folder")
    folder = Path(given).resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise RunError(f"{folder} is in the source tree; runs go under {ROOT / 'build'}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(argv: list[str], log: Path, folder: Path) -> str:
    """Run a tool in the run folder with both streams in its log; its output on success."""
    if shutil.which(argv[0]) is None:
        raise RunError(f"{argv[0]} is not installed")
    with open(log, "w") as stream:
        done = subprocess.run(argv, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RunError(f"{argv[0]} exited with {done.returncode}; see {log}")
    return log.read_text(errors="replace")


def verilator_bench(folder: Path) -> tuple[tuple[str, ...], int]:
    objects = folder / "encoder_tb"
    shutil.rmtree(objects, ignore_errors=True)
    run(
        ["verilator", "--binary", "--timing", "--x-initial", "unique", "-j", "1",
         "--top-module", "encoder_tb", "--Mdir", str(objects), "-o", "encoder_tb",
         str(BENCH), str(MODEL), str(ENCODER)],
        folder / "verilator.log", folder,
    )
    log = folder / "encoder_tb.log"
    result = parse_encoder_bench(run([str(objects / "encoder_tb"), *VERILATOR_RUN_OPTIONS], log, folder), str(log))
    return result.failing, result.failures


def icarus_reset_test(folder: Path) -> tuple[tuple[str, ...], int]:
    image = folder / "encoder_reset.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), str(RESET_TEST), str(ENCODER)], folder / "iverilog.log", folder)
    log = folder / "encoder_reset.log"
    result = parse_reset_test(run(["vvp", "-n", str(image)], log, folder), str(log))
    return result.unknown, result.unknown_outputs


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Encoder bench in Verilator and reset test in Icarus")
    parser.add_argument("folder", nargs="?", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)

    try:
        folder = run_folder(args.folder)
    except (OSError, RunError) as problem:
        print(f"encoder: {problem}", file=sys.stderr)
        return 1

    # both runs go ahead even when the first one fails, so one run shows every problem
    figures, problems = {}, []
    for figure, job in (("failures", verilator_bench), ("unknown_outputs", icarus_reset_test)):
        try:
            lines, figures[figure] = job(folder)
        except (OSError, RunError, BenchLogError) as problem:
            problems.append(f"{job.__name__}: {problem}")
            continue
        for line in lines:
            print(line)

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    for problem in problems:
        print(f"encoder: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "benches" / "model_tb.sv", ROOT / "model" / "caurex.sv", ROOT / "rtl" / "encoder.sv")


class ModelError(RuntimeError):
    """A model build or run that failed, or a code file that is garbled."""


@dataclass(frozen=True)
class ParameterSet:
    """One converter for the model: a row (k, tap, offset, noise, memory_low, memory_high) for each slice."""

    slices: list[tuple[int, float, float, float, float, float]]
    decision_1mv: float  # s
    tau: float  # s
    seed: int = 1

    def records(self) -> str:
        if sorted(row[0] for row in self.slices) != list(range(1, 16)):
            raise ModelError("a parameter set needs exactly one row for each slice 1..15")
        lines = [f"decision {self.decision_1mv:.6e} {self.tau:.6e} {self.seed}"]
        lines += [
            f"slice {k} {tap:.9f} {offset:.9e} {noise:.9e} {low:.9e} {high:.9e}"
            for k, tap, offset, noise, low, high in self.slices
        ]
        lines.append("convert")
        return "\n".join(lines) + "\n"


def build(folder: Path) -> Path:
    """Verilate the model and its bench into folder, and return the executable."""
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "model_obj"
    command = [
        "verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "--Mdir", str(objects),
        "-o", "model_tb", "--top-module", "model_tb", *map(str, SOURCES),
    ]
    with (folder / "model_build.log").open("w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    binary = objects / "model_tb"
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"model build failed, see {folder / 'model_build.log'}")
    return binary


def parse_codes(text: str, draws: int, samples: int, source: str = "<codes>") -> np.ndarray:
    """Codes as a draws x samples array from lines of hex digits, one line a parameter set."""
    lines = text.split()
    if len(lines) != draws:
        raise ModelError(f"{source}: {len(lines)} conversion runs, {draws} expected")
    codes = np.zeros((draws, samples), dtype=np.int64)
    for row, line in enumerate(lines):
        if len(line) != samples:
            raise ModelError(f"{source}: run {row} has {len(line)} codes, {samples} expected")
        try:
            codes[row] = [int(digit, 16) for digit in line]
        except ValueError:
            raise ModelError(f"{source}: run {row} holds a code that is not a hex digit") from None
    return codes


def run(binary: Path, folder: Path, sets: list[ParameterSet], inputs, clock_mhz: float, name: str = "model") -> np.ndarray:
    """Codes of every parameter set over the same inputs, one conversion an input."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ModelError("inputs must be a non-empty list of finite volts")
    params = folder / f"{name}_params.txt"
    source = folder / f"{name}_inputs.txt"
    codes = folder / f"{name}_codes.txt"
    params.write_text("".join(parameter_set.records() for parameter_set in sets))
    source.write_text("\n".join(f"{value:.9f}" for value in inputs) + "\n")
    half_ps = round(0.5e6 / clock_mhz)
    with (folder / f"{name}.log").open("w") as log:
        result = subprocess.run(
            [str(binary), f"+params={params}", f"+inputs={source}", f"+codes={codes}", f"+half_ps={half_ps}"],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0 or "model_tb: done" not in (folder / f"{name}.log").read_text(errors="replace"):
        raise ModelError(f"model run failed, see {folder / f'{name}.log'}")
    return parse_codes(codes.read_text(), len(sets), inputs.size, str(codes))

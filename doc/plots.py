#!/usr/bin/env python3
import argparse
import io
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from PIL import Image, PngImagePlugin

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from caurex.converter import BITS, sndr_db  # noqa: E402

SAMPLE_RATE_MHZ = {0: 40, 1: 160}  # by SPEED
FULL_SCALE_CODES = 2**BITS / 2  # amplitude of a full-scale sine
SPECTRUM_FLOOR_DB = -80.0
FIGURE_SIZE = (6.0, 4.0)  # inches at 100 dpi
DPI = 100
MAX_BYTES = 60_000
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(ValueError):
    pass


# READING

def read_figure(path: Path, name: str) -> float:
    """The one 'name = number' line of a log."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        key, equals, value = line.partition(" = ")
        if not equals or key.strip() != name:
            continue
        text = value.strip()
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise PlotError(f"{path}:{number}: bad {name} line {line.strip()!r}")
        found.append(float(text))
    if not found:
        raise PlotError(f"{path}: no {name} line")
    if len(found) > 1:
        raise PlotError(f"{path}: {name} printed {len(found)} times")
    return found[0]


def read_param(path: Path, name: str) -> float:
    """A numeric .param of a run deck; signoff writes it twice, and both copies must agree."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = set()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if key.lower() != name.lower():
                continue
            if not equals or not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise PlotError(f"{path}:{number}: {name} is not a number ({word!r})")
            found.add(float(value))
    if not found:
        raise PlotError(f"{path}: no .param {name}")
    if len(found) > 1:
        raise PlotError(f"{path}: .param {name} has several values {sorted(found)}")
    return found.pop()


def speed_label(speed: float) -> str:
    if speed not in SAMPLE_RATE_MHZ:
        raise PlotError(f"SPEED {speed:g} has no sample rate")
    return f"{SAMPLE_RATE_MHZ[int(speed)]} MS/s"


def run_folders(folder: Path, bench: str) -> list[Path]:
    """The run folders of one bench in a signoff output folder."""
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    spec = folder / "spec" / bench
    if not spec.is_dir():
        raise PlotError(f"{folder}: no {bench} runs (spec/{bench} is missing)")
    runs = sorted(path for path in spec.iterdir() if path.is_dir())
    if not runs:
        raise PlotError(f"{spec}: empty")
    return runs


# SPECTRUM

@dataclass(frozen=True)
class Spectrum:
    run: Path
    frequency_mhz: np.ndarray
    level_dbfs: np.ndarray
    sndr_db: float
    conversions: int


def converter_run(folder: Path) -> Path:
    """A converter run folder, given itself or the signoff output folder that holds it."""
    if (folder / "codes.csv").is_file():
        return folder
    runs = [run for run in run_folders(folder, "converter") if (run / "codes.csv").is_file()]
    if len(runs) != 1:
        raise PlotError(f"{folder}: {len(runs)} converter runs with codes.csv, so give the run folder itself")
    return runs[0]


def read_codes(path: Path, conversions: int) -> np.ndarray:
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != "index,vin,code,ideal":
        raise PlotError(f"{path}: header is not index,vin,code,ideal")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        good = len(fields) == 4 and re.fullmatch(NUMBER, fields[1]) is not None
        if not good or not all(re.fullmatch(r"\d+", fields[column]) for column in (0, 2, 3)):
            raise PlotError(f"{path}:{number}: bad row {line.strip()!r}")
        if int(fields[0]) != number - 2:
            raise PlotError(f"{path}:{number}: index {fields[0]}, expected {number - 2}")
        code = int(fields[2])
        if code >= 2**BITS:
            raise PlotError(f"{path}:{number}: code {code} is out of range")
        codes.append(code)
    if len(codes) != conversions:
        raise PlotError(f"{path}: {len(codes)} conversions, {conversions} expected")
    return np.array(codes, dtype=float)


def spectrum(folder: Path, conversions: int = 128) -> Spectrum:
    run = converter_run(folder)
    codes = read_codes(run / "codes.csv", conversions)
    clock_mhz = read_param(run / "run.sp", "fclk_mhz")

    # single-sided amplitude against a full-scale sine, DC left out
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) / codes.size
    amplitude[1:] *= 2.0
    if codes.size % 2 == 0:
        amplitude[-1] /= 2.0
    bins = np.arange(1, amplitude.size)
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(amplitude[bins] / FULL_SCALE_CODES)
    return Spectrum(
        run=run,
        frequency_mhz=bins * clock_mhz / codes.size,
        level_dbfs=level,
        sndr_db=sndr_db(codes),
        conversions=codes.size,
    )


# LINEARITY

@dataclass(frozen=True)
class Linearity:
    label: str
    run: Path
    codes: np.ndarray
    dnl_lsb: np.ndarray  # codes[:-1]
    inl_lsb: np.ndarray


def read_linearity_csv(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != "code,dnl_lsb,inl_lsb":
        raise PlotError(f"{path}: header is not code,dnl_lsb,inl_lsb")
    rows = lines[1:]
    expected = 2**BITS - 1
    if len(rows) != expected:
        raise PlotError(f"{path}: {len(rows)} codes, {expected} expected")
    codes, dnl, inl = [], [], []
    for number, line in enumerate(rows, start=2):
        fields = line.strip().split(",")
        last = number == len(rows) + 1
        good = (
            len(fields) == 3
            and fields[0] == str(number - 1)
            and (fields[1] == "" if last else re.fullmatch(NUMBER, fields[1]) is not None)
            and re.fullmatch(NUMBER, fields[2]) is not None
        )
        if not good:
            raise PlotError(f"{path}:{number}: bad row {line.strip()!r}")
        codes.append(int(fields[0]))
        if not last:
            dnl.append(float(fields[1]))
        inl.append(float(fields[2]))
    return np.array(codes), np.array(dnl), np.array(inl)


def linearity(folders: list[Path]) -> list[Linearity]:
    series = {}
    for folder in folders:
        for run in run_folders(folder, "linearity"):
            match = re.fullmatch(r"(.+)_speed_(" + NUMBER + ")", run.name)
            if not match:
                raise PlotError(f"{run}: folder name is not CORNER_speed_S")
            label = f"{match[1]}, {speed_label(float(match[2]))}"
            if label in series:
                raise PlotError(f"{run}: {label} also in {series[label].run}")
            codes, dnl, inl = read_linearity_csv(run / "linearity.csv")
            series[label] = Linearity(label, run, codes, dnl, inl)
    return sorted(series.values(), key=lambda item: item.run.name)


# THRESHOLD

@dataclass(frozen=True)
class Threshold:
    speed: float
    error_mv: np.ndarray

    @property
    def sigma_mv(self) -> float:
        return float(np.std(self.error_mv, ddof=1))  # sample sigma, as in the signoff table


def threshold(folder: Path, corner: str = "typical", samples: int = 30) -> list[Threshold]:
    """Threshold error of every mismatch sample at one corner, a series for each speed."""
    found: dict[float, dict[int, float]] = {}
    corners = set()
    for run in run_folders(folder, "threshold"):
        match = re.fullmatch(r"(.+)_speed_(" + NUMBER + r")(?:_sample_(\d+))?", run.name)
        if not match:
            raise PlotError(f"{run}: folder name is not CORNER_speed_S_sample_N")
        corners.add(match[1])

        # a run without a sample number is the nominal one, which has no mismatch
        if match[1] != corner or match[3] is None:
            continue
        errors = found.setdefault(float(match[2]), {})
        errors[int(match[3])] = read_figure(run / "post.log", "error_mv")
    if not found:
        raise PlotError(f"{folder}: no mismatch samples at {corner} (corners present: {', '.join(sorted(corners))})")

    result = []
    for speed, errors in sorted(found.items()):
        missing = sorted(set(range(1, samples + 1)) - set(errors))
        extra = sorted(set(errors) - set(range(1, samples + 1)))
        if missing or extra:
            raise PlotError(
                f"{folder}: {corner} speed {speed:g} has {len(errors)} samples, {samples} expected "
                f"(missing {missing or 'none'}, beyond {extra or 'none'})"
            )
        speed_label(speed)
        result.append(Threshold(speed, np.array([errors[index] for index in sorted(errors)])))
    return result


# OVERDRIVE

@dataclass(frozen=True)
class Overdrive:
    label: str
    overdrive_mv: np.ndarray
    delay_ns: np.ndarray


def overdrive(folder: Path, points: int = 5) -> list[Overdrive]:
    """Decision time against overdrive, a series for each corner and speed."""
    series: dict[str, list[tuple[float, float]]] = {}
    for run in run_folders(folder, "overdrive"):
        match = re.fullmatch(r"(.*)_overdrive_(" + NUMBER + ")(.*)", run.name)
        if not match:
            raise PlotError(f"{run}: folder name holds no overdrive")
        volts = read_param(run / "run.sp", "overdrive")
        if not math.isclose(volts, float(match[2]), rel_tol=1e-9):
            raise PlotError(f"{run}: run.sp sets overdrive={volts:g}, the folder name {match[2]}")
        if volts <= 0.0:
            raise PlotError(f"{run}: overdrive {volts:g} V is not positive")
        delay = read_figure(run / "run.log", "delay_ns")
        if delay <= 0.0:
            raise PlotError(f"{run}: delay_ns {delay:g} is not positive")
        rest = match[1] + match[3]
        speed = re.fullmatch(r"(.+)_speed_(" + NUMBER + ")", rest)
        label = f"{speed[1]}, {speed_label(float(speed[2]))}" if speed else rest
        series.setdefault(label, []).append((volts * 1e3, delay))

    result = []
    for label, values in sorted(series.items()):
        if len(values) != points:
            raise PlotError(f"{folder}: {label} has {len(values)} overdrive runs, {points} expected")
        values.sort()
        if len({value for value, _ in values}) != len(values):
            raise PlotError(f"{folder}: {label} has one overdrive twice")
        result.append(Overdrive(label, np.array([v for v, _ in values]), np.array([d for _, d in values])))
    return result


# DRAWING

def figure(rows: int = 1):
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=rows > 1, layout="constrained")


def draw_spectrum(data: Spectrum):
    fig, axes = figure()
    level = np.maximum(data.level_dbfs, SPECTRUM_FLOOR_DB)
    axes.vlines(data.frequency_mhz, SPECTRUM_FLOOR_DB, level, color="C0", linewidth=1.2)
    axes.plot(data.frequency_mhz, level, "o", color="C0", markersize=2.5)
    axes.set_xlim(0, data.frequency_mhz[-1] * 1.02)
    axes.set_ylim(SPECTRUM_FLOOR_DB, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.text(
        0.02, 0.96, f"SNDR {data.sndr_db:.1f} dB\n{data.conversions} conversions",
        transform=axes.transAxes, va="top", bbox={"facecolor": "white", "edgecolor": "0.7"},
    )
    return fig


def draw_linearity(data: list[Linearity]):
    fig, (dnl_axes, inl_axes) = figure(2)
    for index, series in enumerate(data):
        marker = "os^vD<>"[index % 7]
        dnl_axes.plot(series.codes[:-1], series.dnl_lsb, marker=marker, markersize=3, label=series.label)
        inl_axes.plot(series.codes, series.inl_lsb, marker=marker, markersize=3, label=series.label)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("Code")
    inl_axes.set_xticks(range(1, 2**BITS))
    fig.legend(*dnl_axes.get_legend_handles_labels(), loc="outside upper center", ncol=3, fontsize=8)
    return fig


def draw_threshold(data: list[Threshold], corner: str):
    fig, axes = figure()
    values = np.concatenate([series.error_mv for series in data])
    edges = np.histogram_bin_edges(values, bins=12)
    for series in data:
        axes.hist(
            series.error_mv, bins=edges, histtype="step", linewidth=1.5,
            label=f"{corner}, {speed_label(series.speed)}, sigma {series.sigma_mv:.2f} mV",
        )
    axes.set_xlabel("Threshold error (mV)")
    axes.set_ylabel("Samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(fontsize=8)
    return fig


def draw_overdrive(data: list[Overdrive]):
    fig, axes = figure()
    for series in data:
        axes.plot(series.overdrive_mv, series.delay_ns, "o-", markersize=4, label=series.label)
    axes.set_xscale("log")
    axes.xaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 3.0)))
    axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("Input overdrive (mV)")
    axes.set_ylabel("Decision time (ns)")
    axes.legend(fontsize=8)
    return fig


def shown(path: Path) -> str:
    path = path.resolve()
    return os.path.relpath(path, ROOT) if path.is_relative_to(ROOT) else str(path)


def save(fig, path: Path, sources: list[Path]):
    # A palette of 64 colours keeps a plot of six antialiased series well under the size limit,
    # where full colour needs about twice the limit.
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    text = PngImagePlugin.PngInfo()
    text.add_text("Source", "; ".join(shown(source) for source in sources))
    image.save(path, optimize=True, pnginfo=text)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    return size


def write_sources(path: Path, made: dict[str, list[Path]]):
    """sources.txt keeps the lines of figures that this call did not remake."""
    lines = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            name, colon, _ = line.partition(": ")
            if colon:
                lines[name] = line
    for name, sources in made.items():
        lines[name] = f"{name}: {' '.join(shown(source) for source in sources)}"
    path.write_text("".join(lines[name] + "\n" for name in sorted(lines)))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff run folders")
    parser.add_argument("--converter", type=Path, help="converter run folder, or the signoff folder holding one")
    parser.add_argument("--conversions", type=int, default=128)
    parser.add_argument("--linearity", type=Path, nargs="+", help="signoff folders of linearity runs")
    parser.add_argument("--threshold", type=Path, help="signoff folder of threshold mismatch runs")
    parser.add_argument("--threshold-corner", default="typical")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples expected at each speed")
    parser.add_argument("--overdrive", type=Path, help="signoff folder of overdrive runs")
    parser.add_argument("--points", type=int, default=5, help="overdrive runs expected in each series")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    if not any((args.converter, args.linearity, args.threshold, args.overdrive)):
        parser.error("give at least one of --converter, --linearity, --threshold, --overdrive")

    # Every input is read before the first PNG is written, so a bad folder leaves the old plots alone.
    plots = {}
    try:
        if args.converter:
            data = spectrum(args.converter, args.conversions)
            plots["spectrum.png"] = (draw_spectrum, (data,), [data.run])
        if args.linearity:
            data = linearity(args.linearity)
            plots["linearity.png"] = (draw_linearity, (data,), args.linearity)
        if args.threshold:
            data = threshold(args.threshold, args.threshold_corner, args.samples)
            plots["threshold.png"] = (draw_threshold, (data, args.threshold_corner), [args.threshold])
        if args.overdrive:
            data = overdrive(args.overdrive, args.points)
            plots["overdrive.png"] = (draw_overdrive, (data,), [args.overdrive])

        args.out.mkdir(parents=True, exist_ok=True)
        for name, (draw, data, sources) in plots.items():
            size = save(draw(*data), args.out / name, sources)
            print(f"{args.out / name}: {size} bytes")
        write_sources(args.out / "sources.txt", {name: sources for name, (_, _, sources) in plots.items()})
    except (ValueError, OSError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

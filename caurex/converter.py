from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .record import Record, RecordError, rising_crossings, sample_at

# INPUT SCALE
BITS = 4
VIN_LOW = 0.35  # V
VIN_HIGH = 0.85  # V
LSB = (VIN_HIGH - VIN_LOW) / 2**BITS  # 31.25 mV
THRESHOLDS = VIN_LOW + LSB * np.arange(1, 2**BITS)  # k = 1..15

# RECORD COLUMNS
CLOCK = "v(clk)"
INPUT = "v(vin)"
CODE_BITS = ("v(code3)", "v(code2)", "v(code1)", "v(code0)")  # MSB first


def ideal_code(vin) -> np.ndarray:
    """Number of ideal thresholds at or below each input voltage (0..15)."""
    return np.searchsorted(THRESHOLDS, np.asarray(vin, dtype=float), side="right")


def code_error_lsb(vin, codes) -> int:
    """Largest |code - ideal_code(vin)| over a record, in LSB."""
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    if vin.shape != codes.shape or vin.ndim != 1:
        raise ValueError(f"vin and codes differ in shape ({vin.shape} and {codes.shape})")
    if vin.size == 0:
        raise ValueError("no conversions to check")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    return int(np.max(np.abs(codes.astype(np.int64) - ideal_code(vin))))


def sndr_db(codes, signal_bin: int | None = None) -> float:
    """SNDR of a coherent record, no window; the signal is the largest non-DC bin unless given."""
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise ValueError("SNDR needs a 1-D record of at least 4 samples")
    count = samples.size

    # Two-sided power, so that a tone is bin k plus its image N - k.
    power = np.abs(np.fft.fft(samples - samples.mean())) ** 2
    half = count // 2
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1 : half + 1])) + 1
    if not 1 <= signal_bin <= half:
        raise ValueError(f"signal bin {signal_bin} is outside 1..{half}")
    image = count - signal_bin
    signal = power[signal_bin] + (power[image] if image != signal_bin else 0.0)
    noise = power[1:].sum() - signal

    if signal <= 0.0:
        raise ValueError("record has no signal (constant codes)")
    if noise <= 0.0:
        return math.inf
    return float(10.0 * np.log10(signal / noise))


def enob(sndr: float) -> float:
    return (sndr - 1.76) / 6.02


@dataclass(frozen=True)
class Conversions:
    edges: np.ndarray  # sampling edge times, s
    read_times: np.ndarray  # where each code was read, s
    vin: np.ndarray  # input at each sampling edge, V
    codes: np.ndarray  # output codes, 0..15

    @property
    def ideal(self) -> np.ndarray:
        return ideal_code(self.vin)


def _midpoint(values: np.ndarray) -> tuple[float, float]:
    low, high = float(values.min()), float(values.max())
    return (low + high) / 2.0, high - low


def conversions(
    record: Record,
    count: int = 128,
    start: float = 0.0,
    read_offset: float = 0.2e-9,
    logic_level: float | None = None,
) -> Conversions:
    """The first count conversions whose sampling edge is at or after start.

    The code of the conversion sampled at one rising CLK edge is read read_offset
    before the next rising edge, so count + 1 edges are needed.
    """
    if count < 1:
        raise ValueError("count must be at least 1")
    if read_offset < 0.0:
        raise ValueError("read_offset must not be negative")
    record.require(CLOCK, INPUT, *CODE_BITS)
    time = record.time

    # CLOCK EDGES
    clock = record[CLOCK]
    clock_level, clock_swing = _midpoint(clock)
    if clock_swing <= 0.0:
        raise RecordError(f"{record.source}: {CLOCK} never toggles")
    edges = rising_crossings(time, clock, clock_level, start=start)
    if edges.size < count + 1:
        found = max(edges.size - 1, 0)
        raise RecordError(
            f"{record.source}: {found} complete conversion(s) from {start * 1e9:g} ns on, {count} needed"
        )
    edges = edges[: count + 1]

    read_times = edges[1:] - read_offset
    if np.any(read_times <= edges[:-1]):
        raise RecordError(
            f"{record.source}: read offset {read_offset * 1e9:g} ns is not shorter than the clock period"
        )

    # CODE BITS
    codes = np.zeros(count, dtype=np.int64)
    for bit in CODE_BITS:
        values = record[bit]
        if logic_level is None:
            # A bit that never swings has no midpoint of its own to decide by, so we refuse
            # to guess its level and ask for logic_level instead.
            level, swing = _midpoint(values)
            if swing < 0.5 * clock_swing:
                raise RecordError(
                    f"{record.source}: {bit} swings {swing:.3g} V against {clock_swing:.3g} V on {CLOCK}; "
                    "give logic_level to decode it"
                )
        else:
            level = logic_level
        high = sample_at(time, values, read_times) > level
        codes = 2 * codes + high.astype(np.int64)

    vin = sample_at(time, record[INPUT], edges[:-1])
    return Conversions(edges=edges[:-1], read_times=read_times, vin=vin, codes=codes)


def sampling_delay(record: Record, result: Conversions, span: float = 3e-9, step: float = 10e-12) -> float:
    """Delay from each CLK edge to the instant whose input best explains the codes, s.

    A negative delay means that the code belongs to VIN before the edge. Each candidate
    delay is scored by the squared code error against the ideal quantizer, and the middle
    of the best-scoring stretch is returned, so that flat stretches of a coarse quantizer
    do not bias the result towards one end.
    """
    if span <= 0.0 or step <= 0.0 or step > span:
        raise ValueError("span and step must be positive, with step no larger than span")
    time = record.time
    delays = np.arange(-span, span + step / 2, step)
    first, last = result.edges[0] + delays[0], result.edges[-1] + delays[-1]
    if first < time[0] - step / 2 or last > time[-1] + step / 2:
        raise RecordError(
            f"{record.source}: the record does not cover {span * 1e9:g} ns around every sampling edge"
        )
    vin = record[INPUT]
    scores = np.array(
        [np.sum((result.codes - ideal_code(sample_at(time, vin, result.edges + delay))) ** 2) for delay in delays]
    )

    # middle of the first stretch of best scores
    start = int(np.argmin(scores))
    end = start
    while end + 1 < scores.size and scores[end + 1] == scores[start]:
        end += 1
    return float((delays[start] + delays[end]) / 2)

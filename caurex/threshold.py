from __future__ import annotations

import re
from dataclasses import dataclass
from typing import Iterable

import numpy as np

from .converter import LSB, VIN_LOW

_TAP_LINE = re.compile(r"^\s*tap_volts\s*=\s*(\S+)\s*$")


class BisectError(ValueError):
    """A bisection log that is truncated, inconsistent, garbled or gives no bracket."""


@dataclass(frozen=True)
class Threshold:
    volts: float  # midpoint of the final bracket
    low: float  # highest vin decided 0
    high: float  # lowest vin decided 1
    steps: int

    @property
    def bracket(self) -> float:
        return self.high - self.low


def ideal_tap(index: int) -> float:
    """Ideal threshold of slice index 1..15, in volts."""
    if not 1 <= index <= 15:
        raise ValueError(f"tap index {index} is outside 1..15")
    return VIN_LOW + index * LSB


def parse_bisect_lines(lines: Iterable[str], source: str = "<log>") -> list[tuple[float, int]]:
    """The (vin, decision) pairs of every 'bisect <vin_volts> <decision>' line, in log order."""
    steps = []
    for number, line in enumerate(lines, start=1):
        if not line.lstrip().startswith("bisect"):
            continue
        tokens = line.split()
        try:
            if len(tokens) != 3 or tokens[0] != "bisect":
                raise ValueError
            vin = float(tokens[1])
            decision = float(tokens[2])
            if not np.isfinite(vin) or decision not in (0.0, 1.0):
                raise ValueError
        except ValueError:
            raise BisectError(f"{source}:{number}: bad bisect line {line.strip()!r}") from None
        steps.append((vin, int(decision)))
    return steps


def parse_tap_volts(lines: Iterable[str], source: str = "<log>") -> float | None:
    """The value of the 'tap_volts = <value>' line of a log, or None when there is none."""
    values = set()
    for number, line in enumerate(lines, start=1):
        if not line.lstrip().startswith("tap_volts"):
            continue
        match = _TAP_LINE.match(line)
        try:
            if match is None:
                raise ValueError
            values.add(float(match.group(1)))
        except ValueError:
            raise BisectError(f"{source}:{number}: bad tap_volts line {line.strip()!r}") from None
    if len(values) > 1:
        raise BisectError(f"{source}: conflicting tap_volts lines ({sorted(values)})")
    return values.pop() if values else None


def threshold_from_bisection(steps: Iterable[tuple[float, int]], min_steps: int = 1,
                             max_bracket: float | None = None) -> Threshold:
    """Threshold as the midpoint of the highest vin decided 0 and the lowest vin decided 1.

    A search whose step count depends on where the threshold lies is judged by its final bracket,
    which must then be at most max_bracket volts wide.
    """
    steps = list(steps)
    if len(steps) < min_steps:
        raise BisectError(f"bisection log has {len(steps)} step(s), {min_steps} expected")
    for vin, decision in steps:
        if decision not in (0, 1):
            raise BisectError(f"decision {decision!r} at {vin!r} V is neither 0 nor 1")

    zeros = [vin for vin, decision in steps if decision == 0]
    ones = [vin for vin, decision in steps if decision == 1]
    if not zeros or not ones:
        seen = "1" if ones else "0"
        raise BisectError(f"no bracket: every step decided {seen}")

    low, high = max(zeros), min(ones)
    if high <= low:
        raise BisectError(f"inconsistent log: decided 1 at {high!r} V but 0 at {low!r} V")
    if max_bracket is not None and high - low > max_bracket:
        raise BisectError(f"search ended with a bracket of {(high - low) * 1e3:.4f} mV, "
                          f"{max_bracket * 1e3:.4f} mV at most")
    return Threshold(volts=(low + high) / 2.0, low=low, high=high, steps=len(steps))


def worst_threshold_error(thresholds, taps) -> tuple[int, float]:
    """Index and signed value (threshold - tap) of the slice with the largest |error|.

    Ties go to the slice with the lowest tap, so the same slice is chosen in any order.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if thresholds.shape != taps.shape or thresholds.ndim != 1 or thresholds.size == 0:
        raise ValueError("thresholds and taps must be non-empty 1-D arrays of one length")
    if not np.all(np.isfinite(thresholds)) or not np.all(np.isfinite(taps)):
        raise ValueError("thresholds and taps must be finite")
    errors = thresholds - taps
    size = np.abs(errors)
    candidates = np.flatnonzero(size == size.max())
    index = int(candidates[np.argmin(taps[candidates])])
    return index, float(errors[index])

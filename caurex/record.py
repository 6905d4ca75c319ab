from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A simulation record that is missing, truncated, garbled or lacks a needed column."""


@dataclass(frozen=True)
class Record:
    """Columns of one ngspice wrdata file, the scale (time) first."""

    names: tuple[str, ...]
    data: np.ndarray  # rows x columns
    source: str = "<text>"

    @property
    def time(self) -> np.ndarray:
        return self.data[:, 0]

    def has(self, name: str) -> bool:
        return self._index(name) is not None

    def column(self, name: str) -> np.ndarray:
        index = self._index(name)
        if index is None:
            raise RecordError(f"{self.source}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.data[:, index]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.column(name)

    def require(self, *names: str) -> None:
        missing = [name for name in names if not self.has(name)]
        if missing:
            raise RecordError(
                f"{self.source}: missing column(s) {' '.join(missing)} (columns: {' '.join(self.names)})"
            )

    def _index(self, name: str) -> int | None:
        # A bare node name also finds its node voltage, so "clk" matches "v(clk)".
        wanted = name.strip().lower()
        for candidate in (wanted, f"v({wanted})"):
            if candidate in self.names:
                return self.names.index(candidate)
        return None


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def parse_wrdata(text: str, source: str = "<text>", required: tuple[str, ...] = ()) -> Record:
    """Parse wrdata output written with wr_singlescale and wr_vecnames set."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise RecordError(f"{source}: empty record")

    # HEADER
    header_number, header = lines[0]
    names = tuple(token.lower() for token in header.split())
    if len(names) < 2:
        raise RecordError(f"{source}:{header_number}: header needs a scale and at least one vector")
    if _is_number(names[0]):
        raise RecordError(f"{source}:{header_number}: first line is numeric; write with 'set wr_vecnames'")
    if len(set(names)) != len(names):
        raise RecordError(
            f"{source}:{header_number}: repeated column names ({header.strip()}); "
            "write the record with 'set wr_singlescale'"
        )

    # ROWS
    rows = []
    for number, line in lines[1:]:
        tokens = line.split()
        if len(tokens) != len(names):
            raise RecordError(
                f"{source}:{number}: {len(tokens)} values where the header names {len(names)}"
            )
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise RecordError(f"{source}:{number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{source}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{source}: {len(rows)} data row(s), at least 2 are needed")
    data = np.array(rows, dtype=float)

    # SCALE
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0.0):
        bad = int(np.flatnonzero(steps <= 0.0)[0])
        message = (
            f"{source}: {names[0]} does not increase at data row {bad + 2} "
            f"({data[bad, 0]:.17g} then {data[bad + 1, 0]:.17g})"
        )
        # ngspice takes sub-femtosecond steps after a breakpoint, which print as equal
        # times unless wrdata writes about 15 digits.
        if steps[bad] == 0.0:
            message += "; write the record with 'option numdgt=15'"
        raise RecordError(message)

    record = Record(names=names, data=data, source=source)
    record.require(*required)
    return record


def read_wrdata(path: str | Path, required: tuple[str, ...] = ()) -> Record:
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read record ({error})") from None
    return parse_wrdata(text, source=str(path), required=required)


def rising_crossings(time: np.ndarray, values: np.ndarray, level: float, start: float | None = None) -> np.ndarray:
    """Times where values rise through level, linearly interpolated, at or after start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise RecordError("time and values must be 1-D arrays of one length")

    # A sample exactly at the level counts once, as the end of the segment that reached it.
    below = values[:-1] < level
    reached = values[1:] >= level
    segments = np.flatnonzero(below & reached)
    t0, t1 = time[segments], time[segments + 1]
    v0, v1 = values[segments], values[segments + 1]
    crossings = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    if start is not None:
        crossings = crossings[crossings >= start]
    return crossings


def sample_at(time: np.ndarray, values: np.ndarray, times) -> np.ndarray:
    """Values linearly interpolated at times, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    times = np.asarray(times, dtype=float)

    # np.interp clamps outside the record, which would hide a truncated record.
    outside = (times < time[0]) | (times > time[-1])
    if np.any(outside):
        first = float(np.atleast_1d(times)[np.flatnonzero(np.atleast_1d(outside))[0]])
        raise RecordError(f"sample time {first!r} lies outside the record ({time[0]!r} to {time[-1]!r})")
    return np.interp(times, time, values)

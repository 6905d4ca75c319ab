from __future__ import annotations

import re
from dataclasses import dataclass
from typing import Iterable

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
_COUNT = re.compile(r"\d+")


class BenchLogError(ValueError):
    """A bench log that ended early, or whose figures are missing, repeated, garbled or inconsistent."""


@dataclass(frozen=True)
class BenchResult:
    checks: int
    failures: int
    failing: tuple[str, ...]  # one FAIL line for each failed check


@dataclass(frozen=True)
class ResetResult:
    samples: int
    unknown_outputs: int  # code bits at X or Z, summed over the samples
    unknown: tuple[str, ...]  # one UNKNOWN line for each sample with such a bit


def figure_lines(lines: Iterable[str]) -> list[tuple[int, str, str]]:
    """(line number, name, value text) of every 'name = value' line, in log order."""
    found = []
    for number, line in enumerate(lines, start=1):
        match = _FIGURE.match(line)
        if match:
            found.append((number, match.group(1), match.group(2)))
    return found


def read_count(figures: list[tuple[int, str, str]], name: str, source: str = "<log>") -> int:
    """The value of the one 'name = N' line, N a whole number."""
    found = [(number, value) for number, key, value in figures if key == name]
    if not found:
        raise BenchLogError(f"{source}: no '{name} = N' line, so the bench did not reach its end")
    if len(found) > 1:
        raise BenchLogError(f"{source}: {len(found)} '{name}' lines, one expected")
    number, value = found[0]
    if not _COUNT.fullmatch(value):
        raise BenchLogError(f"{source}:{number}: {name} is {value!r}, not a count")
    return int(value)


def _last_figure(figures: list[tuple[int, str, str]], name: str, source: str) -> None:
    if figures[-1][1] != name:
        number, key, _ = figures[-1]
        raise BenchLogError(f"{source}:{number}: '{key}' follows '{name}', which must be the last figure")


def parse_encoder_bench(text: str, source: str = "<log>") -> BenchResult:
    """Checks, failures and FAIL lines of the Verilator bench's output."""
    lines = text.splitlines()
    figures = figure_lines(lines)
    checks = read_count(figures, "checks", source)
    failures = read_count(figures, "failures", source)
    _last_figure(figures, "failures", source)
    failing = tuple(line.strip() for line in lines if line.startswith("FAIL "))
    if checks == 0:
        raise BenchLogError(f"{source}: the bench made no checks")
    if failures > checks:
        raise BenchLogError(f"{source}: {failures} failures in {checks} checks")
    if len(failing) != failures:
        raise BenchLogError(f"{source}: {len(failing)} FAIL lines, but failures = {failures}")
    return BenchResult(checks, failures, failing)


def parse_reset_test(text: str, source: str = "<log>") -> ResetResult:
    """Samples, unknown output bits and UNKNOWN lines of the Icarus reset test's output."""
    lines = text.splitlines()
    figures = figure_lines(lines)
    samples = read_count(figures, "samples", source)
    unknown_outputs = read_count(figures, "unknown_outputs", source)
    _last_figure(figures, "unknown_outputs", source)
    unknown = tuple(line.strip() for line in lines if line.startswith("UNKNOWN "))
    if samples == 0:
        raise BenchLogError(f"{source}: the test took no samples")

    # each UNKNOWN line stands for a sample with one to four unknown bits
    if not len(unknown) <= unknown_outputs <= 4 * len(unknown):
        raise BenchLogError(f"{source}: {len(unknown)} UNKNOWN lines, but unknown_outputs = {unknown_outputs}")
    if unknown_outputs > 4 * samples:
        raise BenchLogError(f"{source}: {unknown_outputs} unknown bits in {samples} samples of four bits")
    return ResetResult(samples, unknown_outputs, unknown)

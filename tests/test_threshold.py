import math
import shutil
import subprocess
from pathlib import Path

import pytest

from caurex.threshold import (
    BisectError,
    ideal_tap,
    parse_bisect_lines,
    parse_tap_volts,
    threshold_from_bisection,
    worst_threshold_error,
)

STEPS = [(0.5, 0), (0.525, 1), (0.5125, 1), (0.50625, 0), (0.509375, 1), (0.5078125, 0)]


def test_threshold_is_bracket_midpoint():
    result = threshold_from_bisection(STEPS, min_steps=6)
    assert result.low == 0.5078125
    assert result.high == 0.509375
    assert result.volts == pytest.approx((0.5078125 + 0.509375) / 2, abs=1e-15)
    assert result.bracket == pytest.approx(0.0015625, abs=1e-15)
    assert result.steps == 6


def test_order_of_steps_does_not_matter():
    assert threshold_from_bisection(STEPS[::-1], min_steps=6) == threshold_from_bisection(STEPS, min_steps=6)


def test_truncated_log():
    with pytest.raises(BisectError, match="5 step"):
        threshold_from_bisection(STEPS[:5], min_steps=6)


@pytest.mark.parametrize("decision", [0, 1])
def test_no_bracket(decision):
    steps = [(0.4 + 0.01 * n, decision) for n in range(10)]
    with pytest.raises(BisectError, match=f"every step decided {decision}"):
        threshold_from_bisection(steps, min_steps=4)


def test_inconsistent_log():
    with pytest.raises(BisectError, match="inconsistent"):
        threshold_from_bisection(STEPS + [(0.49, 1)], min_steps=4)


def test_same_vin_both_decisions():
    with pytest.raises(BisectError, match="inconsistent"):
        threshold_from_bisection(STEPS + [(0.50625, 1)], min_steps=4)


def test_bad_decision():
    with pytest.raises(BisectError, match="neither 0 nor 1"):
        threshold_from_bisection(STEPS + [(0.51, 2)], min_steps=4)


def test_parse_log_lines():
    lines = [
        "Circuit: slice threshold bench",
        "bisect 0.5 0",
        "No. of Data Rows : 212",
        "  bisect 5.250000e-01 1.000000e+00",
        "rebisect 0.1 1",
        "tap_volts = 0.5068",
    ]
    assert parse_bisect_lines(lines) == [(0.5, 0), (0.525, 1)]
    assert parse_tap_volts(lines) == 0.5068
    assert parse_tap_volts(lines[:3]) is None


@pytest.mark.parametrize(
    "line",
    ["bisect 0.5", "bisect 0.5 high", "bisect 0.5 1 extra", "bisect x 1", "bisect 0.5 0.5", "bisection 0.5 1"],
)
def test_garbled_bisect_line(line):
    with pytest.raises(BisectError, match=":2: bad bisect line"):
        parse_bisect_lines(["bisect 0.5 0", line], source="run.log")


def test_garbled_or_conflicting_tap_line():
    with pytest.raises(BisectError, match="bad tap_volts"):
        parse_tap_volts(["tap_volts = half"])
    with pytest.raises(BisectError, match="conflicting"):
        parse_tap_volts(["tap_volts = 0.5", "tap_volts = 0.6"])


def test_ideal_tap():
    assert ideal_tap(1) == pytest.approx(0.38125, abs=1e-15)
    assert ideal_tap(5) == pytest.approx(0.50625, abs=1e-15)
    assert ideal_tap(15) == pytest.approx(0.81875, abs=1e-15)
    for bad in (0, 16):
        with pytest.raises(ValueError):
            ideal_tap(bad)


# WORST SLICE

TAPS = [0.38125, 0.4125, 0.44375, 0.475]
ERRORS = [2.0e-3, -3.0e-3, 2.5e-3, 0.5e-3]  # largest signed is slice 2, largest absolute is slice 1


def test_worst_slice_both_orders():
    thresholds = [tap + error for tap, error in zip(TAPS, ERRORS)]
    index, error = worst_threshold_error(thresholds, TAPS)
    assert index == 1
    assert TAPS[index] == 0.4125
    assert error == pytest.approx(-3.0e-3, abs=1e-12)

    index, error = worst_threshold_error(thresholds[::-1], TAPS[::-1])
    assert index == 2
    assert TAPS[::-1][index] == 0.4125
    assert error == pytest.approx(-3.0e-3, abs=1e-12)


def test_worst_slice_tie_is_order_independent():
    # Binary fractions, so the two errors are exactly equal in size.
    step = 2.0**-9
    taps = [0.5, 0.625, 0.75]
    thresholds = [0.5 + step, 0.625, 0.75 - step]
    index, error = worst_threshold_error(thresholds, taps)
    assert taps[index] == 0.5 and error == step
    index, error = worst_threshold_error(thresholds[::-1], taps[::-1])
    assert taps[::-1][index] == 0.5 and error == step


def test_worst_slice_bad_input():
    with pytest.raises(ValueError):
        worst_threshold_error([0.5, 0.6], [0.5])
    with pytest.raises(ValueError):
        worst_threshold_error([], [])
    with pytest.raises(ValueError):
        worst_threshold_error([float("nan")], [0.5])


def test_bracket_limit():
    assert threshold_from_bisection(STEPS, max_bracket=0.0016).bracket == pytest.approx(0.0015625)
    with pytest.raises(BisectError, match="bracket of 1.5625 mV"):
        threshold_from_bisection(STEPS, max_bracket=0.0015)
    with pytest.raises(BisectError, match="bracket"):
        threshold_from_bisection(STEPS[:4], max_bracket=0.0016)


# SEARCH OF THE THRESHOLD DECK

ROOT = Path(__file__).resolve().parent.parent
IDEAL = 0.35 + 8 * 0.03125
CELL = 0.02 / 64


def run_threshold_deck(tmp_path, threshold):
    """The threshold bench's search on a stand-in slice whose THERM is VIN against threshold."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the threshold deck cannot be run"
    lines = (ROOT / "benches" / "threshold.sp").read_text().splitlines()
    standin = (ROOT / "tests" / "cases" / "threshold_standin.sp").read_text().replace("THRESHOLD", repr(threshold))
    deck = [lines[0], standin] + [line for line in lines[1:] if not line.startswith(".include")]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout.splitlines()


@pytest.mark.parametrize("error_mv, most_runs", [(0.8, 4), (-0.45, 5), (2.9, 6), (-6.2, 10), (9.5, 14)])
def test_search_finds_the_bisection_cell(tmp_path, error_mv, most_runs):
    true = IDEAL + error_mv * 1e-3
    code, lines = run_threshold_deck(tmp_path, true)
    assert code == 0, "\n".join(lines[-5:])
    steps = parse_bisect_lines(lines)
    result = threshold_from_bisection(steps, min_steps=2, max_bracket=CELL + 1.5e-6)
    assert len(steps) <= most_runs

    # every VIN is a cell edge, and the bracket is the cell that holds the threshold
    for vin, _ in steps:
        edge = (vin - (IDEAL - 0.01)) / CELL
        assert abs(edge - round(edge)) < 0.01
    below = math.floor((true - (IDEAL - 0.01)) / CELL)
    assert result.low == pytest.approx(IDEAL - 0.01 + below * CELL, abs=1e-6)
    assert result.high == pytest.approx(IDEAL - 0.01 + (below + 1) * CELL, abs=1e-6)
    assert parse_tap_volts(lines) == pytest.approx(0.6)


def test_search_near_the_tap_is_shorter_than_bisection(tmp_path):
    counts = []
    for error_mv in (-0.7, 0.3, 1.1, 1.9):
        code, lines = run_threshold_deck(tmp_path, IDEAL + error_mv * 1e-3)
        assert code == 0
        counts.append(len(parse_bisect_lines(lines)))
    assert max(counts) <= 5 and sum(counts) <= 4.5 * len(counts)


@pytest.mark.parametrize("error_mv", [10.5, -12.0])
def test_search_outside_the_span_fails(tmp_path, error_mv):
    code, lines = run_threshold_deck(tmp_path, IDEAL + error_mv * 1e-3)
    assert code != 0
    assert any("no threshold within 10 mV" in line for line in lines)

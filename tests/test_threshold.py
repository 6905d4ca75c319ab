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

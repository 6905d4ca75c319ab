import math

import numpy as np
import pytest

from caurex.converter import LSB, THRESHOLDS, code_error_lsb, conversions, enob, ideal_code, sndr_db
from caurex.record import RecordError, parse_wrdata, read_wrdata

N = 128
SIGNAL_BIN = 61


def direct_sndr_db(codes, signal_bin):
    """SNDR by direct sums over the record, without an FFT."""
    x = np.asarray(codes, dtype=float)
    x = x - x.mean()
    n = np.arange(x.size)
    cosine = np.sum(x * np.cos(2 * math.pi * signal_bin * n / x.size))
    sine = np.sum(x * np.sin(2 * math.pi * signal_bin * n / x.size))
    signal = 2 * (cosine**2 + sine**2) / x.size**2
    total = np.sum(x**2) / x.size
    return 10 * math.log10(signal / (total - signal))


def bit_reversed(codes):
    return np.array([int(f"{code:04b}"[::-1], 2) for code in codes])


# IDEAL QUANTIZER

def test_thresholds():
    assert LSB == 0.03125
    assert THRESHOLDS.size == 15
    assert THRESHOLDS[0] == pytest.approx(0.38125, abs=1e-15)
    assert THRESHOLDS[-1] == pytest.approx(0.81875, abs=1e-15)


def test_ideal_code_at_and_around_thresholds():
    k = np.arange(1, 16)
    np.testing.assert_array_equal(ideal_code(0.35 + k * 0.03125), k)
    np.testing.assert_array_equal(ideal_code(0.35 + k * 0.03125 - 1e-6), k - 1)
    np.testing.assert_array_equal(ideal_code([0.0, 0.35, 0.381, 0.6, 0.85, 1.2]), [0, 0, 0, 8, 15, 15])


# CODE ERROR

def test_code_error_zero_for_ideal():
    vin = np.linspace(0.3, 0.9, 97)
    assert code_error_lsb(vin, ideal_code(vin)) == 0


@pytest.mark.parametrize("step", [1, -1])
def test_code_error_one_code_off_by_one(step):
    vin = np.linspace(0.36, 0.84, 64)
    codes = ideal_code(vin)
    codes[20] += step
    assert code_error_lsb(vin, codes) == 1


def test_code_error_bit_order_slip():
    vin = 0.35 + (np.arange(16) + 0.5) * LSB
    codes = ideal_code(vin)
    np.testing.assert_array_equal(codes, np.arange(16))
    # Code 3 read as 12 is the largest slip (also 12 read as 3).
    assert code_error_lsb(vin, bit_reversed(codes)) == 9


def test_code_error_shape_mismatch():
    with pytest.raises(ValueError):
        code_error_lsb([0.5, 0.6], [4])
    with pytest.raises(ValueError):
        code_error_lsb([], [])


# SNDR

def two_tones(ratio, main_bin=SIGNAL_BIN, spur_bin=17):
    n = np.arange(N)
    main = 3.0 * np.cos(2 * math.pi * main_bin * n / N + 0.4)
    spur = 3.0 / ratio * np.cos(2 * math.pi * spur_bin * n / N + 1.1)
    return 7.5 + main + spur


@pytest.mark.parametrize("ratio", [100.0, 10.0, 2.0])
def test_sndr_two_tones(ratio):
    assert sndr_db(two_tones(ratio)) == pytest.approx(20 * math.log10(ratio), abs=1e-9)


def test_sndr_given_bin():
    assert sndr_db(two_tones(100.0), signal_bin=17) == pytest.approx(-40.0, abs=1e-9)
    assert sndr_db(two_tones(100.0), signal_bin=SIGNAL_BIN) == pytest.approx(40.0, abs=1e-9)


def test_sndr_signal_at_nyquist():
    # A Nyquist tone has no image, its power is A^2 against A^2 / 2 for other bins.
    n = np.arange(N)
    record = 2.0 * np.cos(math.pi * n) + 0.02 * np.cos(2 * math.pi * 5 * n / N)
    assert sndr_db(record) == pytest.approx(10 * math.log10(2 * 100.0**2), abs=1e-9)


def test_sndr_ideal_quantized_sine():
    n = np.arange(N)
    amplitude = 0.25 * 10 ** (-0.5 / 20)
    vin = 0.6 + amplitude * np.sin(2 * math.pi * SIGNAL_BIN * n / N + 0.3)
    codes = ideal_code(vin)
    expected = direct_sndr_db(codes, SIGNAL_BIN)
    assert 24.0 < expected < 27.5
    assert sndr_db(codes) == pytest.approx(expected, abs=1e-9)
    assert enob(sndr_db(codes)) == pytest.approx((expected - 1.76) / 6.02, abs=1e-9)


def test_sndr_constant_codes_fail():
    with pytest.raises(ValueError, match="no signal"):
        sndr_db(np.full(N, 7))


# CONVERSIONS FROM A RECORD

START = 12e-9


def test_ideal_record(cases, generator):
    result = conversions(read_wrdata(cases / "converter_ideal.dat"), start=START)
    assert result.codes.size == 128
    edges = generator.edge_time(generator.RESET_EDGES + np.arange(128))
    np.testing.assert_allclose(result.edges, edges, rtol=0, atol=1e-15)
    np.testing.assert_allclose(result.read_times, edges + generator.PERIOD - 0.2e-9, rtol=0, atol=1e-15)
    np.testing.assert_allclose(result.vin, [generator.vin_at(t) for t in edges], rtol=0, atol=1e-7)
    np.testing.assert_array_equal(result.codes, generator.sample_codes())
    assert code_error_lsb(result.vin, result.codes) == 0


def test_columns_in_any_order(cases):
    normal = conversions(read_wrdata(cases / "converter_ideal.dat"), start=START)
    lsb_first = conversions(read_wrdata(cases / "converter_lsb_first.dat"), start=START)
    np.testing.assert_array_equal(lsb_first.codes, normal.codes)


def test_swapped_bits(cases, generator):
    result = conversions(read_wrdata(cases / "converter_swapped.dat"), start=START)
    expected = generator.sample_codes()
    np.testing.assert_array_equal(result.codes, bit_reversed(expected))
    worst = max(abs(int(f"{c:04b}"[::-1], 2) - c) for c in expected)
    assert worst > 1
    assert code_error_lsb(result.vin, result.codes) == worst


def test_reset_edges_not_skipped(cases):
    result = conversions(read_wrdata(cases / "converter_ideal.dat"), count=130)
    assert result.codes[0] == 15
    assert code_error_lsb(result.vin, result.codes) > 1


def test_code_read_too_early_is_previous_conversion(cases, generator):
    # Read 0.5 ns after the sampling edge, before the output has changed.
    record = read_wrdata(cases / "converter_ideal.dat")
    result = conversions(record, start=START, read_offset=generator.PERIOD - 0.5e-9)
    expected = generator.sample_codes()
    np.testing.assert_array_equal(result.codes[1:], expected[:-1])


def test_truncated_record(cases):
    with pytest.raises(RecordError, match="100 complete conversion"):
        conversions(read_wrdata(cases / "converter_short.dat"), start=START)


def test_one_conversion_too_many(cases):
    record = read_wrdata(cases / "converter_ideal.dat")
    assert conversions(record, count=128, start=START).codes.size == 128
    with pytest.raises(RecordError, match="128 complete conversion"):
        conversions(record, count=129, start=START)


def test_read_offset_longer_than_period(cases):
    record = read_wrdata(cases / "converter_ideal.dat")
    with pytest.raises(RecordError, match="read offset"):
        conversions(record, start=START, read_offset=7e-9)


def test_missing_bit_column():
    text = " time v(code3) v(code2) v(code1) v(vin) v(clk)\n 0 0 0 0 0.5 0\n 1e-9 0 0 0 0.5 1.2\n"
    with pytest.raises(RecordError, match=r"missing column\(s\) v\(code0\)"):
        conversions(parse_wrdata(text), count=1)


def stuck_msb_record():
    """Three clock periods of 10 ns with code 5 after the first edge and code3 never high."""
    lines = [" time v(code3) v(code2) v(code1) v(code0) v(vin) v(clk)"]
    for period in range(3):
        base = period * 10e-9
        code = 5 if period else 0
        bits = [1.2 if (code >> bit) & 1 else 0.0 for bit in (3, 2, 1, 0)]
        for offset, clock in ((0.0, 0.0), (1e-9, 1.2), (5e-9, 1.2), (6e-9, 0.0)):
            lines.append(" ".join(str(v) for v in [base + offset] + bits + [0.53, clock]))
    return parse_wrdata("\n".join(lines) + "\n")


def test_stuck_bit_needs_logic_level():
    record = stuck_msb_record()
    with pytest.raises(RecordError, match=r"v\(code3\) swings 0 V"):
        conversions(record, count=2)
    result = conversions(record, count=2, logic_level=0.6)
    np.testing.assert_array_equal(result.codes, [5, 5])
    assert ideal_code(0.53) == 5


# SAMPLING INSTANT

def delayed_record(delay, span_ns=20.0):
    """A sine record with codes taken from VIN at each edge plus delay."""
    from caurex.converter import Conversions
    from caurex.record import Record

    period = 6.25e-9
    time = np.arange(0.0, (N + 2) * period, 1e-12)
    vin = 0.6 + 0.236 * np.sin(2 * math.pi * SIGNAL_BIN / N / period * time)
    record = Record(("time", "v(vin)"), np.column_stack([time, vin]), "synthetic")
    edges = period / 2 + period * np.arange(N)
    codes = ideal_code(np.interp(edges + delay, time, vin))
    result = Conversions(edges=edges, read_times=edges + period - 0.2e-9, vin=np.interp(edges, time, vin), codes=codes)
    return record, result


@pytest.mark.parametrize("delay", [-0.5e-9, 0.0, 0.7e-9])
def test_sampling_delay_finds_a_known_shift(delay):
    from caurex.converter import sampling_delay

    record, result = delayed_record(delay)
    assert sampling_delay(record, result, span=2.5e-9) == pytest.approx(delay, abs=0.05e-9)


def test_sampling_delay_sign_follows_the_shift():
    from caurex.converter import sampling_delay

    early = sampling_delay(*delayed_record(-0.4e-9), span=2.5e-9)
    late = sampling_delay(*delayed_record(0.4e-9), span=2.5e-9)
    assert early < -0.3e-9 and late > 0.3e-9


def test_sampling_delay_needs_the_record_around_every_edge():
    from caurex.converter import sampling_delay

    record, result = delayed_record(0.0)
    with pytest.raises(RecordError):
        sampling_delay(record, result, span=4e-9)

import numpy as np
import pytest

from caurex.linearity import histogram_linearity


def ramp(counts):
    """Codes of a ramp with the given hits per code, shuffled so order cannot matter."""
    codes = np.repeat(np.arange(16), counts)
    np.random.default_rng(7).shuffle(codes)
    return codes


def test_ideal_ramp():
    result = histogram_linearity(ramp([40] * 16))
    np.testing.assert_array_equal(result.inner, np.arange(1, 15))
    np.testing.assert_allclose(result.dnl, 0.0, atol=1e-12)
    np.testing.assert_allclose(result.inl, 0.0, atol=1e-12)
    assert result.inl.size == 15
    assert result.missing == ()


def test_end_codes_dropped():
    result = histogram_linearity(ramp([500] + [40] * 14 + [3]))
    np.testing.assert_allclose(result.dnl, 0.0, atol=1e-12)
    assert result.counts[0] == 500 and result.counts[15] == 3


def test_missing_code_case(cases, generator):
    codes = np.loadtxt(cases / "ramp_missing_code.txt", dtype=int)
    missing = generator.MISSING_CODE
    result = histogram_linearity(codes[::-1])
    assert result.missing == (missing,)

    # Code 6 takes the width of code 7, and transition 7 sits one LSB high.
    expected_dnl = np.zeros(14)
    expected_dnl[missing - 1] = -1.0
    expected_dnl[missing - 2] = 1.0
    np.testing.assert_allclose(result.dnl, expected_dnl, atol=1e-12)
    assert result.dnl[list(result.inner).index(missing)] == -1.0
    expected_inl = np.zeros(15)
    expected_inl[missing - 1] = 1.0
    np.testing.assert_allclose(result.inl, expected_inl, atol=1e-12)
    assert result.dnl_lsb == pytest.approx(1.0)
    assert result.inl_lsb == pytest.approx(1.0)


def test_bow_inl():
    # Widths 30 + 2k: transition j (1..15) sits (j - 1)(j - 15) / 45 LSB off the end-point line.
    k = np.arange(1, 15)
    result = histogram_linearity(ramp([30] + list(30 + 2 * k) + [30]))
    np.testing.assert_allclose(result.dnl, (2 * k - 15) / 45, atol=1e-12)
    j = np.arange(1, 16)
    np.testing.assert_allclose(result.inl, (j - 1) * (j - 15) / 45, atol=1e-12)
    assert result.inl[0] == 0.0 and abs(result.inl[-1]) < 1e-12
    assert result.inl_lsb == pytest.approx(49 / 45)


def test_several_missing_codes():
    counts = [10] * 16
    counts[3] = counts[12] = 0
    assert histogram_linearity(ramp(counts)).missing == (3, 12)


def test_short_ramp():
    with pytest.raises(ValueError, match="too short"):
        histogram_linearity(np.arange(16))
    with pytest.raises(ValueError, match="too short"):
        histogram_linearity(ramp([0] + [2] * 13 + [1, 0]))
    assert histogram_linearity(ramp([0] + [2] * 14 + [0])).missing == ()


@pytest.mark.parametrize("bad", [16, -1, 99])
def test_code_out_of_range(bad):
    codes = list(ramp([10] * 16)) + [bad]
    with pytest.raises(ValueError, match=f"code {bad} is outside 0..15"):
        histogram_linearity(codes)


def test_fractional_code():
    with pytest.raises(ValueError, match="whole numbers"):
        histogram_linearity(list(ramp([10] * 16)) + [3.5])

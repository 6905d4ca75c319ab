import numpy as np
import pytest

from caurex.record import RecordError, parse_wrdata, read_wrdata, rising_crossings, sample_at

GOOD = """ time           v(vin)         v(clk)
 0.0000000e+00  6.0000000e-01  0.0000000e+00
 1.0000000e-09  6.5000000e-01  1.2000000e+00
 2.0000000e-09  7.0000000e-01  0.0000000e+00
"""


def test_columns_by_name():
    record = parse_wrdata(GOOD)
    assert record.names == ("time", "v(vin)", "v(clk)")
    np.testing.assert_array_equal(record.time, [0.0, 1e-9, 2e-9])
    np.testing.assert_array_equal(record["v(clk)"], [0.0, 1.2, 0.0])
    np.testing.assert_array_equal(record.column("vin"), [0.6, 0.65, 0.7])
    assert record.has("V(CLK)")


def test_record_error_is_value_error():
    assert issubclass(RecordError, ValueError)


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_wrdata(tmp_path / "converter.dat")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "converter.dat"
    path.write_text(text)
    with pytest.raises(RecordError, match="empty"):
        read_wrdata(path)


def test_header_only():
    with pytest.raises(RecordError, match="0 data row"):
        parse_wrdata(" time v(vin)\n")


def test_garbled_case_file(cases):
    with pytest.raises(RecordError, match=r"converter_garbled.dat:401: 6 values where the header names 7"):
        read_wrdata(cases / "converter_garbled.dat")


def test_short_line():
    text = GOOD.replace(" 6.5000000e-01 ", " ")
    with pytest.raises(RecordError, match=r":3: 2 values"):
        parse_wrdata(text)


def test_long_line():
    text = GOOD.replace("7.0000000e-01", "7.0000000e-01 1.0")
    with pytest.raises(RecordError, match=r":4: 4 values"):
        parse_wrdata(text)


@pytest.mark.parametrize("bad", ["6.5e-01x", "abc", "6,5"])
def test_non_numeric(bad):
    text = GOOD.replace("6.5000000e-01", bad)
    with pytest.raises(RecordError, match="non-numeric"):
        parse_wrdata(text)


def test_non_finite():
    with pytest.raises(RecordError, match="non-finite"):
        parse_wrdata(GOOD.replace("6.5000000e-01", "nan"))


@pytest.mark.parametrize("time", ["1.0000000e-09", "5.0000000e-10", "0.0000000e+00"])
def test_time_not_increasing(time):
    text = GOOD.replace(" 2.0000000e-09", f" {time}")
    with pytest.raises(RecordError, match="does not increase at data row 3"):
        parse_wrdata(text)


def test_equal_times_hint_at_digits():
    text = GOOD.replace(" 2.0000000e-09", " 1.0000000e-09")
    with pytest.raises(RecordError, match="numdgt=15"):
        parse_wrdata(text)


def test_missing_column():
    with pytest.raises(RecordError, match=r"missing column\(s\) v\(code3\)"):
        parse_wrdata(GOOD, required=("v(clk)", "v(code3)"))
    with pytest.raises(RecordError, match="no column"):
        parse_wrdata(GOOD)["v(code0)"]


def test_without_singlescale():
    text = " time v(vin) time v(clk)\n 0 0.6 0 0\n 1e-9 0.65 1e-9 1.2\n"
    with pytest.raises(RecordError, match="wr_singlescale"):
        parse_wrdata(text)


def test_without_vecnames():
    with pytest.raises(RecordError, match="wr_vecnames"):
        parse_wrdata(" 0 0.6\n 1e-9 0.65\n 2e-9 0.7\n")
    with pytest.raises(RecordError, match="wr_vecnames"):
        parse_wrdata(" 0 0 0\n 1e-9 0.65 1.2\n 2e-9 0.7 0\n")


def test_rising_crossings_only_rising():
    # Triangle 0 -> 1 -> 0 -> 1 with 1 ns per segment.
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    values = np.array([0.0, 1.0, 0.0, 1.0])
    np.testing.assert_allclose(rising_crossings(time, values, 0.25), [0.25e-9, 2.25e-9], rtol=0, atol=1e-21)
    np.testing.assert_allclose(rising_crossings(time, values, 0.25, start=1e-9), [2.25e-9], rtol=0, atol=1e-21)


def test_rising_crossing_on_a_sample_counts_once():
    time = np.arange(5) * 1e-9
    values = np.array([0.0, 0.6, 1.2, 0.6, 0.0])
    np.testing.assert_allclose(rising_crossings(time, values, 0.6), [1e-9], rtol=0, atol=1e-21)


def test_sample_at():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, -2.0])
    np.testing.assert_allclose(sample_at(time, values, [0.5, 2.0, 3.0]), [1.0, 0.0, -2.0])


@pytest.mark.parametrize("when", [-0.1, 3.1])
def test_sample_outside_record(when):
    with pytest.raises(RecordError, match="outside the record"):
        sample_at([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], [1.0, when])

import csv
import math

import numpy as np
import pytest
from conftest import figures

from test_converter import bit_reversed, direct_sndr_db

CONVERTER = "converter_post.py"
THRESHOLD = "threshold_post.py"


# CONVERTER POST

def test_converter_post_ideal(run_post, tmp_path, generator):
    done = run_post(CONVERTER, {"converter_ideal.dat": "converter.dat"}, "--start-ns", "12")
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == [
        "sndr_db",
        "code_error_lsb",
        "conversions",
        "sampling_delay_ns",
    ]
    result = figures(done.stdout)
    expected_codes = generator.sample_codes()
    assert result["code_error_lsb"] == 0
    assert result["conversions"] == 128
    assert abs(result["sampling_delay_ns"]) < 0.2
    assert result["sndr_db"] == pytest.approx(direct_sndr_db(expected_codes, 61), abs=1e-4)

    with open(tmp_path / "codes.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    assert list(rows[0]) == ["index", "vin", "code", "ideal"]
    assert [int(row["index"]) for row in rows] == list(range(128))
    assert [int(row["code"]) for row in rows] == expected_codes
    assert [int(row["ideal"]) for row in rows] == expected_codes
    edges = generator.edge_time(generator.RESET_EDGES + np.arange(128))
    np.testing.assert_allclose([float(row["vin"]) for row in rows], [generator.vin_at(t) for t in edges], atol=1e-6)


def test_converter_post_without_signoff_dir(run_post, tmp_path):
    done = run_post(CONVERTER, {"converter_ideal.dat": "converter.dat"}, "--start-ns", "12", signoff_dir=False)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["code_error_lsb"] == 0
    assert (tmp_path / "codes.csv").is_file()


def test_converter_post_file_and_count(run_post):
    done = run_post(
        CONVERTER,
        {"converter_short.dat": "short.dat"},
        "--start-ns", "12", "--conversions", "64", "--file", "short.dat",
    )
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["conversions"] == 64
    assert result["code_error_lsb"] == 0


def test_converter_post_logic_level(run_post):
    done = run_post(CONVERTER, {"converter_ideal.dat": "converter.dat"}, "--start-ns", "12", "--logic-volts", "0.6")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["code_error_lsb"] == 0

    # Above every high level all codes read 0, which leaves no signal.
    done = run_post(CONVERTER, {"converter_ideal.dat": "converter.dat"}, "--start-ns", "12", "--logic-volts", "1.5")
    assert done.returncode != 0
    assert "no signal" in done.stderr


def test_converter_post_swapped_bits(run_post, generator):
    done = run_post(CONVERTER, {"converter_swapped.dat": "converter.dat"}, "--start-ns", "12")
    assert done.returncode == 0, done.stderr
    expected = np.array(generator.sample_codes())
    worst = int(np.max(np.abs(bit_reversed(expected) - expected)))
    assert figures(done.stdout)["code_error_lsb"] == worst > 1


def test_converter_post_reset_edges(run_post):
    done = run_post(CONVERTER, {"converter_ideal.dat": "converter.dat"})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["code_error_lsb"] > 1


@pytest.mark.parametrize(
    "case, message",
    [
        ("converter_short.dat", "100 complete conversion"),
        ("converter_garbled.dat", "6 values where the header names 7"),
        (None, "no such record"),
    ],
)
def test_converter_post_fails(run_post, tmp_path, case, message):
    files = {case: "converter.dat"} if case else {}
    done = run_post(CONVERTER, files, "--start-ns", "12")
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "codes.csv").exists()


def test_converter_post_empty_file(run_post, tmp_path):
    (tmp_path / "converter.dat").write_text("")
    done = run_post(CONVERTER, {})
    assert done.returncode != 0
    assert "empty record" in done.stderr
    assert done.stdout == ""


# THRESHOLD POST

def test_threshold_post_good(run_post, generator):
    done = run_post(THRESHOLD, {"bisect_good.txt": "run.log"}, "--tap-index", "5")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["threshold_v", "error_mv", "offset_mv"]
    resolution = (generator.BISECT_HIGH - generator.BISECT_LOW) / 2**generator.BISECT_STEPS
    assert result["threshold_v"] == pytest.approx(generator.TRUE_THRESHOLD, abs=resolution)
    ideal = 0.35 + 5 * 0.03125
    assert result["error_mv"] == pytest.approx(1.2, abs=resolution * 1e3)
    assert result["error_mv"] == pytest.approx((result["threshold_v"] - ideal) * 1e3, abs=1e-3)
    assert result["offset_mv"] == pytest.approx((generator.TRUE_THRESHOLD - generator.TAP_VOLTS) * 1e3, abs=resolution * 1e3)


def test_threshold_post_short_search_with_one_cell(run_post):
    bisection = run_post(THRESHOLD, {"bisect_good.txt": "run.log"}, "--tap-index", "5")
    prior = run_post(THRESHOLD, {"bisect_prior.txt": "run.log"}, "--tap-index", "5")
    assert bisection.returncode == 0 and prior.returncode == 0, bisection.stderr + prior.stderr
    assert figures(prior.stdout) == figures(bisection.stdout)


def test_threshold_post_wider_cell_passes_a_short_log(run_post):
    done = run_post(THRESHOLD, {"bisect_short.txt": "run.log"}, "--tap-index", "5", "--cell-mv", "1.25")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["threshold_v"] == pytest.approx((0.50625 + 0.5075) / 2, abs=1e-9)


def test_threshold_post_tap_argument_wins(run_post):
    done = run_post(THRESHOLD, {"bisect_good.txt": "run.log"}, "--tap-index", "5", "--tap-volts", "0.50625")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["offset_mv"] == pytest.approx(result["error_mv"], abs=1e-9)


def test_threshold_post_wrong_tap_index(run_post):
    done = run_post(THRESHOLD, {"bisect_good.txt": "run.log"}, "--tap-index", "4")
    assert done.returncode != 0
    assert "is not tap 4" in done.stderr
    assert done.stdout == ""


def test_threshold_post_without_signoff_dir(run_post):
    done = run_post(THRESHOLD, {"bisect_good.txt": "run.log"}, "--tap-index", "5", signoff_dir=False)
    assert done.returncode == 0, done.stderr
    assert math.isfinite(figures(done.stdout)["error_mv"])


@pytest.mark.parametrize(
    "case, message",
    [
        ("bisect_short.txt", "bracket of 1.2500 mV, 0.3140 mV at most"),
        ("bisect_garbled.txt", "bad bisect line 'bisect 0.5 high'"),
        ("bisect_inconsistent.txt", "inconsistent"),
        ("bisect_unbracketed.txt", "no bracket"),
        (None, "no such log"),
    ],
)
def test_threshold_post_fails(run_post, case, message):
    files = {case: "run.log"} if case else {}
    done = run_post(THRESHOLD, files, "--tap-index", "5")
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_threshold_post_needs_tap_index(run_post):
    done = run_post(THRESHOLD, {"bisect_good.txt": "run.log"})
    assert done.returncode != 0
    assert done.stdout == ""

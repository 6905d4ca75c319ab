import gzip
import importlib.util
import json
import math
import os
import random
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from conftest import CASES, ROOT, figures_among

SCRIPT = ROOT / "layout" / "rules.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load("rules", SCRIPT)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    drawer = load("rule_layouts", CASES / "rule_layouts.py")
    return drawer.write_all(tmp_path_factory.mktemp("layouts"))


@pytest.fixture
def measure(capsys):
    """Run rules.py in this process; returns (exit status, stdout lines, stderr)."""

    def run(*arguments):
        status = rules.main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        return status, captured.out.splitlines(), captured.err

    return run


def violations(lines):
    return Counter(line.split(" violation: ")[0] for line in lines if " violation: " in line)


# CLEAN AND NEAR MISSES
PASSING = {
    "clean": 14.0,  # centre of an NMOS inside a guard ring drawn in a subcell
    "lub_tie_19": 19.0,
    "lub_diagonal_20": 20.0,  # 12 um across and 16 um up
    "lub_blocked": 3.0,  # far Activ under nSD.block or PWell.block is no N+ area
    "m1_wide_0p22": 3.0,
    "m1_narrow_0p20": 3.0,  # lines exactly 0.3 um wide are not wide
    "m1_run_1um": 3.0,  # side by side over exactly 1 um
    "m2_wide_0p24": 3.0,
    "m3_ten_0p60": 3.0,
    "m3_ten_run_10um": 3.0,
    "tm2_5um": 3.0,
    "tm2_run_50um": 3.0,
    "tm2_inductor": 3.0,  # TopMetal2 under IND is not wide
}


@pytest.mark.parametrize("case", PASSING)
def test_clean_and_near_miss_layouts_pass(layouts, measure, case):
    status, lines, err = measure(layouts[case])
    assert status == 0, lines
    assert not violations(lines)
    result = figures_among(lines)
    assert result["lub_violations"] == 0
    assert result["wide_space_violations"] == 0
    assert result["nplus_areas"] == 1
    # the measured distance is at most 1 nm short of the true one and 2 nm over it
    assert PASSING[case] - 0.001 <= result["largest_tie_distance_um"] <= PASSING[case] + 0.002
    assert lines[-1].startswith("rules PASS")
    assert err == ""


def test_clean_layout_measures_every_metal(layouts, measure):
    status, lines, _ = measure(layouts["clean"])
    assert figures_among(lines)["metal_layers_measured"] == 6


def test_gzipped_layout(layouts, measure, tmp_path):
    path = tmp_path / "lub_far.gds.gz"
    path.write_bytes(gzip.compress(layouts["lub_far"].read_bytes()))
    status, lines, _ = measure(path)
    assert status == 1
    assert violations(lines) == Counter({"LU.b": 1})


# BROKEN LAYOUTS
BROKEN = {
    "lub_far": ({"LU.b": 1}, 25.5),
    "lub_long": ({"LU.b": 1}, 25.0),  # near end in reach, far end not
    "lub_diagonal_21": ({"LU.b": 1}, 15 * math.sqrt(2)),  # within 20 um along each axis
    "lub_nwell_pplus": ({"LU.b": 1}, 25.5),  # P+ inside NWell is no tie
    "lub_slanted_tie": ({"LU.b": 1}, 29.7 / math.sqrt(2)),  # 21.001 um from a 45-degree side
    "lub_no_tie": ({"LU.b": 1}, math.inf),
    "m1_wide_0p20": ({"M1.e": 1}, 3.0),
    "m1_wide_narrow_0p20": ({"M1.e": 1}, 3.0),
    "m1_notch_0p20": ({"M1.e": 1}, 3.0),
    "m2_wide_0p23": ({"M2.e": 1}, 3.0),
    "m3_ten_0p50": ({"M3.f": 1}, 3.0),
    "tm2_4um": ({"TM2.bR": 1}, 3.0),
    "several": ({"LU.b": 2, "M1.e": 1, "TM2.bR": 1}, 30.0),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_layouts_report_rule_and_count(layouts, measure, case):
    expected, distance = BROKEN[case]
    status, lines, _ = measure(layouts[case])
    assert status == 1, lines
    assert violations(lines) == Counter(expected)
    result = figures_among(lines)
    assert result["lub_violations"] == expected.get("LU.b", 0)
    assert result["wide_space_violations"] == sum(count for rule, count in expected.items() if rule != "LU.b")
    if math.isinf(distance):
        assert math.isinf(result["largest_tie_distance_um"])
    else:
        assert distance - 0.001 <= result["largest_tie_distance_um"] <= distance + 0.002
    assert lines[-1].startswith("rules FAIL")


def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+\.\d+", text)]


def test_lub_line_gives_area_distance_and_farthest_point(layouts, measure):
    _, lines, _ = measure(layouts["lub_far"])
    (line,) = [line for line in lines if line.startswith("LU.b violation")]
    box, distance, point = line.split(" um")[0], line.split("reaches ")[1], line.split(" at ")[1]
    assert numbers(box) == [26.0, 0.0, 26.5, 1.0]
    assert numbers(distance)[0] == pytest.approx(25.5, abs=0.002)
    x, y = numbers(point)[:2]
    assert x == pytest.approx(26.5, abs=0.005) and 0 <= y <= 1


def test_wide_line_gives_space_run_and_place(layouts, measure):
    _, lines, _ = measure(layouts["m2_wide_0p23"])
    (line,) = [line for line in lines if line.startswith("M2.e violation")]
    assert "Metal2 space 0.230 um over a 2.000 um run" in line
    assert numbers(line.split(" at ")[1])[:2] == [1.0, 50.615]


def test_several_lub_areas_each_with_distance(layouts, measure):
    _, lines, _ = measure(layouts["several"])
    reached = sorted(numbers(line.split("reaches ")[1])[0] for line in lines if line.startswith("LU.b"))
    assert reached == pytest.approx([25.5, 30.0], abs=0.002)


# CANNOT RUN
def test_missing_file(measure, tmp_path):
    status, lines, err = measure(tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in err
    assert lines[-1].startswith("rules CANNOT RUN")


def test_random_bytes(measure, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    status, _, err = measure(path)
    assert status == 2
    assert "not a GDS file" in err


def test_random_bytes_after_a_gds_header(measure, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(8).randbytes(4096))
    status, _, err = measure(path)
    assert status == 2
    assert "cannot read the GDS" in err


def test_truncated_gds(layouts, measure, tmp_path):
    data = layouts["clean"].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    status, _, err = measure(path)
    assert status == 2
    assert "cannot read the GDS" in err


def test_empty_file(measure, tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    status, _, err = measure(path)
    assert status == 2


def test_missing_top_cell(layouts, measure):
    status, _, err = measure(layouts["clean"], "--top", "NOPE")
    assert status == 2
    assert "no cell named NOPE" in err


def test_two_top_cells_need_a_name(layouts, measure):
    status, _, err = measure(layouts["two_tops"])
    assert status == 2
    assert "2 top cells (OTHER, TOP)" in err
    status, lines, _ = measure(layouts["two_tops"], "--top", "TOP")
    assert status == 0, lines


@pytest.mark.parametrize("case, message", [("no_nplus", "no N+ active"), ("no_metal", "no metal")])
def test_missing_layers(layouts, measure, case, message):
    status, lines, err = measure(layouts[case])
    assert status == 2
    assert message in err
    assert not figures_among(lines)


# THE COMMAND
def test_command_line_exit_status(layouts):
    for case, expected in [("clean", 0), ("lub_far", 1)]:
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(layouts[case])], capture_output=True, text=True, timeout=60
        )
        assert result.returncode == expected, result.stdout + result.stderr
        assert result.stdout.splitlines()[-1].startswith("rules PASS" if expected == 0 else "rules FAIL")


# AGREEMENT WITH THE KIT
TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


@pytest.mark.skipif(not TECH.is_dir(), reason="PDK_ROOT does not hold the SG13G2 KLayout technology")
def test_values_and_layers_match_the_kit():
    deck = json.loads((TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.LU_B_UM == deck["LU_b"]
    for rule, _, wide, run, space in rules.WIDE_RULES:
        # M1.e -> M1_e, M3.f -> Mn_f, TM2.bR -> TM2_bR
        key = re.sub(r"^M[2-5]\.", "Mn.", rule).replace(".", "_")
        assert (wide, run, space) == (deck[key + "_w"], deck[key + "_cr"], deck[key]), rule
    text = (TECH / "sg13g2.lyp").read_text()
    sources = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", text))
    for name, (layer, datatype) in rules.LAYERS.items():
        assert sources[name if "." in name else name + ".drawing"] == f"{layer}/{datatype}", name

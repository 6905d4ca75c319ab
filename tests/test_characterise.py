import math
import shutil

import numpy as np
import pytest

from caurex.characterise import (
    DECKS,
    CharacteriseError,
    Characterisation,
    NoiseFigures,
    SliceFigures,
    bracket,
    compose,
    mismatch_header,
    parse_ladder,
    parse_noise,
    parse_slice,
    run_deck,
)

HEADER = """* slow speed=1
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.lib /pdk/models/cornerHBT.lib hbt_wcs
.option seed=1 method=gear
.temp -20
"""


def lines_of(cases, name):
    return (cases / name).read_text().splitlines()


def test_ladder_known_answer(cases):
    taps = parse_ladder(lines_of(cases, "model/ladder_op.txt"))
    assert taps[8] == pytest.approx(0.601)
    assert taps[1] == pytest.approx(0.38925)
    assert taps[0] == pytest.approx(0.359) and taps[16] == pytest.approx(0.843)


def test_ladder_order_of_lines_does_not_matter(cases):
    lines = lines_of(cases, "model/ladder_op.txt")
    np.testing.assert_allclose(parse_ladder(lines[::-1]), parse_ladder(lines))


@pytest.mark.parametrize("change", ["drop", "garble", "repeat", "fold"])
def test_ladder_bad_logs_fail(cases, change):
    lines = lines_of(cases, "model/ladder_op.txt")
    if change == "drop":
        lines = [line for line in lines if line != "tap 9 0"]
    elif change == "garble":
        lines = [line.replace("tap 9 0", "tap 9 nan") for line in lines]
    elif change == "repeat":
        lines.append("tap 3 0.006")
    else:
        lines = [line.replace("tap 9 0", "tap 9 0.1") for line in lines]
    with pytest.raises(CharacteriseError):
        parse_ladder(lines)


def test_slice_known_answer(cases):
    figures = parse_slice(lines_of(cases, "model/slice_characterise.txt"), 8)
    assert figures.tap == pytest.approx(0.6)
    assert figures.offset == pytest.approx(-2.03125e-3)
    assert figures.memory_low == pytest.approx(0.65625e-3)
    assert figures.memory_high == pytest.approx(-1.03125e-3)
    assert figures.decision_1mv == pytest.approx(0.7e-9)
    assert figures.tau == pytest.approx(0.2e-9 / math.log(10))


def test_slice_steps_in_any_order(cases):
    lines = lines_of(cases, "model/slice_characterise.txt")
    assert parse_slice(lines[::-1], 8) == parse_slice(lines, 8)


@pytest.mark.parametrize("change", ["no_tap", "no_decision", "short", "garbled", "no_bracket"])
def test_slice_bad_logs_fail(cases, change):
    lines = lines_of(cases, "model/slice_characterise.txt")
    if change == "no_tap":
        lines = [line for line in lines if not line.startswith("tap_volts")]
    elif change == "no_decision":
        lines = [line for line in lines if not line.startswith("decision 0.01")]
    elif change == "short":
        lines = [line for line in lines if not line.startswith("bisect 2 0.59703125")]
    elif change == "garbled":
        lines = [line.replace("bisect 1 0.59834375 0", "bisect 1 0.5983x 0") for line in lines]
    else:
        lines = [line.replace(" 1", " 0") if line.startswith("bisect 0") else line for line in lines]
    with pytest.raises(CharacteriseError):
        parse_slice(lines, 8)


def test_bracket_unequal_values_both_orders():
    steps = [(0.50, 1), (0.49, 0), (0.495, 1), (0.4925, 0)]
    assert bracket(steps, "case") == pytest.approx(0.49375)
    assert bracket(steps[::-1], "case") == pytest.approx(0.49375)
    with pytest.raises(CharacteriseError):
        bracket([(0.5, 0), (0.49, 1)], "case")


def test_mismatch_header():
    text = mismatch_header(HEADER, 7)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "cap_wcs_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text and "hbt_wcs\n" in text
    assert text.count("seed=") == 1 and ".option seed=7" in text
    assert ".option method=gear" in text
    with pytest.raises(CharacteriseError):
        mismatch_header(HEADER.replace("cornerRES", "cornerOTHER"), 7)


def test_noise_known_answer():
    figures = parse_noise(["noise_gain 8.0", "noise_output_v 1.6e-3"], temp=27.0)
    assert figures.preamp_v == pytest.approx(0.2e-3)
    # 4 kT/C at 300.15 K and 150 fF, then twice the preamp's power
    sampled = math.sqrt(4 * 1.380649e-23 * 300.15 / 150e-15)
    assert figures.input_v == pytest.approx(math.sqrt(2 * 0.2e-3**2 + sampled**2))
    with pytest.raises(CharacteriseError):
        parse_noise(["noise_gain 8.0"], temp=27.0)
    with pytest.raises(CharacteriseError):
        parse_noise(["noise_gain 8.0", "noise_output_v -1e-3"], temp=27.0)


def test_interpolation_between_taps():
    ladder = 0.35 + 0.03125 * np.arange(17)
    result = Characterisation(ladder=ladder)
    for index, offset in ((1, 1e-3), (8, -1e-3), (15, 3e-3)):
        result.slices[index] = SliceFigures(index, ladder[index], ladder[index] + offset, 0, 0, 7e-10, 5e-10)
    result.noise = NoiseFigures(gain=8.0, output_v=1.6e-3, temp=27.0)
    table = result.slice_table()
    assert [row[0] for row in table] == list(range(1, 16))
    assert table[0][2] == pytest.approx(1e-3) and table[7][2] == pytest.approx(-1e-3)
    assert table[4][2] == pytest.approx(1e-3 - 2e-3 * 4 / 7)
    assert table[11][2] == pytest.approx(-1e-3 + 4e-3 * 4 / 7)
    assert table[5][1] == pytest.approx(ladder[6])


# STEADY SEARCH WITH DECISION RUNS

def without_rail_searches(lines):
    return [line for line in lines if not line.startswith(("bisect 1 ", "bisect 2 "))]


def test_slice_without_rail_searches(cases):
    lines = without_rail_searches(lines_of(cases, "model/slice_characterise.txt"))
    figures = parse_slice(lines, 8, searches=1)
    full = parse_slice(lines_of(cases, "model/slice_characterise.txt"), 8)
    assert figures.offset == full.offset
    assert (figures.decision_1mv, figures.tau) == (full.decision_1mv, full.tau)
    assert not figures.memory_characterised and full.memory_characterised
    with pytest.raises(CharacteriseError, match="not characterised"):
        figures.memory_low


@pytest.mark.parametrize("change", ["no_decision", "repeated_decision", "rail_search"])
def test_slice_without_rail_searches_bad_logs_fail(cases, change):
    lines = without_rail_searches(lines_of(cases, "model/slice_characterise.txt"))
    if change == "no_decision":
        lines = [line for line in lines if not line.startswith("decision 0.001")]
    elif change == "repeated_decision":
        lines.append("decision 0.01 5.0E-10")
    else:
        lines.append("bisect 2 0.59703125 1")
    with pytest.raises(CharacteriseError):
        parse_slice(lines, 8, searches=1)


def test_mismatch_draw_log(cases):
    lines = [line for line in without_rail_searches(lines_of(cases, "model/slice_characterise.txt"))
             if not line.startswith("decision")]
    figures = parse_slice(lines, 8, searches=1, decisions=False)
    assert figures.offset == pytest.approx(-2.03125e-3)
    assert math.isnan(figures.decision_1mv)
    with pytest.raises(CharacteriseError, match="none were run"):
        parse_slice(lines + ["decision 0.001 7.0E-10"], 8, searches=1, decisions=False)


def test_table_without_memory_holds_it_at_zero():
    ladder = 0.35 + 0.03125 * np.arange(17)
    result = Characterisation(ladder=ladder)
    for index in (1, 8, 15):
        result.slices[index] = SliceFigures(index, ladder[index], ladder[index] + 1e-3, None, None, 7e-10, 5e-10)
    assert not result.memory_characterised
    table = result.slice_table()
    assert all(row[4] == 0.0 and row[5] == 0.0 for row in table)
    assert all(row[2] == pytest.approx(1e-3) for row in table)

    result.slices[8] = SliceFigures(8, ladder[8], ladder[8], ladder[8] + 1e-3, ladder[8], 7e-10, 5e-10)
    with pytest.raises(CharacteriseError, match="some characterised taps only"):
        result.slice_table()


# READ EDGE OF THE CHARACTERISATION DECK

def standin_slice(cases, tmp_path, searches, decisions):
    """Figures that the model's slice deck finds on a stand-in slice with a known threshold at each edge."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the characterisation deck cannot be run"
    standin = cases / "model" / "slice_standin.sp"
    deck = compose("stand-in slice", standin, standin, (DECKS / "slice.sp").read_text(),
                   params=[("csparam", "tapguess", "0.6"), ("csparam", "searches", searches),
                           ("csparam", "decisions", decisions)])
    deck = deck.replace(f".include {standin}\n", "", 1)
    lines = run_deck(tmp_path, "slice", deck)
    runs = [sum(line.startswith(f"bisect {search} ") for line in lines) for search in range(searches)]
    return parse_slice(lines, 8, str(tmp_path / "slice.log"), searches=searches, decisions=bool(decisions)), runs


def test_mismatch_draw_reads_the_second_edge(cases, tmp_path):
    figures, runs = standin_slice(cases, tmp_path, 1, 0)
    assert abs(figures.steady - 0.6011) < 0.32e-3
    assert runs == [4]
    assert figures.tap == pytest.approx(0.6)
    assert math.isnan(figures.decision_1mv)


def test_steady_search_with_decisions_reads_the_third_edge(cases, tmp_path):
    figures, runs = standin_slice(cases, tmp_path, 1, 1)
    assert abs(figures.steady - 0.5967) < 0.32e-3
    assert not figures.memory_characterised
    assert 0.1e-9 < figures.decision_1mv < 0.5e-9


def test_rail_searches_read_the_third_edge(cases, tmp_path):
    figures, runs = standin_slice(cases, tmp_path, 3, 1)
    assert abs(figures.steady - 0.5967) < 0.32e-3
    assert abs(figures.after_low - 0.5967) < 0.25e-3
    assert abs(figures.after_high - 0.5967) < 0.25e-3
    assert runs[1:] == [7, 7]
    assert 0.1e-9 < figures.decision_1mv < 0.5e-9

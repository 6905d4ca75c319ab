import importlib.util

import pytest

from conftest import CASES, ROOT, figures_among


def load():
    spec = importlib.util.spec_from_file_location("symmetry", ROOT / "layout" / "symmetry.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


symmetry = load()


@pytest.fixture
def measure(capsys):
    def run(*arguments):
        status = symmetry.main([str(argument) for argument in arguments])
        return status, capsys.readouterr().out.splitlines()

    return run


def test_matched_pairs_pass(measure):
    status, lines = measure(CASES / "symmetry_matched.spice")
    assert status == 0
    assert figures_among(lines)["worst_pair_difference_ff"] == 0.0
    assert lines[-1] == "symmetry PASS"


def test_skew_is_reported_with_its_size(measure):
    status, lines = measure(CASES / "symmetry_skewed.spice")
    found = figures_among(lines)
    assert status == 1
    assert found["worst_clock_difference_ff"] == pytest.approx(0.35)
    assert found["worst_pair_difference_ff"] == pytest.approx(1.0)
    assert found["worst_relative_difference_pct"] == pytest.approx(8.0)
    assert found["couplings_over_limit"] == 3
    assert "  clock p1e: 0.000 / 0.350 fF, difference -0.350 fF, 2.9% OVER" in lines


def test_resistor_joints_are_compared_by_chain(measure):
    status, lines = measure(CASES / "symmetry_matched.spice")
    assert "  net chain outp / chain outn: 0.400 / 0.400 fF, difference +0.000 fF, 0.0%" in lines


def test_missing_file_cannot_run(measure, tmp_path):
    status, lines = measure(tmp_path / "slice.spice")
    assert status == 2
    assert lines[-1].startswith("symmetry CANNOT RUN: no such file")


def test_garbled_file_cannot_run(measure):
    status, lines = measure(CASES / "symmetry_garbled.spice")
    assert status == 2
    assert "cannot read the value 'ten'" in lines[-1]


def test_pair_without_capacitors_cannot_run(measure, tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text((CASES / "symmetry_matched.spice").read_text().replace("decidem", "other"))
    status, lines = measure(netlist)
    assert status == 2
    assert lines[-1] == "symmetry CANNOT RUN: no capacitors on decidem"

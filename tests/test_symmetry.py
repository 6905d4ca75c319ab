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
    found = figures_among(lines)
    assert status == 0
    assert found["symmetry_sum_mv"] == 0.0
    assert found["couplings_over_limit"] == 0
    assert found["wire_dip_ff"] == pytest.approx(3.7)
    assert found["wire_qbuf_ff"] == pytest.approx(1.0)
    assert lines[-1] == "symmetry PASS"


def test_planted_difference_is_reported_at_vin(measure):
    status, lines = measure(CASES / "symmetry_planted.spice")
    found = figures_among(lines)
    expected = 0.3e-15 * symmetry.SWINGS["autozero_to_strobe"]["p2h"] / (0.670 * 208.4e-15) * 1e3
    assert status == 1
    assert expected == pytest.approx(3.07, abs=0.01)
    assert found["pair_inp_mv"] == pytest.approx(expected, rel=1e-3)
    assert found["symmetry_sum_mv"] == pytest.approx(expected, rel=1e-3)
    assert "  p2h: 0.350 / 0.050 fF, difference +0.300 fF, swing +1.43 V, +3.072 mV at VIN" in lines
    assert lines[-1] == "symmetry FAIL: sum +3.072 mV at VIN exceeds 1.0 mV"


def test_skew_is_reported_with_its_size(measure):
    status, lines = measure(CASES / "symmetry_skewed.spice")
    found = figures_among(lines)
    assert status == 1
    assert found["pair_latp_mv"] == pytest.approx(1.929, abs=0.001)
    assert found["pair_dip_mv"] == pytest.approx(-0.404, abs=0.001)
    assert found["pair_decidep_mv"] == pytest.approx(-0.263, abs=0.001)
    assert found["symmetry_sum_mv"] == pytest.approx(1.262, abs=0.001)
    assert found["couplings_over_limit"] == 1
    assert found["wire_over_limit"] == 1
    assert "  p1eh: 0.000 / 0.350 fF, difference -0.350 fF, swing -1.66 V, +1.929 mV at VIN" in lines
    assert "  decidep / decidem: 1.500 / 0.500 fF, difference +1.000 fF, swing +0.36 V, -0.404 mV at VIN, " \
           "limit 0.1 fF OVER" in lines


def test_quiet_net_keeps_its_limit_in_ff(measure, tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text((CASES / "symmetry_matched.spice").read_text().replace("Cw0 inp vss 2f", "Cw0 inp vss 2.6f"))
    status, lines = measure(netlist)
    found = figures_among(lines)
    assert status == 1
    assert found["symmetry_sum_mv"] == 0.0
    assert found["couplings_over_limit"] == 1
    assert lines[-1] == "symmetry FAIL: 1 couplings over their fF limit"


def test_wire_load_over_target_fails(measure, tmp_path):
    netlist = tmp_path / "slice.spice"
    text = (CASES / "symmetry_matched.spice").read_text()
    netlist.write_text(text.replace("xsr_qbar vss 1f", "xsr_qbar vss 6f").replace("xsr_qint vss 1f", "xsr_qint vss 6f"))
    status, lines = measure(netlist)
    found = figures_among(lines)
    assert status == 1
    assert found["wire_qbar_ff"] == pytest.approx(6.1)
    assert lines[-1] == "symmetry FAIL: 2 target nets over 5.0 fF of wire"


def test_net_of_unknown_swing_is_charged_the_largest(measure, tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text((CASES / "symmetry_matched.spice").read_text().replace(".ends", "Cw99 inp mystery 0.1f\n.ends"))
    status, lines = measure(netlist)
    found = figures_among(lines)
    assert found["symmetry_sum_mv"] == 0.0
    assert found["symmetry_unknown_mv"] == pytest.approx(0.1 * 1.66 / (0.670 * 208.4) * 1e3, rel=1e-3)
    assert status == 1


def test_resistor_joints_are_compared_by_chain(measure):
    status, lines = measure(CASES / "symmetry_matched.spice")
    assert any(line.startswith("  chain outp / chain outn: 0.400 / 0.400 fF, difference +0.000 fF, swing -0.1")
               for line in lines)


def test_missing_file_cannot_run(measure, tmp_path):
    status, lines = measure(tmp_path / "slice.spice")
    assert status == 2
    assert lines[-1].startswith("symmetry CANNOT RUN: no such file")


def test_garbled_file_cannot_run(measure):
    status, lines = measure(CASES / "symmetry_garbled.spice")
    assert status == 2
    assert "cannot read the value 'ten'" in lines[-1]


@pytest.mark.parametrize("old, new, net", [("decidem", "other", "decidem"), ("Cw42 xsr_qbuf vss 1f\n", "", "xsr_qbuf")],
                         ids=["pair net", "sr node"])
def test_net_without_capacitors_cannot_run(measure, tmp_path, old, new, net):
    netlist = tmp_path / "slice.spice"
    netlist.write_text((CASES / "symmetry_matched.spice").read_text().replace(old, new))
    status, lines = measure(netlist)
    assert status == 2
    assert lines[-1] == f"symmetry CANNOT RUN: no capacitors on {net}"

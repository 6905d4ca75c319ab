import importlib.util
import os
import time
from pathlib import Path

import numpy as np
import pytest

from caurex.bench import print_characterisation
from caurex.characterise import Characterisation, CharacteriseError, Corner, SliceFigures, start_deck

ROOT = Path(__file__).resolve().parent.parent


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LADDER = 0.35 + 0.03125 * np.arange(17)


def test_segment_spread_known_answer():
    yield_bench = bench("yield")
    # two runs whose segments are 1 % above and below the mean: sigma of 1.41 %
    up = 0.35 + np.cumsum(np.r_[0.0, np.full(16, 0.03125 * 1.01)])
    down = 0.35 + np.cumsum(np.r_[0.0, np.full(16, 0.03125 * 0.99)])
    assert yield_bench.segment_spread([up, down]) == pytest.approx(0.01 * np.sqrt(2))
    assert yield_bench.segment_spread([down, up]) == pytest.approx(0.01 * np.sqrt(2))


def test_draws_keep_the_ends_and_spread_the_taps():
    yield_bench = bench("yield")
    table = [(k, float(LADDER[k]), 1e-3, 4e-4, 0.0, 0.0) for k in range(1, 16)]
    sets = yield_bench.draw_sets(table, 7e-10, 4e-11, 1e-3, 0.0, LADDER, np.random.default_rng(1))
    assert len(sets) == yield_bench.DRAWS
    taps = np.array([[row[1] for row in s.slices] for s in sets])
    offsets = np.array([[row[2] for row in s.slices] for s in sets])
    np.testing.assert_allclose(taps, np.tile(LADDER[1:16], (len(sets), 1)), atol=1e-12)
    assert np.std(offsets - 1e-3) == pytest.approx(1e-3, rel=0.05)

    spread = yield_bench.draw_sets(table, 7e-10, 4e-11, 0.0, 0.01, LADDER, np.random.default_rng(1))
    taps = np.array([[row[1] for row in s.slices] for s in spread])
    # the middle tap splits 0.5 V between two halves of 8 segments of 1 % sigma each, so it moves by
    # 0.5 V x (sigma x sqrt(8) x sqrt(2)) / (16 x 2), that is 0.5 V x 1 % / 8
    assert np.std(taps[:, 7] - LADDER[8]) == pytest.approx(0.5 * 0.01 / 8, rel=0.1)


def test_agreement_deck_resolves_includes(tmp_path):
    agreement = bench("agreement")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    corner = Corner("typical", header, netlist, tmp_path, 1.2, 27.0, 1, 160.0, None)
    deck = agreement.converter_deck(corner)
    assert deck.splitlines()[0].startswith("Caurex whole converter")
    assert f".include {header}" in deck and f".include {netlist}" in deck
    assert "ip/slice.sp" not in deck and "ip/sampler.sp" not in deck
    assert f".include {ROOT}/ip/caurex.sp" in deck
    assert "$ROOT" not in deck and str(ROOT / "build" / "rtl" / "encoder_cosim.so") in deck


def test_corner_from_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text("")
    environ = {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-20", "SIGNOFF_SPEED": "1.0", "SIGNOFF_CORNER": "slow",
    }
    corner = Corner.from_environment(environ)
    assert (corner.vdd, corner.temp, corner.speed, corner.name) == (1.08, -20.0, 1, "slow")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_SPEED"):
        broken = {name: value for name, value in environ.items() if name != key}
        with pytest.raises(CharacteriseError):
            Corner.from_environment(broken)
    with pytest.raises(CharacteriseError):
        Corner.from_environment({**environ, "SIGNOFF_SPEED": "2"})
    with pytest.raises(CharacteriseError):
        Corner.from_environment({**environ, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})


# PRINTED CHARACTERISATION

def characterisation(memory):
    result = Characterisation(ladder=LADDER)
    for index in (1, 8, 15):
        after = LADDER[index] + 1e-3 if memory else None
        result.slices[index] = SliceFigures(index, LADDER[index], LADDER[index], after, after, 7e-10, 5e-10)
    return result


def test_printed_memory_term(capsys):
    print_characterisation(characterisation(memory=True))
    printed = capsys.readouterr().out
    assert "memory_high_mv_tap15 = 1.000" in printed and "not characterised" not in printed

    print_characterisation(characterisation(memory=False))
    printed = capsys.readouterr().out
    assert "memory_" not in printed and "memory term not characterised" in printed
    assert "decision_ns_tap8 = 0.700" in printed


# AGREEMENT RUNS

class FakeConverter:
    def __init__(self, problem=None):
        self.problem = problem
        self.stopped = False

    def finish(self):
        if self.problem:
            raise CharacteriseError(self.problem)
        return []

    def stop(self):
        self.stopped = True


@pytest.fixture
def agreement_corner(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    environ = {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SPEED": "1",
        "SIGNOFF_FCLK_MHZ": "160",
    }
    for name, value in environ.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def test_agreement_characterisation_failure_stops_the_converter(agreement_corner, monkeypatch, capsys):
    agreement = bench("agreement")
    converter = FakeConverter()
    monkeypatch.setattr(agreement, "start_deck", lambda *arguments: converter)

    def broken(corner, **options):
        raise CharacteriseError("slice8.log: search 0 found no threshold")

    monkeypatch.setattr(agreement, "characterise", broken)
    assert agreement.main() == 1
    assert converter.stopped
    assert "search 0 found no threshold" in capsys.readouterr().err


def test_agreement_converter_failure_fails_the_bench(agreement_corner, monkeypatch, capsys):
    agreement = bench("agreement")
    started = []

    def start(folder, name, deck):
        started.append(folder)
        return FakeConverter("converter.sp: ngspice exited with 1 (timestep too small)")

    monkeypatch.setattr(agreement, "start_deck", start)
    monkeypatch.setattr(agreement, "characterise", lambda corner, **options: characterisation(memory=True))
    assert agreement.main() == 1
    assert started == [agreement_corner / "converter"]
    assert "timestep too small" in capsys.readouterr().err


# NGSPICE RUNS

DIVIDER = """divider
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
echo "out = $&v(out)"
{end}
.endc
.end
"""


def test_deck_run_reads_its_log(tmp_path):
    lines = start_deck(tmp_path / "run", "divider", DIVIDER.format(end="")).finish()
    assert "out = 0.5" in lines
    with pytest.raises(CharacteriseError, match="exited with 1"):
        start_deck(tmp_path / "run", "failing", DIVIDER.format(end="quit 1")).finish()


def test_deck_run_stops(tmp_path):
    deck = "long transient\nv1 in 0 sin(0 1 1g)\nr1 in out 1k\nc1 out 0 1p\n.tran 1p 1m\n.end\n"
    run = start_deck(tmp_path, "long", deck)
    time.sleep(1)
    started = time.monotonic()
    run.stop()
    assert time.monotonic() - started < 10
    assert run.process.returncode != 0

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from caurex.characterise import CharacteriseError, Corner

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

#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

# The script is run by path from any folder, so the project root is put on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from caurex import model  # noqa: E402
from caurex.bench import CLOCK_MHZ, FAILURES, fail, print_characterisation  # noqa: E402
from caurex.characterise import Corner, characterise, ladder_taps, seeded_header, threshold_sample  # noqa: E402
from caurex.converter import LSB, VIN_HIGH, VIN_LOW  # noqa: E402
from caurex.linearity import histogram_linearity  # noqa: E402
from caurex.model import ParameterSet  # noqa: E402

DRAWS = 1000
MISMATCH_RUNS = 20
MISMATCH_TAP = 8
DRAW_SEED = 20261225

# 64 conversions an LSB keep 1000 ramps short and still resolve 0.02 LSB
RAMP = np.linspace(VIN_LOW - LSB / 2, VIN_HIGH + LSB / 2, 17 * 64)


def segment_spread(taps: list[np.ndarray]) -> float:
    """Relative sigma of one ladder segment's drop, pooled over the segments of every run."""
    drops = np.array([np.diff(run) for run in taps])
    relative = drops / drops.mean(axis=0) - 1.0
    return float(np.sqrt(np.sum(relative**2) / (relative.size - drops.shape[1])))


def draw_sets(table, decision_1mv, tau, offset_sigma, segment_sigma, ladder, rng) -> list[ParameterSet]:
    """Converters whose slice offsets and ladder segments are drawn about the characterised ones.

    The ladder ends stay where the operating point put them, and the 16 segments share the span
    in proportion to their drawn resistance.
    """
    nominal = np.diff(ladder)
    span = ladder[16] - ladder[0]
    sets = []
    for draw in range(DRAWS):
        segments = nominal * (1.0 + segment_sigma * rng.standard_normal(nominal.size))
        taps = ladder[0] + span * np.cumsum(segments)[:15] / segments.sum()
        offsets = offset_sigma * rng.standard_normal(15)
        slices = [
            (k, float(taps[k - 1]), offset + float(extra), noise, low, high)
            for (k, _tap, offset, noise, low, high), extra in zip(table, offsets)
        ]
        sets.append(ParameterSet(slices=slices, decision_1mv=decision_1mv, tau=tau, seed=draw + 1))
    return sets


def main() -> int:
    try:
        corner = Corner.from_environment()

        # TRANSISTOR CHARACTERISATION
        # A clocked ramp's previous sample is within an LSB of the present one, so the searches after
        # a sample at a rail are left out and the model's memory term is held at zero.
        result = characterise(corner, memory=False)

        # MISMATCH RUNS
        offsets = []
        ladders = []
        for seed in range(1, MISMATCH_RUNS + 1):
            header = seeded_header(corner, seed)
            figures = threshold_sample(corner, header, seed, MISMATCH_TAP, float(result.ladder[MISMATCH_TAP]))
            offsets.append(figures.offset)
            ladders.append(ladder_taps(corner, header, f"mismatch{seed}/ladder"))
        offset_sigma = float(np.std(offsets, ddof=1))
        segment_sigma = segment_spread(ladders)

        # MODEL DRAWS
        rng = np.random.default_rng(DRAW_SEED)
        sets = draw_sets(result.slice_table(), result.decision_1mv, result.tau, offset_sigma, segment_sigma,
                         result.ladder, rng)
        binary = model.build(corner.folder)
        codes = model.run(binary, corner.folder, sets, RAMP, CLOCK_MHZ[corner.speed], "draws")
        passed = 0
        worst_inl = 0.0
        worst_dnl = 0.0
        for row in codes:
            linearity = histogram_linearity(row)
            worst_inl = max(worst_inl, linearity.inl_lsb)
            worst_dnl = max(worst_dnl, linearity.dnl_lsb)
            if not linearity.missing and linearity.inl_lsb <= 0.5:
                passed += 1
    except FAILURES as problem:
        return fail("yield", problem)

    print_characterisation(result)
    print(f"offset_sigma_mv = {offset_sigma * 1e3:.3f}")
    print(f"segment_sigma_pct = {segment_sigma * 100:.4f}")
    print(f"draws = {len(codes)}")
    print(f"worst_inl_lsb = {worst_inl:.4f}")
    print(f"worst_dnl_lsb = {worst_dnl:.4f}")
    print(f"yield_pct = {100.0 * passed / len(codes):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

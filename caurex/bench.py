from __future__ import annotations

import sys

import numpy as np

from .characterise import Characterisation, CharacteriseError
from .converter import LSB, VIN_HIGH, VIN_LOW
from .model import ModelError, ParameterSet

# clock of each speed setting, MHz
CLOCK_MHZ = {0: 40.0, 1: 160.0}

# ramp of the linearity histogram: 256 conversions an LSB, from half an LSB below the range to half above
RAMP = np.linspace(VIN_LOW - LSB / 2, VIN_HIGH + LSB / 2, 17 * 256)

FAILURES = (CharacteriseError, ModelError, OSError, ValueError)


def parameter_set(result: Characterisation, seed: int = 1) -> ParameterSet:
    return ParameterSet(slices=result.slice_table(), decision_1mv=result.decision_1mv, tau=result.tau, seed=seed)


def print_characterisation(result: Characterisation) -> None:
    """The transistor figures that set the model, for the log and the datasheet."""
    memory = result.memory_characterised
    for index, figures in sorted(result.slices.items()):
        print(f"offset_mv_tap{index} = {figures.offset * 1e3:.3f}")
        if memory:
            print(f"memory_low_mv_tap{index} = {figures.memory_low * 1e3:.3f}")
            print(f"memory_high_mv_tap{index} = {figures.memory_high * 1e3:.3f}")
        print(f"decision_ns_tap{index} = {figures.decision_1mv * 1e9:.3f}")
    if not memory:
        print("memory term not characterised in this bench, and held at zero in the model")
    print(f"tap1_shift_mv = {(result.ladder[1] - (VIN_LOW + LSB)) * 1e3:.3f}")
    print(f"tap15_shift_mv = {(result.ladder[15] - (VIN_HIGH - LSB)) * 1e3:.3f}")
    print(f"tau_ps = {result.tau * 1e12:.2f}")
    if result.noise is not None:
        print(f"noise_estimate_uv = {result.noise.input_v * 1e6:.1f}")


def fail(name: str, problem: Exception) -> int:
    print(f"{name}: {problem}", file=sys.stderr)
    return 1


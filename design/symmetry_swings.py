import argparse
import sys
from pathlib import Path

import numpy as np

WAVE = ["clk", "strobe", "p2b", "p1e", "p1s", "therm"]  # the preamp and latch nodes come from the slicelatch files
NODES = ["vin", "tap", "vcm", "xsampler_bottom", "xsampler_bottomdummy", "p2h", "xsampler_tapgate",
         "vinboot_top", "vinboot_bot", "xsampler_xboot_top", "xsampler_xboot_bot"]
LATCH = ["p1b", "p1eh", "p1ebd", "p1sb", "strobeb", "xlatch_dip", "xlatch_din", "decidep", "decidem",
         "xlatch_tail1", "xlatch_tail2", "done", "xsr_qbar", "xsr_qint", "xsr_n1", "xsr_n2", "xsampler_xboot_phi",
         "xsampler_xboot_phibd", "xsampler_xboot_topgate", "xsampler_xboot_kick", "inp", "inm", "outp", "outn",
         "latp", "latn", "xsampler_xboot_mid", "xsampler_xboot_low", "xlatch_donemida", "xlatch_donemidb",
         "xsr_qbuf", "xpreamp_tail", "xpreamp_midp", "xpreamp_midm"]
PAIRS = {"inp": "inm", "outp": "outn", "latp": "latn", "xlatch_dip": "xlatch_din", "decidep": "decidem"}
DECIDED = 0.1  # of VDD between the decide nodes


def columns(path, names):
    data = np.loadtxt(path)
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def crossings(time, values, level, rising):
    above = values >= level
    edges = np.where(above[1:] & ~above[:-1])[0] if rising else np.where(~above[1:] & above[:-1])[0]
    return [time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]) for i in edges]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Swings and gains of the slice for layout/symmetry.py.")
    parser.add_argument("folder", type=Path, help="a run folder of the slicewave bench")
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args(argv)
    folder = arguments.folder
    try:
        wave_time, wave = columns(folder / "slicewave.txt", WAVE)
        node_time, nodes = columns(folder / "slicenodes.txt", NODES)
        above_time, above = columns(folder / "slicelatch_above.txt", LATCH)
        below_time, below = columns(folder / "slicelatch_below.txt", LATCH)
    except (OSError, ValueError) as error:
        print(f"symmetry_swings.py: {error}", file=sys.stderr)
        return 2
    half = arguments.vdd / 2

    # INSTANTS
    # the slicewave bench reads the third strobe, and P1E ends last before it
    strobe = crossings(wave_time, wave["strobe"], half, True)[2]
    autozero = max(edge for edge in crossings(wave_time, wave["p1e"], half, False) if edge < strobe)
    apart = np.abs(above["decidep"] - above["decidem"])
    decision = above_time[np.nonzero((above_time > strobe) & (apart > DECIDED * arguments.vdd))[0][0]]
    print(f"autozero_end_ns = {autozero * 1e9:.4f}")
    print(f"strobe_ns = {strobe * 1e9:.4f}")
    print(f"decision_ns = {decision * 1e9:.4f}")

    # SWINGS
    # change of each net from the start of a window to its end, on the run 1 mV above the tap
    traces = [(wave_time, wave), (node_time, nodes), (above_time, above)]
    windows = {"autozero_to_strobe": (autozero, strobe), "autozero_to_decision": (autozero, decision),
               "strobe_to_decision": (strobe, decision)}
    for window, (start, end) in windows.items():
        for time, values in traces:
            for name, trace in values.items():
                change = np.interp(end, time, trace) - np.interp(start, time, trace)
                print(f"swing {window} {name} = {change:+.3f}")

    # GAINS
    # the two runs 1 mV either side of the tap, read at the same instant
    for positive, negative in PAIRS.items():
        instant = strobe if positive in ("inp", "outp", "latp") else decision
        difference = [np.interp(instant, time, values[positive] - values[negative])
                      for time, values in ((above_time, above), (below_time, below))]
        print(f"gain {positive} = {(difference[0] - difference[1]) / 2e-3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

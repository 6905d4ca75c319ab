#!/usr/bin/env python3
"""Generated the test inputs in this folder, except quantizer.sp.

Run as python3 tests/cases/make_cases.py [folder]. tests/test_cases.py checks that the
stored files match its output.
"""
import math
import sys
from pathlib import Path

# CONVERTER RECORD
PERIOD = 6.25e-9  # 160 MHz
FIRST_EDGE = 1.0e-9
RESET_EDGES = 2  # edges before the bench starts converting
START_NS = 12.0  # skips the reset edges, first sampling edge at 13.5 ns
EDGE = 50e-12  # clock rise and fall time
OUTPUT_DELAY = 1.0e-9  # code changes this long after its sampling edge
VDD = 1.2
CONVERSIONS = 128
SIGNAL_BIN = 61
CENTER = 0.6
AMPLITUDE = 0.25 * 10 ** (-0.5 / 20)  # -0.5 dBFS
PHASE = 0.3
RESET_CODES = (15, 0)  # codes shown while the reset edges are converted
SHORT_CONVERSIONS = 100

# BISECTION LOG
TAP_INDEX = 5
TAP_VOLTS = 0.50680  # ladder tap under mismatch, ideal 0.50625
TRUE_THRESHOLD = 0.50745  # 1.2 mV above the ideal tap
BISECT_LOW = 0.49625  # 10 mV either side of the ideal tap, as the bench searches
BISECT_HIGH = 0.51625
BISECT_STEPS = 6

# LINEARITY RAMP
HITS_PER_LSB = 40
MISSING_CODE = 7


def quantize(vin):
    return sum(1 for k in range(1, 16) if vin >= 0.35 + k * 0.03125)


def vin_at(time):
    phase = 2 * math.pi * SIGNAL_BIN / CONVERSIONS * (time - edge_time(RESET_EDGES)) / PERIOD
    return CENTER + AMPLITUDE * math.sin(phase + PHASE)


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def sample_codes():
    """Ideal codes of the sampled input, after the rounding that wrdata applies."""
    codes = []
    for n in range(CONVERSIONS):
        vin = float(f"{vin_at(edge_time(RESET_EDGES + n)):.7e}")
        nearest = min(abs(vin - (0.35 + k * 0.03125)) for k in range(1, 16))
        assert nearest > 1e-6, f"sample {n} lies on a threshold"
        codes.append(quantize(vin))
    return codes


def clock_at(time):
    phase = (time - FIRST_EDGE + EDGE / 2) % PERIOD
    if time < FIRST_EDGE - EDGE / 2:
        return 0.0
    if phase < EDGE:
        return VDD * phase / EDGE
    if phase < PERIOD / 2:
        return VDD
    if phase < PERIOD / 2 + EDGE:
        return VDD * (1 - (phase - PERIOD / 2) / EDGE)
    return 0.0


def converter_rows(conversions, columns=(3, 2, 1, 0), labels=None):
    """wrdata lines; columns gives the code bit held by each bit column, labels its name."""
    labels = columns if labels is None else labels
    codes = list(RESET_CODES) + sample_codes()[:conversions]

    # ROW TIMES
    rows = [(0.0, 0, "before")]
    for index in range(len(codes) + 1):
        edge = edge_time(index)
        for time in (edge - EDGE / 2, edge, edge + EDGE / 2):
            rows.append((time, index, "before"))
        if index < len(codes):
            rows.append((edge + OUTPUT_DELAY, index, "before"))
            rows.append((edge + OUTPUT_DELAY + EDGE, index, "after"))
        for time in (edge + PERIOD / 2 - EDGE / 2, edge + PERIOD / 2 + EDGE / 2):
            rows.append((time, index, "after" if index < len(codes) else "before"))

    # TEXT
    names = ["time"] + [f"v(code{bit})" for bit in labels] + ["v(vin)", "v(clk)"]
    lines = [" " + "".join(f"{name:<15}" for name in names)]
    for time, index, when in rows:
        shown = index if when == "after" else index - 1
        code = codes[shown] if shown >= 0 else 0
        bits = [VDD if (code >> bit) & 1 else 0.0 for bit in columns]
        values = [time] + bits + [vin_at(time), clock_at(time)]
        lines.append("".join(f" {value:.7e} " for value in values))
    return lines


def write_converter_cases(folder):
    ideal = converter_rows(CONVERSIONS)
    (folder / "converter_ideal.dat").write_text("\n".join(ideal) + "\n")

    # Truncated after the edge that closes conversion SHORT_CONVERSIONS.
    short = converter_rows(SHORT_CONVERSIONS)
    (folder / "converter_short.dat").write_text("\n".join(short) + "\n")

    # One row loses its last value, as from a simulator killed mid-write.
    garbled = list(ideal)
    garbled[400] = garbled[400].rsplit(maxsplit=1)[0]
    (folder / "converter_garbled.dat").write_text("\n".join(garbled) + "\n")

    # Same data with the columns listed LSB first, which a reader must decode by name.
    lsb_first = converter_rows(CONVERSIONS, columns=(0, 1, 2, 3))
    (folder / "converter_lsb_first.dat").write_text("\n".join(lsb_first) + "\n")

    # MSB and LSB names swapped, as from a deck that wires the bits backwards.
    swapped = converter_rows(CONVERSIONS, labels=(0, 1, 2, 3))
    (folder / "converter_swapped.dat").write_text("\n".join(swapped) + "\n")


def bisect_lines(steps):
    low, high = BISECT_LOW, BISECT_HIGH
    lines = []
    for _ in range(steps):
        vin = float(f"{(low + high) / 2:g}")
        decision = 1 if vin > TRUE_THRESHOLD else 0
        lines.append(f"bisect {vin:g} {decision}")
        if decision:
            high = vin
        else:
            low = vin
    return lines


def bisection_vin(index):
    """VIN at a cell edge as the bisection reaches it, halving and printing on the way."""
    low, high = BISECT_LOW, BISECT_HIGH
    left, right = 0, 2**BISECT_STEPS
    while True:
        middle = (left + right) // 2
        vin = float(f"{(low + high) / 2:g}")
        if middle == index:
            return vin
        if index < middle:
            high, right = vin, middle
        else:
            low, left = vin, middle


def log_text(bisect):
    head = [
        "",
        "Note: No compatibility mode selected!",
        "",
        "Circuit: slice threshold bench",
        "",
        f"tap_volts = {TAP_VOLTS:g}",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "",
    ]
    body = []
    for line in bisect:
        body += ["No. of Data Rows : 212", line]
    return "\n".join(head + body + ["", "Note: Simulation executed from .control section", ""])


def write_bisect_cases(folder):
    good = bisect_lines(BISECT_STEPS)
    (folder / "bisect_good.txt").write_text(log_text(good))
    (folder / "bisect_short.txt").write_text(log_text(good[:4]))

    garbled = list(good)
    garbled[3] = "bisect 0.5 high"
    (folder / "bisect_garbled.txt").write_text(log_text(garbled))

    # A decision 1 below a decision 0, as from a slice that did not settle.
    inconsistent = list(good)
    inconsistent.append(f"bisect {BISECT_LOW + 0.01:g} 1")
    (folder / "bisect_inconsistent.txt").write_text(log_text(inconsistent))

    unbracketed = [f"bisect {BISECT_HIGH - 0.001 * n:g} 1" for n in range(BISECT_STEPS)]
    (folder / "bisect_unbracketed.txt").write_text(log_text(unbracketed))

    # A search that brackets the same cell in four runs, as the bench's search with a prior does.
    cell = (BISECT_HIGH - BISECT_LOW) / 2**BISECT_STEPS
    below = math.floor((TRUE_THRESHOLD - BISECT_LOW) / cell)
    prior = []
    for index in (below - 1, below + 2, below + 1, below):
        vin = bisection_vin(index)
        prior.append(f"bisect {vin:g} {1 if vin > TRUE_THRESHOLD else 0}")
    (folder / "bisect_prior.txt").write_text(log_text(prior))


def write_ramp_case(folder):
    # Threshold MISSING_CODE sits on the next one, so code MISSING_CODE - 1 is two LSB wide.
    thresholds = [0.35 + k * 0.03125 for k in range(1, 16)]
    thresholds[MISSING_CODE - 1] = thresholds[MISSING_CODE]
    codes = []
    for n in range(16 * HITS_PER_LSB):
        vin = 0.35 + (n + 0.5) * 0.03125 / HITS_PER_LSB
        codes.append(sum(1 for threshold in thresholds if vin >= threshold))
    (folder / "ramp_missing_code.txt").write_text("\n".join(str(code) for code in codes) + "\n")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    write_converter_cases(folder)
    write_bisect_cases(folder)
    write_ramp_case(folder)


if __name__ == "__main__":
    main()

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

DEFAULT = "build/extracted/slice.spice"
ALIASES = {"xlatch_outp": "decidep", "xlatch_outn": "decidem"}
RESISTORS = ("rppd", "rsil", "rhigh")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?$", re.I)

# PAIRS
# Device capacitance from the nodecap bench and gain from the slicewave bench, both on the schematic at
# typical, speed 1, tap 8: `signoff sim design/budget.toml nodecap --schematic --corner typical --samples 0
# --at speed=1 --out build/nodecap`, and the same for slicewave with --out build/sw, read by
# design/symmetry_swings.py. The gains of dip and the decide nodes are taken at the decision, when the
# decide nodes are VDD/10 apart (271 ps after the strobe). Wire on a node behind Cs or Cc divides the
# signal as much as the disturbance, so the gain of such a node falls with its wire.
Pair = namedtuple("Pair", "positive negative window device_ff gain behind_capacitor")
PAIRS = [
    Pair("inp", "inm", "autozero_to_strobe", 208.4, 0.670, True),  # Cs 150 fF, gate and Miller
    # RL pulls a disturbed output back within the window, so this row is an upper bound
    Pair("outp", "outn", "autozero_to_decision", 52.6, 5.310, False),  # devices and Cc into the latch gate
    Pair("latp", "latn", "autozero_to_decision", 68.7, 4.384, True),  # Cc, latch gate, clamps
    Pair("xlatch_dip", "xlatch_din", "strobe_to_decision", 35.3, -22.38, False),
    Pair("decidep", "decidem", "strobe_to_decision", 56.0, 63.66, False),
]
MIRRORS = [("xsampler_bottom", "xsampler_bottomdummy"), ("xsr_qbar", "xsr_qint"), ("xsr_n1", "xsr_n2"),
           ("xpreamp_midp", "xpreamp_midm"), ("xlatch_donemida", "xlatch_donemidb")]  # named alike, not judged

# SWINGS
# Change of each net, in volts, from the start of a window to its end on the slicewave run 1 mV above
# the tap (the run of PAIRS). P1E ends at 13.44 ns, the strobe crosses VDD/2 at 16.03 ns and the decision
# follows at 16.30 ns. dip, din and the decide nodes are held until the strobe, so their window opens
# there. Nets that move less than 5 mV in a window are left out of it.
SWINGS = {
    "autozero_to_strobe": {
        "strobe": 0.60, "strobeb": -1.19, "p2b": -1.20, "p2h": 1.43, "p1b": 1.20, "p1eh": -1.66, "p1ebd": 1.21,
        "xsampler_tapgate": -1.51, "xsampler_xboot_top": -0.31, "xsampler_xboot_bot": -0.60,
        "xsampler_xboot_phi": -1.20, "xsampler_xboot_phibd": 1.20, "xsampler_xboot_topgate": 0.60,
        "xsampler_xboot_kick": -0.72, "xsampler_xboot_mid": -0.84, "xsampler_xboot_low": 0.20,
        "xlatch_dip": 0.02, "xlatch_din": 0.02, "decidep": 0.06, "decidem": 0.06, "xlatch_tail1": 0.02,
        "xlatch_tail2": 0.60, "inp": -0.01, "inm": -0.01, "outp": -0.01, "outn": -0.02, "latn": -0.01,
        "xlatch_donemida": -0.01, "xlatch_donemidb": -0.01, "xpreamp_tail": -0.01,
    },
    "autozero_to_decision": {
        "strobe": 1.20, "strobeb": -1.20, "p2b": -1.20, "p2h": 1.43, "p1b": 1.20, "p1eh": -1.66, "p1ebd": 1.21,
        "xsampler_tapgate": -1.51, "xsampler_xboot_top": -0.31, "xsampler_xboot_bot": -0.60,
        "xsampler_xboot_phi": -1.20, "xsampler_xboot_phibd": 1.20, "xsampler_xboot_topgate": 0.60,
        "xsampler_xboot_kick": -0.72, "xsampler_xboot_mid": -0.84, "xsampler_xboot_low": 0.20,
        "xlatch_dip": -1.02, "xlatch_din": -0.97, "decidep": 0.49, "decidem": 0.35, "xlatch_tail1": -0.46,
        "xlatch_tail2": 0.74, "done": 0.95, "xlatch_donemida": -0.29, "xlatch_donemidb": -0.30,
        "inp": -0.01, "inm": -0.02, "outp": -0.10, "outn": -0.11, "latp": -0.17, "latn": -0.17,
        "xsr_qint": 0.01, "xsr_n1": 0.01, "xsr_n2": 0.01, "xpreamp_tail": -0.02, "xpreamp_midp": -0.01,
        "xpreamp_midm": -0.01,
    },
    "strobe_to_decision": {
        "strobe": 0.60, "strobeb": -0.01, "xlatch_dip": -1.04, "xlatch_din": -0.99, "decidep": 0.43,
        "decidem": 0.29, "xlatch_tail1": -0.48, "xlatch_tail2": 0.14, "done": 0.95, "xlatch_donemida": -0.28,
        "xlatch_donemidb": -0.29, "outp": -0.09, "outn": -0.09, "latp": -0.17, "latn": -0.17, "xsr_qint": 0.01,
        "xsr_n1": 0.01, "xsr_n2": 0.01, "xpreamp_tail": -0.01, "xpreamp_midp": -0.01,
    },
}
SUPPLIES = {"vdd", "vss"}
# quiet in every window of the run above; therm and the SR nodes change only after the decision
STILL = SUPPLIES | {"vcm", "tap", "vin", "nbias", "nbiasfast", "pbias", "pbiasfast", "speedb", "p1s", "p1sb", "therm",
                    "xsampler_bottom", "xsampler_bottomdummy", "xsr_qbar", "xsr_qbuf"}
LARGEST_SWING = 1.66  # p1eh, charged to nets of unknown swing
QUIET_SWING = 0.05  # volts; a net that moves less keeps a limit in fF

# LIMITS
SUM_LIMIT_MV = 1.0
QUIET_LIMIT_FF = {"inp": 0.5}  # 0.2 fF elsewhere
QUIET_DEFAULT_FF = 0.2
LATCH_LIMIT_FF = 0.1  # dip and din to the supplies and the decide nodes
WIRE_LIMIT_FF = 5.0
WIRE_TARGETS = ["xlatch_dip", "xlatch_din", "decidep", "decidem", "xsr_qbar", "xsr_qint", "xsr_n1", "xsr_n2",
                "xsr_qbuf", "outp", "outn"]


class SymmetryError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    unit = (match[2] or "").lower()
    return float(match[1]) * (1e6 if unit == "meg" else SCALE.get(unit, 1.0))


def net_name(text):
    name = re.sub(r"[./:]", "_", text.lower())
    return ALIASES.get(name, name)


# READING
def read(path):
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"no such file: {path}")
    text = path.read_text(errors="replace").replace("\n+", " ")
    couplings = {}
    resistors = []
    nets = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.$":
            continue
        element = words[0].lower()
        if element[0] == "c":
            if len(words) < 4:
                raise SymmetryError(f"{path}:{number}: a capacitor needs two nets and a value: {line.strip()!r}")
            first, second = net_name(words[1]), net_name(words[2])
            try:
                value = farads(words[3].split("=")[-1])
            except ValueError:
                raise SymmetryError(f"{path}:{number}: cannot read the value {words[3]!r}") from None
            if first == second:
                continue
            key = frozenset((first, second))
            couplings[key] = couplings.get(key, 0.0) + value
            nets.update(key)
        elif element[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) >= 3 and nodes[-1].lower().startswith(RESISTORS):
                resistors.append((net_name(nodes[0]), net_name(nodes[1])))
        elif element[0] == "r" and "0" not in words[1:3]:
            resistors.append((net_name(words[1]), net_name(words[2])))
        elif element[0] not in "xrmdlvi":
            raise SymmetryError(f"{path}:{number}: unknown element {words[0]!r}")
    if not couplings:
        raise SymmetryError(f"{path}: no capacitors")
    return couplings, resistors, nets


# INTERNAL NODES
# Joints inside a resistor chain get names from the extractor that say nothing about their side, so every
# run of them between named nets is merged and named after the named nets it reaches.
def unnamed(net):
    return re.fullmatch(r"net_\w+|n\d+", net) is not None


def merge_internal(couplings, resistors, nets):
    neighbours = {}
    for first, second in resistors:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    label = {}
    for net in sorted(nets):
        if not unnamed(net) or net in label:
            continue
        group, ends, stack = set(), set(), [net]
        while stack:
            node = stack.pop()
            if node in group:
                continue
            group.add(node)
            for other in neighbours.get(node, ()):
                if unnamed(other):
                    stack.append(other)
                else:
                    ends.add(other)
        name = "chain " + "..".join(sorted(ends)) if ends else "floating"
        for node in group:
            label[node] = name
    merged = {}
    for key, value in couplings.items():
        first, second = (label.get(net, net) for net in sorted(key))
        if first != second:
            merged[frozenset((first, second))] = merged.get(frozenset((first, second)), 0.0) + value
    return merged


def mirror_table():
    table = {}
    for positive, negative in [pair[:2] for pair in PAIRS] + MIRRORS:
        table[positive], table[negative] = negative, positive
    return table


def mirror(net, table):
    if net.startswith("chain "):
        return "chain " + "..".join(sorted(table.get(end, end) for end in net[6:].split("..")))
    return table.get(net, net)


# SWING OF A THIRD NET
# A resistor chain moves between its ends, so it takes their mean. None stands for a net of unknown swing.
def swing(net, window):
    if net.startswith("chain "):
        ends = [swing(end, window) for end in net[6:].split("..")]
        return None if None in ends else sum(ends) / len(ends)
    if net in SWINGS[window]:
        return SWINGS[window][net]
    if net in STILL or any(net in values for values in SWINGS.values()):
        return 0.0
    return None


# LIMIT IN FF
# dip and din keep their fF limit to the decide nodes as well, which swing
def limit_ff(pair, net, volts):
    if pair.positive == "xlatch_dip" and (net in SUPPLIES or net in ("decidep", "decidem")):
        return LATCH_LIMIT_FF
    if volts is not None and abs(volts) < QUIET_SWING:
        return QUIET_LIMIT_FF.get(pair.positive, QUIET_DEFAULT_FF)
    return None


# COMPARISON
def neighbours_of(couplings):
    coupled = {}
    for key, value in couplings.items():
        first, second = sorted(key)
        coupled.setdefault(first, {})[second] = value
        coupled.setdefault(second, {})[first] = value
    return coupled


def compare(couplings, wires):
    table = mirror_table()
    coupled = neighbours_of(couplings)
    for net in [net for pair in PAIRS for net in pair[:2]] + WIRE_TARGETS:
        if not coupled.get(net):
            raise SymmetryError(f"no capacitors on {net}")
    results = []
    for pair in PAIRS:
        positive, negative = pair.positive, pair.negative
        node = pair.device_ff * 1e-15 + (wires[positive] + wires[negative]) / 2
        gain = pair.gain * (pair.device_ff * 1e-15 / node if pair.behind_capacitor else 1.0)
        rows = []
        others = set(coupled[positive]) | {mirror(net, table) for net in coupled[negative]}
        for other in sorted(others - {positive, negative}):
            image = mirror(other, table)
            difference = coupled[positive].get(other, 0.0) - coupled[negative].get(image, 0.0)
            moves = [swing(net, pair.window) for net in {other, image}]
            volts = None if None in moves else sum(moves) / len(moves)

            # a rising net on the p side acts as a higher VIN when the gain ahead is positive
            if volts is None:
                shift = abs(difference) * LARGEST_SWING / node / abs(gain) * 1e3
            else:
                shift = difference * volts / node / gain * 1e3
            limit = limit_ff(pair, other, volts)
            over = limit is not None and abs(difference) > limit * 1e-15 * (1 + 1e-9)
            rows.append((other, image, coupled[positive].get(other, 0.0), coupled[negative].get(image, 0.0),
                         difference, volts, shift, limit, over))
        results.append((pair, node, gain, rows))
    return results


def report(results, wires):
    total = unknown = 0.0
    over_quiet = 0
    for pair, node, gain, rows in results:
        print(f"pair {pair.positive} / {pair.negative}: wire {wires[pair.positive] * 1e15:.3f} / "
              f"{wires[pair.negative] * 1e15:.3f} fF, node {node * 1e15:.1f} fF, gain {gain:.3f}, {pair.window}")
        subtotal = 0.0
        for other, image, left, right, difference, volts, shift, limit, over in sorted(rows,
                                                                                        key=lambda row: -abs(row[6])):
            shown = other if other == image else f"{other} / {image}"
            text = f"  {shown}: {left * 1e15:.3f} / {right * 1e15:.3f} fF, difference {difference * 1e15:+.3f} fF, "
            if volts is None:
                text += f"swing unknown, up to {shift:.3f} mV at VIN"
                unknown += shift
            else:
                text += f"swing {volts:+.2f} V, {shift:+.3f} mV at VIN"
                subtotal += shift
            if limit is not None:
                text += f", limit {limit} fF" + (" OVER" if over else "")
            over_quiet += over
            print(text)
        total += subtotal
        print(f"pair_{short(pair.positive)}_mv = {subtotal:.4f}")
    wire_over = 0
    for net in WIRE_TARGETS:
        print(f"wire_{short(net)}_ff = {wires[net] * 1e15:.3f}")
        wire_over += wires[net] > WIRE_LIMIT_FF * 1e-15
    print(f"symmetry_sum_mv = {total:.4f}")
    print(f"symmetry_unknown_mv = {unknown:.4f}")
    print(f"couplings_over_limit = {over_quiet}")
    print(f"wire_over_limit = {wire_over}")
    failures = []
    if abs(total) + unknown > SUM_LIMIT_MV:
        failures.append(f"sum {total:+.3f} mV at VIN" + (f" and {unknown:.3f} mV of unknown swing" if unknown else "")
                        + f" exceeds {SUM_LIMIT_MV} mV")
    if over_quiet:
        failures.append(f"{over_quiet} couplings over their fF limit")
    if wire_over:
        failures.append(f"{wire_over} target nets over {WIRE_LIMIT_FF} fF of wire")
    return failures


def short(net):
    return net.removeprefix("xlatch_").removeprefix("xsr_")


# WIRE LOADS
# Devices, Cs and Cc come out of the extraction as X lines, so the C lines on a net are its wire alone.
def wire_loads(couplings):
    wires = {}
    for key, value in couplings.items():
        for net in key:
            wires[net] = wires.get(net, 0.0) + value
    return wires


def main(argv=None):
    parser = argparse.ArgumentParser(prog="symmetry.py",
                                     description="Refer the p/n wiring differences of the extracted slice to VIN.")
    parser.add_argument("netlist", nargs="?", default=DEFAULT, help=f"flat extracted netlist (default {DEFAULT})")
    arguments = parser.parse_args(argv)
    try:
        couplings, resistors, nets = read(arguments.netlist)
        wires = wire_loads(couplings)
        results = compare(merge_internal(couplings, resistors, nets), wires)
    except SymmetryError as error:
        print(f"symmetry.py: error: {error}", file=sys.stderr)
        print(f"symmetry CANNOT RUN: {error}")
        return 2
    failures = report(results, wires)
    if failures:
        print("symmetry FAIL: " + ", ".join(failures))
        return 1
    print("symmetry PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import re
import sys
from pathlib import Path

DEFAULT = "build/extracted/slice.spice"
PAIRS = [("inp", "inm"), ("xpreamp_midp", "xpreamp_midm"), ("outp", "outn"), ("latp", "latn"),
         ("xlatch_dip", "xlatch_din"), ("decidep", "decidem")]
MIRRORS = [("xsampler_bottom", "xsampler_bottomdummy"), ("xsr_qbar", "xsr_qint"), ("xsr_n1", "xsr_n2")]  # compared, not judged
ALIASES = {"xlatch_outp": "decidep", "xlatch_outn": "decidem"}
CLOCKS = {"strobe", "strobeb", "p1e", "p1eb", "p1eh", "p1ebd", "p1s", "p1sb", "p1b", "p2b", "p2h", "xsampler_tapgate",
          "xlatch_tail1", "xlatch_tail2"}  # the latch tails swing with the strobe
BOOTSTRAP = "xsampler_xboot_"
RESISTORS = ("rppd", "rsil", "rhigh")
CLOCK_LIMIT_FF = 0.2
SHARE_LIMIT = 0.05
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?$", re.I)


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
    for positive, negative in PAIRS + MIRRORS:
        table[positive], table[negative] = negative, positive
    return table


def mirror(net, table):
    if net.startswith("chain "):
        return "chain " + "..".join(sorted(table.get(end, end) for end in net[6:].split("..")))
    return table.get(net, net)


def is_clock(net):
    return net in CLOCKS or net.startswith(BOOTSTRAP)


# COMPARISON
def compare(couplings):
    table = mirror_table()
    coupled = {}
    for key, value in couplings.items():
        first, second = sorted(key)
        coupled.setdefault(first, {})[second] = value
        coupled.setdefault(second, {})[first] = value
    results = []
    for positive, negative in PAIRS:
        for net in (positive, negative):
            if not coupled.get(net):
                raise SymmetryError(f"no capacitors on {net}")
        totals = (sum(coupled[positive].values()), sum(coupled[negative].values()))
        mean = sum(totals) / 2
        rows = []
        others = set(coupled[positive]) | {mirror(net, table) for net in coupled[negative]}
        for other in sorted(others - {positive, negative}):
            left = coupled[positive].get(other, 0.0)
            right = coupled[negative].get(mirror(other, table), 0.0)
            difference = left - right
            clock = is_clock(other)
            over = abs(difference) > CLOCK_LIMIT_FF * 1e-15 if clock else abs(difference) > SHARE_LIMIT * mean
            rows.append((other, mirror(other, table), left, right, difference, clock, over))
        results.append((positive, negative, totals, coupled[positive].get(negative, 0.0), rows))
    return results


def report(results):
    worst_clock = worst_other = worst_share = worst_total = 0.0
    failures = 0
    for positive, negative, totals, between, rows in results:
        mean = sum(totals) / 2
        print(f"pair {positive} / {negative}: total {totals[0] * 1e15:.3f} / {totals[1] * 1e15:.3f} fF, "
              f"between {between * 1e15:.3f} fF")
        for other, image, left, right, difference, clock, over in sorted(rows, key=lambda row: -abs(row[4])):
            shown = other if other == image else f"{other} / {image}"
            mark = " OVER" if over else ""
            kind = "clock" if clock else "net"
            print(f"  {kind} {shown}: {left * 1e15:.3f} / {right * 1e15:.3f} fF, "
                  f"difference {difference * 1e15:+.3f} fF, {abs(difference) / mean:.1%}{mark}")
            failures += over
            if clock:
                worst_clock = max(worst_clock, abs(difference))
            else:
                worst_other = max(worst_other, abs(difference))
                worst_share = max(worst_share, abs(difference) / mean)
        worst_total = max(worst_total, abs(totals[0] - totals[1]) / mean)
    print(f"worst_clock_difference_ff = {worst_clock * 1e15:.4f}")
    print(f"worst_pair_difference_ff = {max(worst_clock, worst_other) * 1e15:.4f}")
    print(f"worst_relative_difference_pct = {worst_share * 100:.2f}")
    print(f"worst_total_difference_pct = {worst_total * 100:.2f}")
    print(f"couplings_over_limit = {failures}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="symmetry.py",
                                     description="Compare the wiring capacitance of the two sides of each differential pair.")
    parser.add_argument("netlist", nargs="?", default=DEFAULT, help=f"flat extracted netlist (default {DEFAULT})")
    arguments = parser.parse_args(argv)
    try:
        couplings, resistors, nets = read(arguments.netlist)
        results = compare(merge_internal(couplings, resistors, nets))
    except SymmetryError as error:
        print(f"symmetry.py: error: {error}", file=sys.stderr)
        print(f"symmetry CANNOT RUN: {error}")
        return 2
    failures = report(results)
    if failures:
        print(f"symmetry FAIL: {failures} couplings differ by more than {CLOCK_LIMIT_FF} fF to a clock "
              f"or {SHARE_LIMIT:.0%} of the total otherwise")
        return 1
    print("symmetry PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

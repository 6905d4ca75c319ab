#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "design" / "tables"
IP = ROOT / "ip"
WORK = ROOT / "build" / "design" / "size"

BOLTZMANN = 1.380649e-23
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

CORNERS = {
    "tt": {"vdd": 1.20, "temp": 27, "cap_scale": 1.0},
    "ss": {"vdd": 1.08, "temp": -20, "cap_scale": 1.1},
    "ff": {"vdd": 1.32, "temp": 85, "cap_scale": 0.9},
}
ORDER = ("ff", "tt", "ss")

# Pelgrom coefficients of the kit mismatch library, per device
VT_MISMATCH_MV_UM = {NMOS: 3.9, PMOS: 2.2}
BETA_MISMATCH_PCT_UM = {NMOS: 0.5, PMOS: 0.33}
RPPD_MISMATCH_PCT_UM = 1.5

CMIM_AREA_FF_UM2 = 1.5
CMIM_PERIMETER_FF_UM = 0.04

# rppd geometry of the kit subcircuit
RPPD_DW_UM = 0.006
RPPD_KAPPA = 1.85
RPPD_PS_UM = 0.18

# drain and source diffusion of the kit subcircuit when ad/as are not given
DIFFUSION_END_UM = 0.34
DIFFUSION_SHARED_UM = 0.38

CLOCK_NETS = ("p1", "p1b", "p2", "p2b", "p2h", "p1e", "p1eb", "p1s", "p1sb", "strobe", "strobeb")
SUPPLY_NETS = ("0", "gnd", "vss", "vdd")

# small-signal check: gates are biased through inductors that are open at the test frequency
CHECK_FREQUENCY = 1e6
CHECK_INDUCTANCE = 1e3


class SizingError(RuntimeError):
    pass


def say(text=""):
    print(text, flush=True)


def heading(text):
    say()
    say(text.upper())


def rss(*terms):
    return math.sqrt(sum(t * t for t in terms))


def clamp(value, low, high):
    return min(max(value, low), high)


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


# DEVICE TABLES

def read_table(path):
    if not path.exists():
        raise SizingError("missing %s, run `python3 design/sweep.py` first" % path.relative_to(ROOT))
    with path.open() as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise SizingError("%s holds no data" % path.relative_to(ROOT))
    return lines[0].split(","), [line.split(",") for line in lines[1:]]


class MosTable:
    def __init__(self, device, corner):
        header, rows = read_table(TABLES / ("%s_%s.csv" % (device, corner)))
        data = np.array(rows, dtype=float)
        self.device = device
        self.corner = corner
        columns = {name: data[:, i] for i, name in enumerate(header)}
        self.lengths = sorted(set(columns["l_um"]))
        self.vds_values = sorted(set(columns["vds"]))
        self.curves = {}
        for length in self.lengths:
            for vds in self.vds_values:
                mask = (columns["l_um"] == length) & (columns["vds"] == vds)
                order = np.argsort(columns["vgs"][mask])
                self.curves[length, vds] = {name: values[mask][order] for name, values in columns.items()}

    def _at_grid(self, length, vds, key, value):
        curve = self.curves[length, vds]
        if key == "id_w":
            x = np.log(curve["id_w"])
            target = math.log(value)
            select = np.ones(len(x), bool)
        elif key == "gm_id":
            # gm/ID falls monotonically only above its weak-inversion plateau
            x = -curve["gm_id"]
            target = -value
            select = np.arange(len(x)) >= int(np.argmin(x))
        else:
            x = curve[key]
            target = value
            select = np.ones(len(x), bool)
        x = x[select]
        if not x[0] - 1e-9 <= target <= x[-1] + 1e-9:
            raise SizingError("%s %s: %s=%g is outside the table at l=%g um, vds=%g V"
                              % (self.device, self.corner, key, value, length, vds))
        return {name: float(np.interp(target, x, values[select])) for name, values in curve.items()}

    def _at_vds(self, length, vds, key, value):
        vds = clamp(vds, self.vds_values[0], self.vds_values[-1])
        upper = next(v for v in self.vds_values if v >= vds)
        lower = max(v for v in self.vds_values if v <= vds)
        low = self._at_grid(length, lower, key, value)
        if upper == lower:
            return low
        high = self._at_grid(length, upper, key, value)
        weight = (vds - lower) / (upper - lower)
        return {name: (1 - weight) * low[name] + weight * high[name] for name in low}

    def at(self, length, vds, key, value):
        """Quantities at one bias, interpolated in VDS and, between table lengths, in L."""
        if length in self.lengths:
            return self._at_vds(length, vds, key, value)
        if not self.lengths[0] <= length <= self.lengths[-1]:
            raise SizingError("%s: l=%g um is outside the swept lengths %s" % (self.device, length, self.lengths))
        upper = next(l for l in self.lengths if l > length)
        lower = max(l for l in self.lengths if l < length)
        points = []
        for grid in (lower, upper):
            # current density is carried over at the same ID*L/W
            grid_value = value * length / grid if key == "id_w" else value
            points.append(self._at_vds(grid, vds, key, grid_value))
        weight = (length - lower) / (upper - lower)
        result = {name: (1 - weight) * points[0][name] + weight * points[1][name] for name in points[0]}
        result["l_um"] = length
        return result

    def mean_gate_cap(self, length, vdd):
        """Gate charge per volt and um for a gate swung from 0 to vdd."""
        length = clamp(length, self.lengths[0], self.lengths[-1])
        grid = np.linspace(0.0, vdd, 45)
        values = np.array([self.at(length, self.vds_values[0], "vgs", v)["cgg_w"] for v in grid])
        return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / vdd)


class JunctionTable:
    def __init__(self):
        _, rows = read_table(TABLES / "junction.csv")
        self.rows = {}
        for device, corner, *values in rows:
            self.rows.setdefault((device, corner), []).append(tuple(map(float, values)))

    def cap_ff(self, device, corner, width_um, ad_um2, pd_um, reverse_v):
        rows = np.array(self.rows[device, corner])
        area, sti, gate = (np.interp(reverse_v, rows[:, 0], rows[:, i]) for i in (1, 2, 3))
        return area * ad_um2 + sti * pd_um + gate * width_um


class RppdTable:
    def __init__(self):
        _, rows = read_table(TABLES / "rppd.csv")
        self.fits = {}
        for corner in CORNERS:
            widths = sorted({float(r[2]) for r in rows if r[0] == corner})
            if not widths:
                raise SizingError("rppd.csv has no rows for corner %s" % corner)
            sheet, end = [], []
            for width in widths:
                points = np.array([(float(r[3]), float(r[4])) for r in rows if r[0] == corner and float(r[2]) == width])
                slope, intercept = np.polyfit(points[:, 0], points[:, 1], 1)
                sheet.append(slope * (width + RPPD_DW_UM))
                end.append(intercept * width)
            self.fits[corner] = (np.array(widths), np.array(sheet), np.array(end))

    def sheet_and_end(self, corner, width_um):
        widths, sheet, end = self.fits[corner]
        return float(np.interp(width_um, widths, sheet)), float(np.interp(width_um, widths, end)) / width_um

    def resistance(self, corner, width_um, length_um, bends=0):
        sheet, end = self.sheet_and_end(corner, width_um)
        weff = width_um + RPPD_DW_UM
        leff = (bends + 1) * length_um + (2 / RPPD_KAPPA * weff + RPPD_PS_UM) * bends
        return sheet * leff / weff + end

    def length_for(self, corner, width_um, resistance):
        sheet, end = self.sheet_and_end(corner, width_um)
        return (resistance - end) * (width_um + RPPD_DW_UM) / sheet


class Kit:
    def __init__(self):
        self.mos = {(d, c): MosTable(d, c) for d in (NMOS, PMOS) for c in CORNERS}
        self.junction = JunctionTable()
        self.rppd = RppdTable()


def cmim_ff(width_um, length_um, corner="tt"):
    scale = CORNERS[corner]["cap_scale"]
    return scale * (CMIM_AREA_FF_UM2 * width_um * length_um + CMIM_PERIMETER_FF_UM * 2 * (width_um + length_um))


def kt_over_c_mv(cap_ff, corner):
    return 1e3 * math.sqrt(BOLTZMANN * (CORNERS[corner]["temp"] + 273.15) / (cap_ff * 1e-15))


def default_diffusion(width_um, fingers):
    finger = max(width_um / fingers, 0.15)
    if fingers % 2:
        area = finger * (DIFFUSION_END_UM + (fingers - 1) / 2 * DIFFUSION_SHARED_UM)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + DIFFUSION_END_UM + (fingers - 1) / 2 * DIFFUSION_SHARED_UM)
    else:
        area = finger * DIFFUSION_SHARED_UM / 2 * fingers
        perimeter = (finger + DIFFUSION_SHARED_UM) * fingers
    return area, perimeter


def off_switch_ff(kit, corner, device, width_um, length_um, area_um2=0.0, perimeter_um=0.0, fingers=1):
    """One drain or source of an off device: junction at 0.6 V reverse bias plus gate overlap."""
    if area_um2 <= 0:
        area_um2, perimeter_um = default_diffusion(width_um, fingers)
    table = kit.mos[device, corner]
    overlap = table.at(clamp(length_um, table.lengths[0], table.lengths[-1]), table.vds_values[0], "vgs", 0.0)["cgd_w"]
    return kit.junction.cap_ff(device, corner, width_um, area_um2, perimeter_um, 0.6) + overlap * width_um


# PREAMPLIFIER

def pair_point(kit, corner, width_um, length_um, current_a, load_ohm, input_cm, vds=None):
    """Bias of one side of the pair from the tables, VDS from the load drop unless given."""
    table = kit.mos[NMOS, corner]
    id_w = current_a * 1e6 / width_um
    vdd = CORNERS[corner]["vdd"]
    drop = current_a * load_ohm
    fixed = vds is not None
    vds_used = vds if fixed else table.vds_values[0]
    for _ in range(1 if fixed else 6):
        op = table.at(length_um, vds_used, "id_w", id_w)
        estimate = vds if fixed else vdd - drop - (input_cm - op["vgs"])
        vds_used = clamp(estimate, table.vds_values[0], table.vds_values[-1])
    gm = op["gm_id"] * current_a
    gain = gm * load_ohm / (1 + gm * load_ohm / op["gm_gds"])
    return SimpleNamespace(corner=corner, op=op, vds=vds_used, vds_estimate=estimate, drop=drop, load=load_ohm,
                           gm=gm, gain=gain, tail_vds=input_cm - op["vgs"],
                           cgg_ff=op["cgg_w"] * width_um, cgd_ff=op["cgd_w"] * width_um)


def size_preamp(kit, args):
    heading("Preamplifier pair")
    current = args.tail_ua * 1e-6 / 2
    table = kit.mos[NMOS, "ff"]
    vdd = CORNERS["ff"]["vdd"]
    say("  %s, l=%g um, %g uA a side, sized at ff %g C for gm/ID = %g, input common mode %.2f V"
        % (NMOS, args.pair_l, current * 1e6, CORNERS["ff"]["temp"], args.gm_id, args.input_cm))

    vds = table.vds_values[0]
    for _ in range(6):
        op = table.at(args.pair_l, vds, "gm_id", args.gm_id)
        vds = clamp(vdd - args.drop_ff - (args.input_cm - op["vgs"]), table.vds_values[0], table.vds_values[-1])
    width_exact = current * 1e6 / op["id_w"]
    width = round_up(width_exact, 0.5)
    fingers = max(1, math.ceil(width / 10.0))
    fingers += fingers % 2 if fingers > 1 else 0
    say("  ff table at VDS %.2f V: gm/ID %.1f at ID/W %.3f uA/um (VGS %.3f V with VSB = 0)"
        % (vds, args.gm_id, op["id_w"], op["vgs"]))
    say("  W = %.1f uA / %.3f uA/um = %.2f um, rounded up to %.1f um" % (current * 1e6, op["id_w"], width_exact, width))
    say("  the model holds to 10 um a finger, so ng=%d (%.2f um fingers)" % (fingers, width / fingers))

    load_target = args.drop_ff / current
    length = round_up(kit.rppd.length_for("ff", args.res_w, load_target), 0.1)
    sheet, end = kit.rppd.sheet_and_end("ff", args.res_w)
    say()
    say("  RL = %.2f V / %.0f uA = %.2f kohm at ff (rppd bcs, %g C)"
        % (args.drop_ff, current * 1e6, load_target / 1e3, CORNERS["ff"]["temp"]))
    say("  rppd w=%g um at ff: %.1f ohm/sq effective, %.0f ohm of ends, so l = %.1f um (%.1f squares)"
        % (args.res_w, sheet, end, length, length / (args.res_w + RPPD_DW_UM)))

    points = {}
    for corner in ORDER:
        load = kit.rppd.resistance(corner, args.res_w, length)
        points[corner] = pair_point(kit, corner, width, args.pair_l, current, load, args.input_cm)
    say()
    say("  corner  ID/W uA/um  VGS V  VDS V  gm/ID  gm/gds  gm mS  RL kohm  drop V  gm*RL  gain  fT GHz")
    for p in points.values():
        note = "" if abs(p.vds_estimate - p.vds) < 1e-6 else "  (VDS %.2f V is off the table)" % p.vds_estimate
        say("  %-6s  %10.3f  %5.3f  %5.2f  %5.2f  %6.2f  %5.3f  %7.2f  %6.3f  %5.2f  %4.2f  %6.2f%s"
            % (p.corner, p.op["id_w"], p.op["vgs"], p.vds, p.op["gm_id"], p.op["gm_gds"], p.gm * 1e3,
               p.load / 1e3, p.drop, p.gm * p.load, p.gain, p.op["ft_ghz"], note))
    worst = min(points.values(), key=lambda p: p.gain)
    say("  lowest gain %.2f at %s, %.0f %% above the floor of %.1f"
        % (worst.gain, worst.corner, 100 * (worst.gain / args.min_gain - 1), args.min_gain))
    low_tail = min(points.values(), key=lambda p: p.tail_vds)
    say("  tail headroom %.2f V at %s (input common mode minus VGS, before body effect)"
        % (low_tail.tail_vds, low_tail.corner))

    return SimpleNamespace(width=width, length=args.pair_l, fingers=fingers, current=current,
                           loads=[(args.res_w, length, 0, 1)], points=points, simulated={}, circuit=None)


def preamp_offset(preamp, args):
    heading("Preamplifier offset stored by OOS")
    area = preamp.width * preamp.length
    vt = math.sqrt(2) * VT_MISMATCH_MV_UM[NMOS] / math.sqrt(area)
    res_area = preamp.loads[0][0] * sum(load[1] * (load[2] + 1) for load in preamp.loads)
    res = math.sqrt(2) * RPPD_MISMATCH_PCT_UM / 100 / math.sqrt(res_area)
    beta = math.sqrt(2) * BETA_MISMATCH_PCT_UM[NMOS] / 100 / math.sqrt(area)
    say("  pair W*L = %.2f um2: sigma(dVT) = sqrt(2) * %.1f mV*um / sqrt(%.2f) = %.2f mV"
        % (area, VT_MISMATCH_MV_UM[NMOS], area, vt))
    say("  loads W*L = %.1f um2: sigma(dR/R) = %.2f %%, pair current factor sigma %.2f %%"
        % (res_area, 100 * res, 100 * beta))

    say("  corner  gain  input sigma mV  output sigma mV  %g-sigma output mV" % args.sigmas)
    worst = 0.0
    gains = {}
    for corner in ORDER:
        p = preamp.points[corner]
        gain = preamp.simulated[corner]["gain"] if corner in preamp.simulated else p.gain
        gains[corner] = gain
        input_sigma = rss(vt, 1e3 * beta / p.op["gm_id"], 1e3 * res / p.op["gm_id"])
        output = input_sigma * gain
        worst = max(worst, args.sigmas * output)
        say("  %-6s  %4.2f  %14.2f  %15.1f  %18.0f" % (corner, gain, input_sigma, output, args.sigmas * output))
    limit = args.max_stored_v * 1e3
    gain_max = max(gains.values())
    area_min = (args.sigmas * math.sqrt(2) * VT_MISMATCH_MV_UM[NMOS] * gain_max / limit) ** 2
    say("  worst %g-sigma stored offset %.0f mV against +-%.0f mV: %s"
        % (args.sigmas, worst, limit, "ok" if worst <= limit else "TOO LARGE"))
    say("  that limit alone needs W*L >= %.2f um2 at gain %.2f, the pair has %.2f um2" % (area_min, gain_max, area))


# LATCH

def size_latch(kit, args):
    heading("Latch input pair")
    area = (math.sqrt(2) * VT_MISMATCH_MV_UM[NMOS] / args.latch_sigma_mv) ** 2
    say("  sigma = sqrt(2) * %.1f mV*um / sqrt(W*L) <= %.1f mV needs W*L >= %.3f um2"
        % (VT_MISMATCH_MV_UM[NMOS], args.latch_sigma_mv, area))
    table = kit.mos[NMOS, "ff"]
    vds = table.vds_values[-1]
    say("  gate load at ff, VGS %.2f V (latch input common mode), VDS %.1f V:" % (args.latch_cm, vds))
    say("  l um   w um   sigma mV  cgg fF  fT GHz")
    options = {}
    for length in table.lengths:
        width = max(round_up(area / length, 0.05), 0.15)
        op = table.at(length, vds, "vgs", args.latch_cm)
        sigma = math.sqrt(2) * VT_MISMATCH_MV_UM[NMOS] / math.sqrt(width * length)
        options[length] = (width, sigma, op["cgg_w"] * width)
        say("  %4.2f  %5.2f  %8.2f  %6.2f  %6.1f%s" % (length, width, sigma, op["cgg_w"] * width, op["ft_ghz"],
                                                     "  <-" if length == args.latch_l else ""))
    if args.latch_l not in options:
        raise SizingError("--latch-l %g is not a swept length %s" % (args.latch_l, table.lengths))
    width, sigma, cgg = options[args.latch_l]
    say("  chosen w=%.2f um l=%.2f um, sigma %.2f mV from this pair alone" % (width, args.latch_l, sigma))
    latch_note()
    return SimpleNamespace(width=width, length=args.latch_l, sigma=sigma, cgg=cgg)


def latch_note():
    say("  Note that the regeneration pair (divided by the first-stage gain), the precharge PMOS,")
    say("  clock skew and load imbalance add to this, so the whole latch is checked by Monte Carlo.")


# SAMPLER AND COUPLING

def print_caps(args):
    heading("Sampling and coupling capacitors")
    area = args.cs_ff / CMIM_AREA_FF_UM2
    side = math.sqrt(area)
    say("  Cs = %.0f fF cap_cmim: %.1f um2, w = l = %.2f um gives %.1f fF with the perimeter term"
        % (args.cs_ff, area, side, cmim_ff(side, side)))
    for corner in ORDER:
        cap = args.cs_ff * CORNERS[corner]["cap_scale"]
        say("  %-3s %.0f fF, kT/C %.3f mV rms at %g C" % (corner, cap, kt_over_c_mv(cap, corner), CORNERS[corner]["temp"]))
    side = math.sqrt(args.cc_ff / CMIM_AREA_FF_UM2)
    say("  Cc = %.0f fF: w = l = %.2f um gives %.1f fF" % (args.cc_ff, side, cmim_ff(side, side)))


# NGSPICE CHECK

class OwnPair:
    """The sized pair with an ideal tail and rppd loads."""

    def __init__(self, preamp):
        self.preamp = preamp
        self.includes = []
        self.shared = []

    def instance(self, copy, ina, inb, outa, outb):
        p = self.preamp
        lines = ["it%s t%s 0 %g" % (copy, copy, 2 * p.current)]
        for side, gate, out in (("a", ina, outa), ("b", inb, outb)):
            lines.append("xm%s%s %s %s t%s 0 %s w=%gu l=%gu ng=%d"
                         % (side, copy, out, gate, copy, NMOS, p.width, p.length, p.fingers))
            node = "vdd"
            for index, load in enumerate(p.loads):
                end = out if index == len(p.loads) - 1 else "r%s%s%d" % (side, copy, index)
                lines.append("xr%s%s%d %s %s 0 rppd w=%gu l=%gu b=%d m=%g" % ((side, copy, index, node, end) + load))
                node = end
        return lines, "t%s" % copy

    def pair_device(self, copy):
        return "@n.xma%s.n%s[ids]" % (copy, NMOS)


class NetlistPreamp:
    """The preamp subckt from ip/, biased by the bias subckt."""

    def __init__(self, subckts, preamp_name, pair_name, gates, drains, source, bias_name, args):
        self.preamp = subckts[preamp_name]
        self.pair_name = pair_name
        self.gates = gates
        self.drains = drains
        self.source = source
        self.includes = sorted(set(source_files(subckts, preamp_name) + (source_files(subckts, bias_name) if bias_name else [])))
        self.shared = []
        self.notes = []
        if bias_name:
            bias = subckts[bias_name]
            nets = []
            for port in bias.ports:
                if port == "speed":
                    nets.append("vdd" if args.speed else "0")
                elif port in ("vdd", "vss"):
                    nets.append("vdd" if port == "vdd" else "0")
                elif port == "ibias" and not port_used(bias, port):
                    nets.append("ibias_open")
                else:
                    nets.append(port)
            self.shared.append("xbias %s %s" % (" ".join(nets), bias.name))
            target = "ibias"
            if "ibias" in bias.ports and not port_used(bias, "ibias"):
                target = diode_net(bias)
                target = target if target in bias.ports else "xbias." + target
                self.shared.append("ropen ibias_open 0 1g")
                self.notes.append("port ibias of %s connects to nothing inside, so %g uA is fed into %s"
                                  % (bias.name, args.ibias_ua, target))
            self.shared.append("ibias vdd %s %gu" % (target, args.ibias_ua))

    def instance(self, copy, ina, inb, outa, outb):
        nets = []
        for port in self.preamp.ports:
            if port == self.gates[0]:
                nets.append(ina)
            elif port == self.gates[1]:
                nets.append(inb)
            elif port == self.drains[0]:
                nets.append(outa)
            elif port == self.drains[1]:
                nets.append(outb)
            elif port in ("vdd", "vss"):
                nets.append("vdd" if port == "vdd" else "0")
            else:
                nets.append(port)
        return ["xp%s %s %s" % (copy, " ".join(nets), self.preamp.name)], "xp%s.%s" % (copy, self.source)

    def pair_device(self, copy):
        return "@n.xp%s.%s.n%s[ids]" % (copy, self.pair_name, NMOS)


def simulate_preamp(circuit, cs_geometry, parasitic_ff, args):
    """Gain and input attenuation at each corner, from two copies of the preamp in one deck."""
    kit = sweep.kit_paths()
    models = kit["models"]
    results = {}
    for corner in ORDER:
        spec = sweep.CORNERS[corner]
        lines = [
            "preamp check at %s" % corner,
            ".lib %s %s" % (models / "cornerMOSlv.lib", spec["mos"]),
            ".lib %s %s" % (models / "cornerRES.lib", spec["res"]),
            ".lib %s %s" % (models / "cornerCAP.lib", spec["cap"]),
        ]
        lines += [".include %s" % path for path in circuit.includes]
        lines += [
            ".temp %g" % spec["temp"],
            "vdd vdd 0 %g" % spec["vdd"],
            "vcm cm 0 %g" % args.input_cm,
        ]
        lines += circuit.shared
        # copy h has its gates on sources and its outputs held (cgg), copy d is driven through Cs.
        # One-sided drive needs no copy of its own, because the matched Cs makes it the same
        # differential attenuation plus a common-mode part.
        sources = {}
        for copy in ("h", "d"):
            ina, inb, outa, outb = ("%s%s" % (n, copy) for n in ("ina", "inb", "outa", "outb"))
            block, source = circuit.instance(copy, ina, inb, outa, outb)
            lines += block
            sources[copy] = source
            if copy == "h":
                lines += ["vah %s 0 dc %g ac 0.5" % (ina, args.input_cm),
                          "vbh %s 0 dc %g ac -0.5" % (inb, args.input_cm),
                          "cha %s 0 1" % outa, "chb %s 0 1" % outb]
                continue
            lines += ["l%sa %s cm %g" % (copy, ina, CHECK_INDUCTANCE),
                      "l%sb %s cm %g" % (copy, inb, CHECK_INDUCTANCE),
                      "cpa%s %s 0 %gf" % (copy, ina, parasitic_ff),
                      "cpb%s %s 0 %gf" % (copy, inb, parasitic_ff),
                      "xcsa%s bota%s %s cap_cmim w=%gu l=%gu" % ((copy, copy, ina) + cs_geometry),
                      "xcsb%s botb%s %s cap_cmim w=%gu l=%gu" % ((copy, copy, inb) + cs_geometry)]
            lines += ["vbad bota%s 0 dc 0 ac 0.5" % copy, "vbbd botb%s 0 dc 0 ac -0.5" % copy]
        lines += [
            ".control",
            "op",
            "let m_drop = v(vdd) - v(outad)",
            "let m_vds = v(outad) - v(%s)" % sources["d"],
            "let m_ids = %s" % circuit.pair_device("d"),
            "print m_drop m_vds m_ids",
            "ac lin 1 %g %g" % (CHECK_FREQUENCY, CHECK_FREQUENCY),
            "let m_cgate = -imag(i(vah)) / (pi * %g)" % CHECK_FREQUENCY,
            "let m_alphad = mag(v(inad) - v(inbd))",
            "let m_gain = mag(v(outad) - v(outbd)) / m_alphad",
            "print m_cgate m_alphad m_gain",
            "quit",
            ".endc",
            ".end",
        ]
        try:
            _, _ = sweep.run_ngspice("preamp_%s" % corner, "\n".join(lines) + "\n", [], kit, WORK)
        except sweep.SweepError as error:
            raise SizingError(str(error)) from error
        log = (WORK / ("preamp_%s" % corner) / "ngspice.log").read_text()
        values = {}
        for name in ("drop", "vds", "ids", "cgate", "alphad", "gain"):
            match = re.search(r"^m_%s\s*=\s*([-+0-9.eE]+)" % name, log, re.M)
            if not match:
                raise SizingError("preamp check at %s: ngspice printed no m_%s, see %s"
                                  % (corner, name, WORK / ("preamp_%s" % corner) / "ngspice.log"))
            values[name] = float(match.group(1))
        values["cgate"] *= 1e15
        if abs(values["ids"]) < 0.1 * args.tail_ua * 1e-6 / 2:
            raise SizingError("preamp check at %s: the pair carries %.2f uA a side, so its bias did not come up"
                              % (corner, abs(values["ids"]) * 1e6))
        results[corner] = values
    return results


def print_simulation(preamp, results, cs_ff, parasitic_ff, args):
    heading("ngspice check of the preamplifier")
    say("  Cs %.1f fF typical on each gate, %.2f fF of switches on each gate, inputs at %.2f V, %g MHz"
        % (cs_ff, parasitic_ff, args.input_cm, CHECK_FREQUENCY / 1e6))
    say("  corner  ID uA  drop V  VDS V  gain sim  gain table  cgg fF sim  cgg fF table  alpha_s")
    for corner in ORDER:
        r = results[corner]
        p = preamp.points[corner]
        say("  %-6s  %5.1f  %6.3f  %5.2f  %8.2f  %10.2f  %10.1f  %12.1f  %7.3f"
            % (corner, abs(r["ids"]) * 1e6, r["drop"], r["vds"], r["gain"], p.gain, r["cgate"], p.cgg_ff, r["alphad"]))


# ATTENUATION AND BUDGET

def attenuation(preamp, latch, args, cs_ff, cc_ff, sampled_ff, latch_switch_ff):
    heading("Capacitive attenuation at ff")
    scale = CORNERS["ff"]["cap_scale"]
    cs = cs_ff * scale
    cc = cc_ff * scale
    p = preamp.points["ff"]
    miller = p.cgd_ff * p.gain
    say("  table: preamp gate %.1f fF (cgg with overlaps), gate-drain %.1f fF, Miller %.1f * %.2f = %.1f fF"
        % (p.cgg_ff, p.cgd_ff, p.cgd_ff, p.gain, miller))
    plain = cs / (cs + p.cgg_ff + sampled_ff)
    full = cs / (cs + p.cgg_ff + miller + sampled_ff)
    say("  alpha_s = %.0f / (%.0f + %.1f + %.1f) = %.3f from cgg alone" % (cs, cs, p.cgg_ff, sampled_ff, plain))
    say("  alpha_s = %.0f / (%.0f + %.1f + %.1f + %.1f) = %.3f with the Miller term"
        % (cs, cs, p.cgg_ff, miller, sampled_ff, full))
    variants = [("table cgg", plain, p.gain), ("table Miller", full, p.gain)]
    simulated = preamp.simulated.get("ff")
    if simulated:
        variants.append(("ngspice", simulated["alphad"], simulated["gain"]))
        say("  ngspice: alpha_s %.3f, Cs against the gate, Miller and switch capacitance" % simulated["alphad"])
    latch_node = cc + latch.cgg + latch_switch_ff
    alpha_c = cc / latch_node
    say("  alpha_c = %.0f / (%.0f + %.1f + %.1f) = %.3f" % (cc, cc, latch.cgg, latch_switch_ff, alpha_c))
    for label, alpha, _ in variants:
        if alpha < args.alpha_s:
            need = args.alpha_s / (1 - args.alpha_s) * (cs / alpha - cs)
            say("  alpha_s %.2f (%s) needs Cs >= %.0f fF at ff, %.0f fF typical" % (args.alpha_s, label, need, need / scale))
    return SimpleNamespace(variants=variants, alpha_c=alpha_c, cs=cs, latch_node=latch_node)


def budget(chain, args):
    heading("Threshold error budget at ff (rss, mV)")
    labels = [label for label, _, _ in chain.variants]
    latch_noise = 1e3 * math.sqrt(BOLTZMANN * (CORNERS["ff"]["temp"] + 273.15) / (chain.latch_node * 1e-15))
    fixed = [
        ("switch charge injection mismatch", args.injection_mv),
        ("ladder tap", args.ladder_mv),
        ("OOS residual", args.oos_mv),
        ("kT/C on Cs", kt_over_c_mv(chain.cs, "ff")),
    ]
    columns = []
    for _, alpha_s, gain in chain.variants:
        product = gain * alpha_s * chain.alpha_c
        terms = [args.latch_sigma_mv / product] + [value for _, value in fixed] + [latch_noise / product]
        total = rss(*terms)
        others = rss(*terms[1:])
        allowed = math.sqrt(max(args.target_mv ** 2 - others ** 2, 0.0)) * product
        columns.append((product, terms, total, allowed))

    def row(name, values, digits=2):
        say("  %-40s" % name + "".join("%14.*f" % (digits, v) for v in values))

    say("  %-40s" % "" + "".join("%14s" % label for label in labels))
    row("gain * alpha_s * alpha_c", [c[0] for c in columns], 3)
    row("latch %.1f mV / (gain * alpha_s * alpha_c)" % args.latch_sigma_mv, [c[1][0] for c in columns])
    for index, (name, _) in enumerate(fixed, start=1):
        row(name, [c[1][index] for c in columns])
    row("kT/C on the latch node, input referred", [c[1][-1] for c in columns])
    row("total", [c[2] for c in columns])
    say("  %-40s" % ("against %.1f mV" % args.target_mv) + "".join("%14s" % ("ok" if c[2] <= args.target_mv else "OVER")
                                                                   for c in columns))
    row("latch sigma allowed for %.1f mV" % args.target_mv, [c[3] for c in columns], 1)


# NETLISTS

SI_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18, "mil": 25.4e-6}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*(?![\w.])")
KIT_DEVICES = (NMOS, PMOS, "cap_cmim", "rppd")


def tokenize(line):
    tokens, current, depth, quote = [], "", 0, False
    for char in line:
        if char == "'":
            quote = not quote
        elif char in "{(" and not quote:
            depth += 1
        elif char in "})" and not quote:
            depth -= 1
        if char.isspace() and depth == 0 and not quote:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def evaluate(text, env):
    text = text.strip().strip("'{}").strip()

    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        return repr(value * SI_SCALE.get(match.group(3), 1.0))

    expression = NUMBER.sub(number, text)
    names = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs, "pi": math.pi}
    names.update(env)
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except Exception as error:
        raise SizingError("cannot evaluate '%s' (%s)" % (text, error)) from error


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].split("//")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def read_netlists(folder):
    subckts, globals_ = {}, {}
    files = sorted(folder.glob("*.sp"))
    for path in files:
        current = None
        for line in logical_lines(path):
            tokens = tokenize(line)
            keyword = tokens[0]
            if keyword == ".subckt":
                ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
                params = dict(t.split("=", 1) for t in tokens[2:] if "=" in t)
                current = SimpleNamespace(name=tokens[1], ports=ports, params=params, source=path, elements=[])
                subckts[current.name] = current
            elif keyword.startswith(".ends"):
                current = None
            elif keyword == ".param":
                target = current.params if current else globals_
                target.update(t.split("=", 1) for t in tokens[1:] if "=" in t)
            elif keyword.startswith("."):
                continue
            elif current is not None:
                current.elements.append(tokens)
    return subckts, globals_, [p.name for p in files]


def element_parts(tokens):
    positional = [t for t in tokens[1:] if "=" not in t]
    params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
    return positional, params


def masters_of(subckt):
    return [element_parts(t)[0][-1] for t in subckt.elements if t[0].startswith("x")]


def source_files(subckts, name):
    files = [subckts[name].source]
    for master in masters_of(subckts[name]):
        if master in subckts:
            files += source_files(subckts, master)
    return files


def port_used(subckt, port):
    return any(port in element_parts(t)[0] for t in subckt.elements)


def diode_net(subckt):
    for tokens in subckt.elements:
        positional, _ = element_parts(tokens)
        if tokens[0].startswith("x") and positional[-1] == NMOS and positional[0] == positional[1]:
            return positional[0]
    raise SizingError("%s: no diode-connected NMOS to feed the bias current into" % subckt.name)


def flatten(subckts, globals_, top):
    """Devices of a subcircuit with hierarchical paths and flat net names."""
    env = {name: evaluate(value, {}) for name, value in globals_.items()}
    devices, unknown = [], set()

    def walk(subckt, nets, params, path, parents):
        scope = dict(env)
        for name, value in subckt.params.items():
            scope[name] = params[name] if name in params else evaluate(value, scope)

        def net(name):
            if name in nets:
                return nets[name]
            if name in SUPPLY_NETS:
                return name
            return path + name

        for tokens in subckt.elements:
            kind = tokens[0][0]
            positional, raw = element_parts(tokens)
            if kind == "x":
                master = positional[-1]
                terminals = [net(n) for n in positional[:-1]]
                values = {k: evaluate(v, scope) for k, v in raw.items()}
                if master in KIT_DEVICES:
                    devices.append(SimpleNamespace(name=tokens[0], path=path + tokens[0], master=master,
                                                   parents=parents, terminals=terminals, params=values))
                elif master in subckts:
                    child = subckts[master]
                    if len(child.ports) != len(terminals):
                        raise SizingError("%s: %s connects %d nets to %s, which has %d ports"
                                          % (subckt.source.name, tokens[0], len(terminals), master, len(child.ports)))
                    walk(child, dict(zip(child.ports, terminals)), values, path + tokens[0] + ".",
                         parents + [(tokens[0], master)])
                else:
                    unknown.add(master)
            elif kind == "c" and len(positional) >= 3:
                devices.append(SimpleNamespace(name=tokens[0], path=path + tokens[0], master="c", parents=parents,
                                               terminals=[net(positional[0]), net(positional[1])],
                                               params={"c": evaluate(positional[2], scope)}))

    subckt = subckts[top]
    walk(subckt, {port: port for port in subckt.ports}, {}, "", [])
    return devices, unknown


def mos_size(device):
    p = device.params
    width = p.get("w", 0.35e-6) * 1e6
    length = p.get("l", 0.34e-6 if device.master == NMOS else 0.28e-6) * 1e6
    return width, length, int(round(p.get("ng", 1))), p.get("m", 1)


def cap_of(device, corner="tt"):
    if device.master == "cap_cmim":
        return cmim_ff(device.params.get("w", 7e-6) * 1e6, device.params.get("l", 7e-6) * 1e6, corner) \
            * device.params.get("m", 1)
    return device.params["c"] * 1e15


def main_subckt(subckts, filename):
    local = [s for s in subckts.values() if s.source.name == filename]
    if not local:
        return None
    used = {m for s in local for m in masters_of(s)}
    roots = [s for s in local if s.name not in used]
    stem = Path(filename).stem
    for s in roots:
        if s.name == stem:
            return s
    return roots[0] if roots else local[0]


def find_input_pair(subckt, devices):
    """Two equal NMOS on one source net, separate gates and drains, not cross-coupled, gates on ports."""
    nmos = [d for d in devices if d.master == NMOS]
    candidates = []
    for i, a in enumerate(nmos):
        for b in nmos[i + 1:]:
            da, ga, sa = a.terminals[:3]
            db, gb, sb = b.terminals[:3]
            if sa != sb or ga == gb or da == db or mos_size(a) != mos_size(b):
                continue
            if ga == db or gb == da or {ga, gb} & set(CLOCK_NETS + SUPPLY_NETS):
                continue
            on_ports = (ga in subckt.ports) + (gb in subckt.ports)
            width, length, _, multiplier = mos_size(a)
            candidates.append((on_ports, width * length * multiplier, a, b))
    if not candidates:
        raise SizingError("%s: no NMOS input pair found in subckt %s" % (subckt.source.name, subckt.name))
    candidates.sort(key=lambda c: (c[0], c[1]), reverse=True)
    return candidates[0][2], candidates[0][3]


def series_load(devices, start):
    """rppd devices in series from a drain net, up to a node where anything else connects."""
    rppd = [d for d in devices if d.master == "rppd"]
    chain, node, seen = [], start, set()
    while True:
        step = [d for d in rppd if node in d.terminals[:2] and d.path not in seen]
        if len(step) != 1:
            break
        device = step[0]
        seen.add(device.path)
        chain.append(device)
        node = device.terminals[1] if device.terminals[0] == node else device.terminals[0]
        others = [d for d in devices if node in d.terminals and d.path not in seen]
        if node in SUPPLY_NETS or any(d.master != "rppd" for d in others):
            break
    return chain


def rppd_geometry(device):
    p = device.params
    return p.get("w", 0.5e-6) * 1e6, p.get("l", 0.5e-6) * 1e6, int(p.get("b", 0)), p.get("m", 1)


def terminal_caps(kit, devices, node, skip, corner):
    """Capacitance on a node from every device except those skipped, one entry per contributor."""
    items = []
    for d in devices:
        if d.path in skip or node not in d.terminals:
            continue
        if d.master in (NMOS, PMOS):
            width, length, fingers, multiplier = mos_size(d)
            if d.terminals[1] == node:
                cap = kit.mos[d.master, corner].mean_gate_cap(length, CORNERS[corner]["vdd"]) * width * multiplier
                items.append((d.path + " gate", cap))
            for index, area_key, perimeter_key in ((0, "ad", "pd"), (2, "as", "ps")):
                if d.terminals[index] == node:
                    cap = off_switch_ff(kit, corner, d.master, width, length, d.params.get(area_key, 0) * 1e12,
                                        d.params.get(perimeter_key, 0) * 1e6, fingers)
                    items.append((d.path + " diffusion", cap * multiplier))
        elif d.master in ("cap_cmim", "c"):
            items.append((d.path + " capacitor", cap_of(d, corner)))
    return items


def netlist_mode(kit, args):
    folder = args.ip.resolve()
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    heading("Sizes read from %s" % shown)
    if not folder.is_dir():
        raise SizingError("%s does not exist, so there are no netlists to read" % shown)
    subckts, globals_, files = read_netlists(folder)
    needed = ("preamp.sp", "latch.sp", "sampler.sp")
    missing = [name for name in needed if name not in files]
    if missing:
        raise SizingError("netlist mode needs %s in %s, missing: %s" % (", ".join(needed), shown, ", ".join(missing)))
    say("  files: %s" % ", ".join(files))

    blocks = {}
    for filename in needed:
        subckt = main_subckt(subckts, filename)
        if subckt is None:
            raise SizingError("%s defines no .subckt" % filename)
        devices, unknown = flatten(subckts, globals_, subckt.name)
        if unknown:
            say("  WARNING: %s uses unknown subcircuits %s, their devices are not counted"
                % (subckt.name, ", ".join(sorted(unknown))))
        blocks[filename] = (subckt, devices)

    # PREAMP
    subckt, devices = blocks["preamp.sp"]
    left, right = find_input_pair(subckt, devices)
    width, length, fingers, multiplier = mos_size(left)
    width *= multiplier
    say("  preamp %s: pair %s/%s w=%.2f um l=%.2f um ng=%d, gates %s and %s"
        % (subckt.name, left.name, right.name, width, length, fingers, left.terminals[1], right.terminals[1]))
    chains = [series_load(devices, d.terminals[0]) for d in (left, right)]
    if not all(chains):
        raise SizingError("%s: no rppd load on the pair drains" % subckt.name)
    say("  loads next to the drains: %s"
        % " | ".join(" + ".join("%s w=%gu l=%gu b=%d" % ((r.name,) + rppd_geometry(r)[:3]) for r in chain)
                     for chain in chains))
    feeders = [d for d in devices if d.master == PMOS and d.terminals[0] in (left.terminals[0], right.terminals[0])]
    if feeders:
        say("  PMOS on the drains (their current bypasses RL, so the gain is taken from ngspice): %s"
            % ", ".join(d.name for d in feeders))
    loads = [rppd_geometry(r) for r in chains[0]]
    preamp = SimpleNamespace(width=width, length=length, fingers=fingers, current=None, loads=loads,
                             points={}, simulated={})

    # LATCH
    latch_subckt, latch_devices = blocks["latch.sp"]
    a, b = find_input_pair(latch_subckt, latch_devices)
    latch_w, latch_l, _, latch_m = mos_size(a)
    latch_w *= latch_m
    table = kit.mos[NMOS, "ff"]
    op = table.at(latch_l, table.vds_values[-1], "vgs", args.latch_cm)
    latch = SimpleNamespace(width=latch_w, length=latch_l,
                            sigma=math.sqrt(2) * VT_MISMATCH_MV_UM[NMOS] / math.sqrt(latch_w * latch_l),
                            cgg=op["cgg_w"] * latch_w)

    # SLICE
    slice_name = args.top or next((s.name for s in subckts.values() if s.name == "slice"), None) \
        or next((s.name for s in subckts.values() if "slice" in s.name), None)
    if slice_name is None or slice_name not in subckts:
        raise SizingError("no slice subckt in %s (a subckt named slice, or --top NAME)" % shown)
    slice_devices, unknown = flatten(subckts, globals_, slice_name)
    if unknown:
        say("  WARNING: %s uses unknown subcircuits %s, their devices are not counted"
            % (slice_name, ", ".join(sorted(unknown))))

    def flat_pair(subckt, names):
        found = [d for d in slice_devices if d.parents and d.parents[-1][1] == subckt.name and d.name in names]
        if len(found) < 2:
            raise SizingError("slice %s holds no %s with %s" % (slice_name, subckt.name, " and ".join(names)))
        return found[:2]

    def coupled_node(pair, label):
        best = None
        for device in pair:
            node = device.terminals[1]
            caps = [d for d in slice_devices if d.master == "cap_cmim" and node in d.terminals]
            if caps and (best is None or sum(map(cap_of, caps)) > best[1]):
                best = (node, sum(map(cap_of, caps)), caps)
        if best is None:
            raise SizingError("slice %s: no cap_cmim on the %s gates" % (slice_name, label))
        return best

    preamp_pair = flat_pair(subckt, (left.name, right.name))
    latch_pair = flat_pair(latch_subckt, (a.name, b.name))
    cs_node, cs, cs_caps = coupled_node(preamp_pair, "preamp")
    cc_node, cc, cc_caps = coupled_node(latch_pair, "latch")
    sampled = terminal_caps(kit, slice_devices, cs_node, {d.path for d in cs_caps + preamp_pair}, "ff")
    latched = terminal_caps(kit, slice_devices, cc_node, {d.path for d in cc_caps + latch_pair}, "ff")
    say()
    say("  slice %s, %d kit devices" % (slice_name, len(slice_devices)))
    for label, node, cap, caps, items in (("Cs", cs_node, cs, cs_caps, sampled), ("Cc", cc_node, cc, cc_caps, latched)):
        say("  %s on %s: %s, %.1f fF typical" % (label, node, " + ".join(d.path for d in caps), cap))
        for name, value in items:
            say("    %-40s %6.2f fF at ff" % (name, value))
    sampled_ff = sum(v for _, v in sampled)
    latched_ff = sum(v for _, v in latched)

    # PREAMP CHECK
    bias = main_subckt(subckts, "bias.sp")
    if bias is None:
        raise SizingError("netlist mode biases the preamp with bias.sp, which is not in %s" % shown)
    circuit = NetlistPreamp(subckts, subckt.name, left.name, (left.terminals[1], right.terminals[1]),
                            (left.terminals[0], right.terminals[0]), left.terminals[2],
                            bias.name if bias else None, args)
    for note in circuit.notes:
        say("  WARNING: %s" % note)
    cs_device = max(cs_caps, key=cap_of)
    geometry = (cs_device.params.get("w", 7e-6) * 1e6, cs_device.params.get("l", 7e-6) * 1e6)
    results = simulate_preamp(circuit, geometry, sampled_ff, args)
    for corner in ORDER:
        r = results[corner]
        point = pair_point(kit, corner, width, length, abs(r["ids"]), 0.0, args.input_cm, vds=r["vds"])
        point.gain = r["gain"]
        point.drop = r["drop"]
        preamp.points[corner] = point
    preamp.simulated = results

    heading("Preamplifier with its own bias, SPEED = %d, %g uA into the bias" % (args.speed, args.ibias_ua))
    say("  corner  ID uA  ID/W uA/um  gm/ID  gm/gds  fT GHz  drop V  VDS V  gain  cgg fF  alpha_s")
    for corner in ORDER:
        p, r = preamp.points[corner], results[corner]
        say("  %-6s  %5.1f  %10.3f  %5.2f  %6.2f  %6.2f  %6.3f  %5.2f  %5.2f  %6.1f  %7.3f"
            % (corner, abs(r["ids"]) * 1e6, p.op["id_w"], p.op["gm_id"], p.op["gm_gds"], p.op["ft_ghz"], r["drop"],
               r["vds"], r["gain"], r["cgate"], r["alphad"]))
    say("  gm/ID, gm/gds and fT from the tables at the simulated VDS, the rest from ngspice")
    worst = min(results.values(), key=lambda r: r["gain"])
    say("  lowest gain %.2f, floor %.1f: %s" % (worst["gain"], args.min_gain, "ok" if worst["gain"] >= args.min_gain else "LOW"))
    preamp_offset(preamp, args)

    heading("Latch input pair")
    say("  %s: %s/%s w=%.2f um l=%.2f um, W*L %.2f um2, sigma %.2f mV against %.1f mV, gate %.1f fF at ff"
        % (latch_subckt.name, a.name, b.name, latch_w, latch_l, latch_w * latch_l, latch.sigma, args.latch_sigma_mv,
           latch.cgg))
    latch_note()

    heading("Sampling and coupling capacitors")
    for corner in ORDER:
        scale = CORNERS[corner]["cap_scale"]
        say("  %-3s Cs %.1f fF (kT/C %.3f mV), Cc %.1f fF"
            % (corner, cs * scale, kt_over_c_mv(cs * scale, corner), cc * scale))
    chain = attenuation(preamp, latch, args, cs, cc, sampled_ff, latched_ff)
    budget(chain, args)

    clock_loads(kit, subckts, globals_, slice_name, slice_devices, args)


# CLOCK LINES

def gate_load(kit, devices, net):
    totals = {}
    for corner in CORNERS:
        total = 0.0
        for d in devices:
            if d.master in (NMOS, PMOS) and d.terminals[1] == net:
                width, length, _, multiplier = mos_size(d)
                total += kit.mos[d.master, corner].mean_gate_cap(length, CORNERS[corner]["vdd"]) * width * multiplier
        totals[corner] = total
    return totals


def clock_loads(kit, subckts, globals_, slice_name, slice_devices, args):
    heading("Clock line loads, %d slices" % args.slices)
    say("  gate: charge per volt for a 0 to VDD swing, from the cgg tables")
    say("  diffusion: drains and sources on the line, junction at 0.6 V and overlap, tt")
    say("  net       gates   gate fF tt   gate fF ss   gate fF ff   diffusion fF")
    nets = [n for n in CLOCK_NETS if any(n in d.terminals for d in slice_devices)]
    for net in nets:
        gates = sum(1 for d in slice_devices if d.master in (NMOS, PMOS) and d.terminals[1] == net)
        gate = gate_load(kit, slice_devices, net)
        diffusion = sum(v for name, v in terminal_caps(kit, slice_devices, net, set(), "tt") if name.endswith("diffusion"))
        say("  %-8s  %5d  %11.1f  %11.1f  %11.1f  %13.1f"
            % (net, gates * args.slices, gate["tt"] * args.slices, gate["ss"] * args.slices,
               gate["ff"] * args.slices, diffusion * args.slices))
    if not nets:
        say("  none of %s is a net of the slice" % ", ".join(CLOCK_NETS))
        return

    # whole macro, when a subckt instantiates the slices
    tops = [s for s in subckts.values() if slice_name in masters_of(s)]
    if not tops:
        return
    top = tops[0]
    devices, _ = flatten(subckts, globals_, top.name)
    drivers = {"clockgen"} | {m for m in subckts if m.startswith("cg_")}
    loads = [d for d in devices if not any(master in drivers for _, master in d.parents)]
    say()
    say("  whole %s without its clock generator: every gate, the replica and the wire capacitors" % top.name)
    say("  net       gates   gate fF tt   diffusion fF tt   wire fF")
    for net in nets:
        if not any(net in d.terminals for d in loads):
            continue
        gates = sum(1 for d in loads if d.master in (NMOS, PMOS) and d.terminals[1] == net)
        gate = gate_load(kit, loads, net)["tt"]
        items = terminal_caps(kit, loads, net, set(), "tt")
        diffusion = sum(v for name, v in items if name.endswith("diffusion"))
        wire = sum(v for name, v in items if name.endswith("capacitor"))
        say("  %-8s  %5d  %11.1f  %16.1f  %8.1f" % (net, gates, gate, diffusion, wire))


# MAIN

def main():
    parser = argparse.ArgumentParser(description="First-cut device sizing of the Caurex slice from design/tables")
    parser.add_argument("--netlist", action="store_true", help="read device sizes from the ip/ netlists")
    parser.add_argument("--ip", type=Path, default=IP, help="folder of the block netlists")
    parser.add_argument("--top", help="slice subckt to flatten in --netlist mode")
    parser.add_argument("--no-sim", action="store_true", help="tables only, no ngspice check of the preamp")
    parser.add_argument("--slices", type=int, default=15)
    parser.add_argument("--speed", type=int, default=1, choices=(0, 1), help="SPEED pin in the netlist check")
    parser.add_argument("--ibias-ua", type=float, default=10.0, help="bias input current in the netlist check")
    parser.add_argument("--tail-ua", type=float, default=80.0, help="preamp tail current at full speed")
    parser.add_argument("--gm-id", type=float, default=19.0, help="pair gm/ID at ff")
    parser.add_argument("--pair-l", type=float, default=0.35, help="pair length in um")
    parser.add_argument("--drop-ff", type=float, default=0.55, help="load drop at ff in V")
    parser.add_argument("--input-cm", type=float, default=0.7, help="preamp input common mode (vcm) in V")
    parser.add_argument("--res-w", type=float, default=1.0, help="rppd load width in um")
    parser.add_argument("--min-gain", type=float, default=6.0)
    parser.add_argument("--max-stored-v", type=float, default=0.15, help="stored offset limit at the preamp output")
    parser.add_argument("--sigmas", type=float, default=4.0)
    parser.add_argument("--latch-sigma-mv", type=float, default=7.0)
    parser.add_argument("--latch-l", type=float, default=0.35, help="latch input pair length in um")
    parser.add_argument("--latch-cm", type=float, default=0.7, help="latch input common mode (vcm) in V")
    parser.add_argument("--cs-ff", type=float, default=150.0)
    parser.add_argument("--cc-ff", type=float, default=50.0)
    parser.add_argument("--alpha-s", type=float, default=0.72, help="alpha_s the budget was planned with")
    parser.add_argument("--switch-wn", type=float, default=1.0, help="switch NMOS width in um before netlists exist")
    parser.add_argument("--switch-wp", type=float, default=2.0, help="switch PMOS width in um before netlists exist")
    parser.add_argument("--switch-l", type=float, default=0.13)
    parser.add_argument("--injection-mv", type=float, default=0.5)
    parser.add_argument("--ladder-mv", type=float, default=0.3)
    parser.add_argument("--oos-mv", type=float, default=0.2)
    parser.add_argument("--target-mv", type=float, default=2.5)
    args = parser.parse_args()

    try:
        kit = Kit()
        if args.netlist:
            if args.no_sim:
                raise SizingError("--netlist takes its gain from ngspice, so it cannot run with --no-sim")
            netlist_mode(kit, args)
            return 0

        preamp = size_preamp(kit, args)
        switch = sum(off_switch_ff(kit, "ff", device, width, args.switch_l)
                     for device, width in ((NMOS, args.switch_wn), (PMOS, args.switch_wp)) if width > 0)
        if not args.no_sim:
            side = math.sqrt(args.cs_ff / CMIM_AREA_FF_UM2)
            preamp.simulated = simulate_preamp(OwnPair(preamp), (side, side), switch, args)
            print_simulation(preamp, preamp.simulated, cmim_ff(side, side), switch, args)
        preamp_offset(preamp, args)
        latch = size_latch(kit, args)
        print_caps(args)
        say("  one off transmission gate on each node (n %g um, p %g um, l %g um): %.2f fF at ff"
            % (args.switch_wn, args.switch_wp, args.switch_l, switch))
        chain = attenuation(preamp, latch, args, args.cs_ff, args.cc_ff, switch, switch)
        budget(chain, args)
    except SizingError as error:
        print("size.py: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

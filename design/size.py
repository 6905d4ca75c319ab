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
VT_MISMATCH_MV_UM = sweep.VT_MISMATCH_MV_UM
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


class LatchTable:
    def __init__(self):
        header, rows = read_table(TABLES / "latch_tau.csv")
        self.rows = {}
        for row in rows:
            values = dict(zip(header, row))
            key = (values["corner"], float(values["wn_um"]), float(values["wp_um"]), float(values["l_um"]))
            self.rows[key] = {name: float(value) for name, value in values.items() if name != "corner"}
        missing = [corner for corner in CORNERS if not any(key[0] == corner for key in self.rows)]
        if missing:
            raise SizingError("latch_tau.csv has no rows for %s, run `python3 design/sweep.py`" % ", ".join(missing))

    def sizes(self):
        return sorted({key[1:] for key in self.rows}, key=lambda size: (size[2], size[0], size[1]))

    def at(self, corner, size):
        key = (corner,) + tuple(size)
        if key not in self.rows:
            raise SizingError("latch_tau.csv has no %s row for wn=%g wp=%g l=%g" % key)
        return self.rows[key]


class Kit:
    def __init__(self):
        self.mos = {(d, c): MosTable(d, c) for d in (NMOS, PMOS) for c in CORNERS}
        self.junction = JunctionTable()
        self.rppd = RppdTable()
        self.latch = LatchTable()


def cmim_ff(width_um, length_um, corner="tt"):
    scale = CORNERS[corner]["cap_scale"]
    return scale * (CMIM_AREA_FF_UM2 * width_um * length_um + CMIM_PERIMETER_FF_UM * 2 * (width_um + length_um))


def kt_over_c_mv(cap_ff, corner):
    return 1e3 * math.sqrt(BOLTZMANN * (CORNERS[corner]["temp"] + 273.15) / (cap_ff * 1e-15))


def pelgrom_mv(device, width_um, length_um):
    return math.sqrt(2) * VT_MISMATCH_MV_UM[device] / math.sqrt(width_um * length_um)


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


def fingers_for(width_um):
    fingers = max(1, math.ceil(width_um / 10.0 - 1e-9))
    return fingers + fingers % 2 if fingers > 1 else fingers


# PREAMPLIFIER

def preamp_point(kit, corner, preamp, load_ohm, args):
    """One side of the pair at one corner, with VDS set by the drop of the rppd share of the current."""
    pair = kit.mos[NMOS, corner]
    bleed = kit.mos[PMOS, corner]
    vdd = CORNERS[corner]["vdd"]
    drop = preamp.load_current * load_ohm
    vds = pair.vds_values[0]
    for _ in range(6):
        op = pair.at(preamp.length, vds, "id_w", preamp.current * 1e6 / preamp.width)
        estimate = vdd - drop - (args.input_cm - op["vgs"])
        vds = clamp(estimate, pair.vds_values[0], pair.vds_values[-1])
    source = bleed.at(args.bleed_l, drop, "id_w", preamp.bleed_current * 1e6 / preamp.bleed_width)
    gm = op["gm_id"] * preamp.current
    pair_ro = op["gm_gds"] / gm
    bleed_ro = source["gm_gds"] / (source["gm_id"] * preamp.bleed_current)
    output = 1 / (1 / load_ohm + 1 / pair_ro + 1 / bleed_ro)
    return SimpleNamespace(corner=corner, op=op, vds=vds, vds_estimate=estimate, drop=drop, load=load_ohm,
                           bleed=source, pair_ro=pair_ro, bleed_ro=bleed_ro, output=output, gm=gm, gain=gm * output,
                           tail_vds=args.input_cm - op["vgs"], cgg_ff=op["cgg_w"] * preamp.width,
                           cgd_ff=op["cgd_w"] * preamp.width)


def size_preamp(kit, args):
    heading("Preamplifier pair and loads")
    current = args.tail_ua * 1e-6 / 2
    width = args.pair_w
    preamp = SimpleNamespace(width=width, length=args.pair_l, fingers=fingers_for(width), current=current,
                             load_current=(1 - args.bleed_share) * current, bleed_current=args.bleed_share * current,
                             points={}, simulated={})
    say("  %s w=%g um l=%g um ng=%d a side, %g uA tail, %.0f %% of each side's %.1f uA from the PMOS bleed"
        % (NMOS, width, args.pair_l, preamp.fingers, args.tail_ua, 100 * args.bleed_share, current * 1e6))

    bleed = kit.mos[PMOS, "tt"].at(args.bleed_l, args.bleed_vds, "gm_id", args.bleed_gm_id)
    preamp.bleed_width = round_up(preamp.bleed_current * 1e6 / bleed["id_w"], 0.5)
    preamp.bleed_fingers = fingers_for(preamp.bleed_width)
    say("  bleed %s l=%g um for gm/ID %g at tt, |VDS| %.2f V: %.2f uA/um, so w = %.1f um ng=%d for %.1f uA"
        % (PMOS, args.bleed_l, args.bleed_gm_id, args.bleed_vds, bleed["id_w"], preamp.bleed_width,
           preamp.bleed_fingers, preamp.bleed_current * 1e6))

    # The drop moves both output resistances, so RL is scanned rather than solved for. It stops before Rout
    # at ss passes the limit or the pair leaves saturation at any corner, since Rout falls again in triode.
    limit = args.max_rout_kohm * 1e3
    length = None
    reason = "the longest rppd allowed"
    for step in range(1, int(args.max_res_l / 0.1) + 1):
        trial = step * 0.1
        points = {corner: preamp_point(kit, corner, preamp, kit.rppd.resistance(corner, args.res_w, trial), args)
                  for corner in ORDER}
        if points["ss"].output > limit:
            reason = "Rout at ss"
            break
        squeezed = [corner for corner in ORDER if points[corner].vds_estimate < args.min_vds]
        if squeezed:
            reason = "VDS of the pair at %s" % squeezed[0]
            break
        length = trial
    if length is None:
        raise SizingError("the shortest rppd already breaks the Rout or VDS limit")
    load = kit.rppd.resistance("ss", args.res_w, length)
    say("  RL %.2f kohm at ss, the longest load before %s breaks its limit (Rout %.1f kohm at ss, VDS %.2f V)"
        % (load / 1e3, reason, args.max_rout_kohm, args.min_vds))
    say("  rppd w=%g um, l = %.1f um (%.1f squares)" % (args.res_w, length, length / (args.res_w + RPPD_DW_UM)))
    preamp.loads = [(args.res_w, length, 0, 1)]

    for corner in ORDER:
        preamp.points[corner] = preamp_point(kit, corner, preamp, kit.rppd.resistance(corner, args.res_w, length), args)
    say()
    say("  corner  ID/W uA/um  VGS V  VDS V  gm/ID  gm/gds  gm mS  RL kohm  drop V  bleed gm/gds  Rout kohm  gain  fT GHz")
    for p in preamp.points.values():
        note = "" if abs(p.vds_estimate - p.vds) < 1e-6 else "  (VDS %.2f V is off the table)" % p.vds_estimate
        say("  %-6s  %10.3f  %5.3f  %5.2f  %5.2f  %6.2f  %5.3f  %7.2f  %6.3f  %12.1f  %9.2f  %4.2f  %6.2f%s"
            % (p.corner, p.op["id_w"], p.op["vgs"], p.vds, p.op["gm_id"], p.op["gm_gds"], p.gm * 1e3, p.load / 1e3,
               p.drop, p.bleed["gm_gds"], p.output / 1e3, p.gain, p.op["ft_ghz"], note))
    worst = min(preamp.points.values(), key=lambda p: p.gain)
    say("  lowest gain %.2f at %s against the floor of %.1f: %s"
        % (worst.gain, worst.corner, args.min_gain, "ok" if worst.gain >= args.min_gain else "LOW"))
    low_tail = min(preamp.points.values(), key=lambda p: p.tail_vds)
    say("  tail headroom %.2f V at %s (input common mode minus VGS, before body effect)"
        % (low_tail.tail_vds, low_tail.corner))
    return preamp


def preamp_offset(preamp, args):
    heading("Preamplifier offset stored by OOS")
    area = preamp.width * preamp.length
    vt = pelgrom_mv(NMOS, preamp.width, preamp.length)
    bleed_vt = pelgrom_mv(PMOS, preamp.bleed_width, args.bleed_l)
    res_area = preamp.loads[0][0] * sum(load[1] * (load[2] + 1) for load in preamp.loads)
    res = math.sqrt(2) * RPPD_MISMATCH_PCT_UM / 100 / math.sqrt(res_area)
    beta = math.sqrt(2) * BETA_MISMATCH_PCT_UM[NMOS] / 100 / math.sqrt(area)
    say("  pair W*L = %.2f um2: sigma(dVT) = sqrt(2) * %.1f mV*um / sqrt(%.2f) = %.2f mV"
        % (area, VT_MISMATCH_MV_UM[NMOS], area, vt))
    say("  bleed W*L = %.1f um2: sigma(dVT) %.2f mV, input referred by gm(bleed) / gm(pair)"
        % (preamp.bleed_width * args.bleed_l, bleed_vt))
    say("  loads W*L = %.1f um2: sigma(dR/R) = %.2f %% on %.0f %% of the current, pair current factor sigma %.2f %%"
        % (res_area, 100 * res, 100 * (1 - args.bleed_share), 100 * beta))

    say("  corner  gain  input sigma mV  output sigma mV  %g-sigma output mV" % args.sigmas)
    worst = 0.0
    gains = {}
    for corner in ORDER:
        p = preamp.points[corner]
        gain = preamp.simulated[corner]["gain"] if corner in preamp.simulated else p.gain
        gains[corner] = gain
        bleed = bleed_vt * p.bleed["gm_id"] * preamp.bleed_current / p.gm
        load = 1e3 * res * (1 - args.bleed_share) / p.op["gm_id"]
        input_sigma = rss(vt, 1e3 * beta / p.op["gm_id"], load, bleed)
        output = input_sigma * gain
        worst = max(worst, args.sigmas * output)
        say("  %-6s  %4.2f  %14.2f  %15.1f  %18.0f" % (corner, gain, input_sigma, output, args.sigmas * output))
    limit = args.max_stored_v * 1e3
    say("  worst %g-sigma stored offset %.0f mV against +-%.0f mV: %s"
        % (args.sigmas, worst, limit, "ok" if worst <= limit else "TOO LARGE"))


# NGSPICE CHECK

def preamp_copy(preamp, args, copy, ina, inb, outa, outb):
    lines = ["it%s t%s 0 %g" % (copy, copy, 2 * preamp.current)]
    for side, gate, out in (("a", ina, outa), ("b", inb, outb)):
        lines.append("xm%s%s %s %s t%s 0 %s w=%gu l=%gu ng=%d"
                     % (side, copy, out, gate, copy, NMOS, preamp.width, preamp.length, preamp.fingers))
        lines.append("xmb%s%s %s pb vdd vdd %s w=%gu l=%gu ng=%d"
                     % (side, copy, out, PMOS, preamp.bleed_width, args.bleed_l, preamp.bleed_fingers))
        node = "vdd"
        for index, load in enumerate(preamp.loads):
            end = out if index == len(preamp.loads) - 1 else "r%s%s%d" % (side, copy, index)
            lines.append("xr%s%s%d %s %s 0 rppd w=%gu l=%gu b=%d m=%g" % ((side, copy, index, node, end) + load))
            node = end
    return lines


def simulate_preamp(preamp, cs_geometry, parasitic_ff, args):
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
            ".temp %g" % spec["temp"],
            "vdd vdd 0 %g" % spec["vdd"],
            "vcm cm 0 %g" % args.input_cm,
            "xmbd pb pb vdd vdd %s w=%gu l=%gu ng=%d" % (PMOS, preamp.bleed_width, args.bleed_l, preamp.bleed_fingers),
            "ibd pb 0 %g" % preamp.bleed_current,
        ]
        # copy h has its gates on sources and its outputs held (cgg), copy d is driven through Cs.
        # One-sided drive needs no copy of its own, because the matched Cs makes it the same
        # differential attenuation plus a common-mode part.
        lines += preamp_copy(preamp, args, "h", "inah", "inbh", "outah", "outbh")
        lines += ["vah inah 0 dc %g ac 0.5" % args.input_cm,
                  "vbh inbh 0 dc %g ac -0.5" % args.input_cm,
                  "cha outah 0 1", "chb outbh 0 1"]
        lines += preamp_copy(preamp, args, "d", "inad", "inbd", "outad", "outbd")
        lines += ["lda inad cm %g" % CHECK_INDUCTANCE,
                  "ldb inbd cm %g" % CHECK_INDUCTANCE,
                  "cpad inad 0 %gf" % parasitic_ff,
                  "cpbd inbd 0 %gf" % parasitic_ff,
                  "xcsad botad inad cap_cmim w=%gu l=%gu" % cs_geometry,
                  "xcsbd botbd inbd cap_cmim w=%gu l=%gu" % cs_geometry,
                  "vbad botad 0 dc 0 ac 0.5",
                  "vbbd botbd 0 dc 0 ac -0.5"]
        lines += [
            ".control",
            "op",
            "let m_drop = v(vdd) - v(outad)",
            "let m_vds = v(outad) - v(td)",
            "let m_ids = @n.xmad.n%s[ids]" % NMOS,
            "let m_bleed = @n.xmbad.n%s[ids]" % PMOS,
            "print m_drop m_vds m_ids m_bleed",
            "ac lin 1 %g %g" % (CHECK_FREQUENCY, CHECK_FREQUENCY),
            "let m_cgate = -imag(i(vah)) / (pi * %g)" % CHECK_FREQUENCY,
            "let m_alphad = mag(v(inad) - v(inbd))",
            "let m_gain = mag(v(outad) - v(outbd)) / m_alphad",
            "print m_cgate m_alphad m_gain",
            "quit",
            ".endc",
            ".end",
        ]
        name = "preamp_%s" % corner
        try:
            sweep.run_ngspice(name, "\n".join(lines) + "\n", [], kit, WORK)
        except sweep.SweepError as error:
            raise SizingError(str(error)) from error
        log = (WORK / name / "ngspice.log").read_text()
        values = {}
        for quantity in ("drop", "vds", "ids", "bleed", "cgate", "alphad", "gain"):
            match = re.search(r"^m_%s\s*=\s*([-+0-9.eE]+)" % quantity, log, re.M)
            if not match:
                raise SizingError("preamp check at %s: ngspice printed no m_%s, see %s"
                                  % (corner, quantity, WORK / name / "ngspice.log"))
            values[quantity] = float(match.group(1))
        values["cgate"] *= 1e15
        if abs(values["ids"]) < 0.1 * preamp.current:
            raise SizingError("preamp check at %s: the pair carries %.2f uA a side, so its bias did not come up"
                              % (corner, abs(values["ids"]) * 1e6))
        results[corner] = values
    return results


def print_simulation(preamp, results, cs_ff, parasitic_ff, args):
    heading("ngspice check of the preamplifier")
    say("  ideal tail, bleed mirrored from an ideal %.1f uA, Cs %.1f fF typical and %.2f fF of switches on each gate,"
        % (preamp.bleed_current * 1e6, cs_ff, parasitic_ff))
    say("  inputs at %.2f V, %g MHz" % (args.input_cm, CHECK_FREQUENCY / 1e6))
    say("  corner  ID uA  bleed uA  drop V  VDS V  gain sim  gain table  cgg fF sim  cgg fF table  alpha_s")
    for corner in ORDER:
        r = results[corner]
        p = preamp.points[corner]
        say("  %-6s  %5.1f  %8.1f  %6.3f  %5.2f  %8.2f  %10.2f  %10.1f  %12.1f  %7.3f"
            % (corner, abs(r["ids"]) * 1e6, abs(r["bleed"]) * 1e6, r["drop"], r["vds"], r["gain"], p.gain,
               r["cgate"], p.cgg_ff, r["alphad"]))


# SAMPLER AND COUPLING

def print_caps(args, switch):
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
    say("  one off transmission gate on each node (n %g um, p %g um, l %g um): %.2f fF at ff"
        % (args.switch_wn, args.switch_wp, args.switch_l, switch))


# LATCH

def latch_input(kit, args):
    heading("Latch input pair")
    area = (math.sqrt(2) * VT_MISMATCH_MV_UM[NMOS] / args.latch_in_sigma_mv) ** 2
    width = max(round_up(area / args.latch_l, 0.05), 0.15)
    sigma = pelgrom_mv(NMOS, width, args.latch_l)
    say("  sigma_in = sqrt(2) * %.1f mV*um / sqrt(W*L) <= %.1f mV needs W*L >= %.3f um2, so w = %.2f um at l = %.2f um"
        % (VT_MISMATCH_MV_UM[NMOS], args.latch_in_sigma_mv, area, width, args.latch_l))
    say("  during integration the gates sit at %.2f V and the sources near %.2f V, and the nodes fall %.2f V"
        % (args.latch_cm, args.latch_source_v, args.latch_fall_v))
    say("  before the second stage releases its outputs, so A1 = gm/ID * %.2f V" % args.latch_fall_v)
    say("  corner  gm/ID  A1    cgg fF  fT GHz")
    gain = {}
    cgg = {}
    for corner in ORDER:
        table = kit.mos[NMOS, corner]
        op = table.at(args.latch_l, table.vds_values[-1], "vgs", args.latch_cm - args.latch_source_v)
        gain[corner] = op["gm_id"] * args.latch_fall_v
        cgg[corner] = op["cgg_w"] * width
        say("  %-6s  %5.2f  %4.2f  %6.2f  %6.1f" % (corner, op["gm_id"], gain[corner], cgg[corner], op["ft_ghz"]))
    low = min(gain, key=gain.get)
    say("  lowest A1 %.2f at %s against %.1f: %s"
        % (gain[low], low, args.min_a1, "ok" if gain[low] >= args.min_a1 else "LOW"))
    if gain[low] < args.min_a1:
        say("  A1 of %.1f at %s needs the nodes to fall %.2f V before release"
            % (args.min_a1, low, args.min_a1 * args.latch_fall_v / gain[low]))
    return SimpleNamespace(width=width, length=args.latch_l, sigma=sigma, a1=gain, cgg=cgg)


def regeneration_budget(kit, latch, chain, size, args):
    """Offset at the latch input and regeneration time at each corner for one second-stage size."""
    rows = {}
    for corner in ORDER:
        row = kit.latch.at(corner, size)
        a1 = latch.a1[corner]
        imbalance = args.overdrive_mv * 1e-3 * chain.gain[corner] * a1
        swing = CORNERS[corner]["vdd"] / 2
        rows[corner] = SimpleNamespace(
            tau=row["tau_ps"], tau_swing=row["tau_swing_ps"], sigma2=row["sigma2_mv"],
            sigma=rss(latch.sigma, row["sigma2_mv"] / a1), imbalance=imbalance,
            time=row["tau_swing_ps"] * 1e-3 * math.log(swing / imbalance) if imbalance < swing else 0.0)
    return rows


def size_regeneration(kit, latch, chain, args):
    heading("Latch regeneration stage")
    say("  sigma_L^2 = sigma_in^2 + (sigma_2 / A1)^2, sigma_2 from the two NMOS pairs (driven and cross-coupled,")
    say("  of one size) and the cross-coupled PMOS pair, regeneration time tau_swing * ln(VDD/2 / (%g mV * G * A1))"
        % args.overdrive_mv)
    say("  targets: sigma_L <= %.1f mV at every corner, l >= %.2f um, regeneration <= %.2f ns at ss (limit %.2f ns)"
        % (args.latch_sigma_mv, args.regen_min_l, args.regen_target_ns, args.regen_limit_ns))

    passing = []
    for size in kit.latch.sizes():
        wn, wp, length = size
        if length < args.regen_min_l - 1e-9:
            continue
        rows = regeneration_budget(kit, latch, chain, size, args)
        if max(r.sigma for r in rows.values()) <= args.latch_sigma_mv and rows["ss"].time <= args.regen_target_ns:
            area = (4 * wn + 2 * wp) * length
            passing.append((area, rows["ss"].tau, size, rows))
    if not passing:
        raise SizingError("no second-stage size in latch_tau.csv meets the latch offset and regeneration targets")
    passing.sort(key=lambda item: item[:2])

    say()
    say("  %d sizes meet the targets, the smallest gate areas first:" % len(passing))
    say("  wn um  wp um  l um  area um2  sigma_2 mV  tau ps ss  regeneration ns ss  worst sigma_L mV")
    for area, _, (wn, wp, length), rows in passing[:args.show]:
        say("  %5.1f  %5.1f  %4.2f  %8.2f  %10.2f  %9.1f  %18.3f  %16.2f"
            % (wn, wp, length, area, rows["ss"].sigma2, rows["ss"].tau, rows["ss"].time,
               max(r.sigma for r in rows.values())))

    _, _, size, rows = passing[0]
    wn, wp, length = size
    say()
    say("  chosen: NMOS (driven and cross-coupled) w=%g um, PMOS w=%g um, l=%g um, tail PMOS w=%g um l=%g um"
        % (wn, wp, length, sweep.LATCH_TAIL_RATIO * wp, sweep.LATCH_TAIL_L_UM))
    say("  corner  tau ps  tau_swing ps  A1    G     sigma_in mV  sigma_2 mV  sigma_L mV  imbalance mV  regeneration ns")
    for corner in ORDER:
        r = rows[corner]
        say("  %-6s  %6.1f  %12.1f  %4.2f  %4.2f  %11.2f  %10.2f  %10.2f  %12.1f  %15.3f"
            % (corner, r.tau, r.tau_swing, latch.a1[corner], chain.gain[corner], latch.sigma, r.sigma2, r.sigma,
               r.imbalance * 1e3, r.time))
    slow = rows["ss"].time
    verdict = "ok" if slow <= args.regen_target_ns else "within the limit" if slow <= args.regen_limit_ns else "TOO SLOW"
    say("  regeneration at ss %.3f ns against %.2f ns: %s (integration and the SR latch come on top)"
        % (slow, args.regen_target_ns, verdict))
    return SimpleNamespace(wn=wn, wp=wp, length=length, rows=rows, sigma=max(r.sigma for r in rows.values()))


# ATTENUATION AND BUDGET

def attenuation(preamp, latch, args, switch):
    heading("Signal path gain G = alpha_s * A * alpha_c")
    say("  alpha_s from the table with the Miller term, or from ngspice when it ran; alpha_c = Cc / (Cc + gate + switch)")
    say("  corner  alpha_s table  alpha_s sim  A table  A sim  alpha_c  G")
    chain = SimpleNamespace(gain={}, alpha_c={}, variants=[], cs=args.cs_ff * CORNERS["ff"]["cap_scale"])
    for corner in ORDER:
        scale = CORNERS[corner]["cap_scale"]
        cs = args.cs_ff * scale
        cc = args.cc_ff * scale
        p = preamp.points[corner]
        table_alpha = cs / (cs + p.cgg_ff + p.cgd_ff * p.gain + switch)
        simulated = preamp.simulated.get(corner)
        alpha_s = simulated["alphad"] if simulated else table_alpha
        gain = simulated["gain"] if simulated else p.gain
        chain.alpha_c[corner] = cc / (cc + latch.cgg[corner] + switch)
        chain.gain[corner] = alpha_s * gain * chain.alpha_c[corner]
        say("  %-6s  %13.3f  %11s  %7.2f  %5s  %7.3f  %4.2f"
            % (corner, table_alpha, "%.3f" % simulated["alphad"] if simulated else "-", p.gain,
               "%.2f" % simulated["gain"] if simulated else "-", chain.alpha_c[corner], chain.gain[corner]))
        if corner == "ff":
            plain = cs / (cs + p.cgg_ff + switch)
            chain.variants = [("table cgg", plain, p.gain), ("table Miller", table_alpha, p.gain)]
            if simulated:
                chain.variants.append(("ngspice", simulated["alphad"], simulated["gain"]))
            chain.latch_node = cc + latch.cgg[corner] + switch
    say("  G at ff %.2f against %.1f: %s"
        % (chain.gain["ff"], args.min_chain_gain, "ok" if chain.gain["ff"] >= args.min_chain_gain else "LOW"))
    return chain


def budget(chain, latch_sigma_mv, args):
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
        product = gain * alpha_s * chain.alpha_c["ff"]
        terms = [latch_sigma_mv / product] + [value for _, value in fixed] + [latch_noise / product]
        total = rss(*terms)
        others = rss(*terms[1:])
        allowed = math.sqrt(max(args.target_mv ** 2 - others ** 2, 0.0)) * product
        columns.append((product, terms, total, allowed))

    def row(name, values, digits=2):
        say("  %-40s" % name + "".join("%14.*f" % (digits, v) for v in values))

    say("  %-40s" % "" + "".join("%14s" % label for label in labels))
    row("gain * alpha_s * alpha_c", [c[0] for c in columns], 3)
    row("latch %.2f mV / (gain * alpha_s * alpha_c)" % latch_sigma_mv, [c[1][0] for c in columns])
    for index, (name, _) in enumerate(fixed, start=1):
        row(name, [c[1][index] for c in columns])
    row("kT/C on the latch node, input referred", [c[1][-1] for c in columns])
    row("total", [c[2] for c in columns])
    say("  %-40s" % ("against %.1f mV" % args.target_mv) + "".join("%14s" % ("ok" if c[2] <= args.target_mv else "OVER")
                                                                   for c in columns))
    row("latch sigma allowed for %.1f mV" % args.target_mv, [c[3] for c in columns], 1)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="First-cut device sizing of the Caurex slice from design/tables")
    parser.add_argument("--no-sim", action="store_true", help="tables only, no ngspice check of the preamp")
    parser.add_argument("--tail-ua", type=float, default=150.0, help="preamp tail current at full speed")
    parser.add_argument("--bleed-share", type=float, default=0.8, help="share of the load current from the PMOS bleed")
    parser.add_argument("--pair-w", type=float, default=7.0, help="preamp pair width a side in um")
    parser.add_argument("--pair-l", type=float, default=0.35, help="preamp pair length in um")
    parser.add_argument("--bleed-l", type=float, default=1.0, help="bleed PMOS length in um")
    parser.add_argument("--bleed-gm-id", type=float, default=6.0, help="bleed PMOS gm/ID at tt, which sets its width")
    parser.add_argument("--bleed-vds", type=float, default=0.4, help="bleed PMOS |VDS| for its width in V")
    parser.add_argument("--max-rout-kohm", type=float, default=14.0, help="preamp output resistance at ss")
    parser.add_argument("--input-cm", type=float, default=0.7, help="preamp input common mode (vcm) in V")
    parser.add_argument("--res-w", type=float, default=1.0, help="rppd load width in um")
    parser.add_argument("--max-res-l", type=float, default=400.0, help="longest rppd load in um")
    parser.add_argument("--min-vds", type=float, default=0.2, help="least pair VDS at any corner in V")
    parser.add_argument("--min-gain", type=float, default=6.0, help="preamp gain floor")
    parser.add_argument("--min-chain-gain", type=float, default=4.5, help="floor of alpha_s * A * alpha_c at ff")
    parser.add_argument("--max-stored-v", type=float, default=0.15, help="stored offset limit at the preamp output")
    parser.add_argument("--sigmas", type=float, default=4.0)
    parser.add_argument("--latch-in-sigma-mv", type=float, default=5.0, help="latch input pair offset sigma")
    parser.add_argument("--latch-l", type=float, default=0.3, help="latch input pair length in um")
    parser.add_argument("--latch-cm", type=float, default=0.7, help="latch input common mode (vcm) in V")
    parser.add_argument("--latch-source-v", type=float, default=0.1, help="latch input pair source during integration")
    parser.add_argument("--latch-fall-v", type=float, default=0.4, help="fall of the input-stage nodes at release")
    parser.add_argument("--min-a1", type=float, default=4.0, help="floor of the input-stage integration gain")
    parser.add_argument("--latch-sigma-mv", type=float, default=8.0, help="latch offset sigma at its input")
    parser.add_argument("--regen-min-l", type=float, default=0.2, help="shortest second-stage length in um")
    parser.add_argument("--overdrive-mv", type=float, default=1.0, help="preamp input overdrive of the decision")
    parser.add_argument("--regen-target-ns", type=float, default=1.0, help="regeneration time target at ss")
    parser.add_argument("--regen-limit-ns", type=float, default=1.5, help="decision time limit")
    parser.add_argument("--show", type=int, default=8, help="passing second-stage sizes to list")
    parser.add_argument("--cs-ff", type=float, default=150.0)
    parser.add_argument("--cc-ff", type=float, default=50.0)
    parser.add_argument("--switch-wn", type=float, default=1.0, help="switch NMOS width in um")
    parser.add_argument("--switch-wp", type=float, default=2.0, help="switch PMOS width in um")
    parser.add_argument("--switch-l", type=float, default=0.13)
    parser.add_argument("--injection-mv", type=float, default=0.5)
    parser.add_argument("--ladder-mv", type=float, default=0.3)
    parser.add_argument("--oos-mv", type=float, default=0.2)
    parser.add_argument("--target-mv", type=float, default=2.5)
    args = parser.parse_args()

    try:
        kit = Kit()
        preamp = size_preamp(kit, args)
        switch = sum(off_switch_ff(kit, "ff", device, width, args.switch_l)
                     for device, width in ((NMOS, args.switch_wn), (PMOS, args.switch_wp)) if width > 0)
        if not args.no_sim:
            side = math.sqrt(args.cs_ff / CMIM_AREA_FF_UM2)
            preamp.simulated = simulate_preamp(preamp, (side, side), switch, args)
            print_simulation(preamp, preamp.simulated, cmim_ff(side, side), switch, args)
        preamp_offset(preamp, args)
        print_caps(args, switch)
        latch = latch_input(kit, args)
        chain = attenuation(preamp, latch, args, switch)
        regeneration = size_regeneration(kit, latch, chain, args)
        budget(chain, regeneration.sigma, args)
    except SizingError as error:
        print("size.py: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

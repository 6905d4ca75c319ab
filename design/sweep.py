#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "design" / "tables"
WORK = ROOT / "build" / "design" / "sweep"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.20, "temp": 27},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -20},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 85},
}

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.35, 0.5, 1.0)
WIDTH_UM = 10.0
VDS_V = (0.1, 0.2, 0.3, 0.6)
VGS_STOP_V = 1.325
VGS_STEP_V = 0.025
JUNCTION_STEP_V = 0.1

# drain diffusion of the junction probe, same as the kit default for ng=1
JUNCTION_AD_UM2 = WIDTH_UM * 0.34
JUNCTION_PD_UM = 2 * (WIDTH_UM + 0.34)

RPPD_WIDTHS_UM = (0.5, 1.0, 2.0, 4.0)
RPPD_LENGTHS_UM = (2.0, 5.0, 10.0, 20.0, 40.0, 80.0)
RPPD_CURRENT_A = 40e-6

MOS_QUANTITIES = ("ids", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol", "fug")
JUNCTION_QUANTITIES = ("cjdbot", "cjdsti", "cjdgat")

# Pelgrom VT coefficients of the kit mismatch library, per device
VT_MISMATCH_MV_UM = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}

LATCH_LENGTHS_UM = (0.13, 0.2, 0.25, 0.3, 0.35)
LATCH_WN_UM = (1.0, 2.0, 4.0, 8.0)
LATCH_WP_UM = (1.0, 2.0, 4.0, 8.0)
LATCH_TAIL_RATIO = 2.0     # regeneration tail PMOS width over one cross-coupled PMOS
LATCH_TAIL_L_UM = 0.13
LATCH_LOAD_WN_UM = 0.5     # NOR input of the SR latch on each output
LATCH_LOAD_WP_UM = 1.0
LATCH_KICK_A = 1e-6
LATCH_KICK_S = 3e-12
LATCH_FIT_V = (2e-3, 30e-3)
LATCH_AC_HZ = 1e8
LATCH_STOP_S = 2e-9
LATCH_STEP_S = 0.5e-12
LATCH_AGREEMENT = 0.1      # largest relative difference between the fitted and the operating-point tau


class SweepError(RuntimeError):
    pass


# KIT AND NGSPICE

def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    tech = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {
        "models": tech / "models",
        "osdi": [tech / "osdi" / name for name in
                 ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")],
    }
    missing = [str(p) for p in [paths["models"] / "cornerMOSlv.lib", *paths["osdi"]] if not p.exists()]
    if missing:
        raise SweepError("IHP SG13G2 kit files not found (PDK_ROOT=%s): %s" % (pdk_root, ", ".join(missing)))
    return paths


def write_spiceinit(folder, kit):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += ["osdi %s" % path for path in kit["osdi"]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(name, deck, outputs, kit, work=WORK):
    """Run one deck in its own folder and return the output paths."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    write_spiceinit(folder, kit)
    (folder / "deck.sp").write_text(deck)

    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError as error:
        raise SweepError("ngspice not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SweepError("%s: ngspice did not finish in 600 s" % name) from error
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    elapsed = time.monotonic() - start

    # ngspice -b exits 0 after many deck errors, so the log is scanned too
    errors = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "no such vector" in line.lower()]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or "exit code %d" % result.returncode
        raise SweepError("%s: ngspice failed (%s), see %s" % (name, detail, folder / "ngspice.log"))
    paths = [folder / output for output in outputs]
    missing = [p.name for p in paths if not p.exists()]
    if missing:
        raise SweepError("%s: ngspice wrote no %s, see %s" % (name, ", ".join(missing), folder / "ngspice.log"))
    return paths, elapsed


def read_wrdata(path, columns):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SweepError("%s: expected %d finite columns, got shape %s" % (path, columns, data.shape))
    return data


# MOS SWEEP

def instance(index, device):
    return "@n.xm%d.n%s" % (index, device)


def mos_deck(device, corner, kit):
    spec = CORNERS[corner]
    sign = 1 if device.endswith("nmos") else -1
    models = kit["models"]
    lines = [
        "%s sweep at %s" % (device, corner),
        ".lib %s %s" % (models / "cornerMOSlv.lib", spec["mos"]),
        ".temp %g" % spec["temp"],
        ".option reltol=1e-4",
        "vd d 0 %g" % (sign * VDS_V[0]),
        "vg g 0 0",
        "vj j 0 0",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append("xm%d d g 0 0 %s w=%gu l=%gu ng=1" % (index, device, WIDTH_UM, length))
    # junction probe: gate and source grounded, drain swept into reverse bias
    junction = len(LENGTHS_UM)
    lines.append("xm%d j 0 0 0 %s w=%gu l=%gu ng=1 ad=%gp as=%gp pd=%gu ps=%gu"
                 % (junction, device, WIDTH_UM, LENGTHS_UM[0],
                    JUNCTION_AD_UM2, JUNCTION_AD_UM2, JUNCTION_PD_UM, JUNCTION_PD_UM))

    vectors = ["%s[%s]" % (instance(i, device), q) for i in range(len(LENGTHS_UM)) for q in MOS_QUANTITIES]
    junction_vectors = ["%s[%s]" % (instance(junction, device), q) for q in JUNCTION_QUANTITIES]
    outputs = []
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors + junction_vectors)]
    for vds in VDS_V:
        output = "mos_vds%g.txt" % vds
        outputs.append(output)
        lines += [
            "alter vd dc = %g" % (sign * vds),
            "dc vg 0 %g %g" % (sign * VGS_STOP_V, sign * VGS_STEP_V),
            "wrdata %s %s" % (output, " ".join(vectors)),
        ]
    outputs.append("junction.txt")
    lines += [
        "dc vj 0 %g %g" % (sign * spec["vdd"], sign * JUNCTION_STEP_V),
        "wrdata junction.txt %s" % " ".join(junction_vectors),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", outputs


def mos_rows(data):
    """Turn one wrdata block (one VDS) into table rows, one per length and VGS."""
    count = len(MOS_QUANTITIES)
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        block = data[:, 1 + index * count: 1 + (index + 1) * count]
        values = dict(zip(MOS_QUANTITIES, np.abs(block.T)))
        ids = values["ids"]
        if np.any(ids <= 0) or np.any(values["gds"] <= 0):
            raise SweepError("non-positive ids or gds at l=%g um" % length)
        gate = values["cgg"] + values["cgsol"] + values["cgdol"]
        drain = values["cgd"] + values["cgdol"]
        for point in range(len(vgs)):
            rows.append((
                length,
                vgs[point],
                ids[point] / WIDTH_UM * 1e6,
                values["gm"][point] / ids[point],
                values["gm"][point] / values["gds"][point],
                gate[point] / WIDTH_UM * 1e15,
                drain[point] / WIDTH_UM * 1e15,
                values["fug"][point] * 1e-9,
            ))
    return rows


def write_mos_table(device, corner, blocks):
    spec = CORNERS[corner]
    path = TABLES / ("%s_%s.csv" % (device, corner))
    with path.open("w") as handle:
        handle.write("# generated by design/sweep.py: %s w=%gu ng=1, %s, %g C, |vds| and |vgs| in V, source and bulk tied\n"
                     % (device, WIDTH_UM, spec["mos"], spec["temp"]))
        handle.write("# id_w in uA/um, cgg_w (gate total with overlaps) and cgd_w (gate-drain with overlap) in fF/um, ft in GHz\n")
        handle.write("l_um,vds,vgs,id_w,gm_id,gm_gds,cgg_w,cgd_w,ft_ghz\n")
        for vds, data in zip(VDS_V, blocks):
            for row in mos_rows(data):
                length, vgs, *rest = row
                handle.write("%g,%g,%.3f,%s\n" % (length, vds, vgs, ",".join("%.4g" % v for v in rest)))
    return path


def junction_rows(device, corner, data):
    rows = []
    for point in range(data.shape[0]):
        bottom, sti, gate = np.abs(data[point, 1:4])
        rows.append((device, corner, abs(data[point, 0]),
                     bottom / JUNCTION_AD_UM2 * 1e15, sti / JUNCTION_PD_UM * 1e15, gate / WIDTH_UM * 1e15))
    return rows


# RPPD

def rppd_deck(corner, kit):
    spec = CORNERS[corner]
    lines = [
        "rppd at %s" % corner,
        ".lib %s %s" % (kit["models"] / "cornerRES.lib", spec["res"]),
        ".temp %g" % spec["temp"],
    ]
    nodes = []
    for width in RPPD_WIDTHS_UM:
        for length in RPPD_LENGTHS_UM:
            node = "n%d" % len(nodes)
            nodes.append((width, length, node))
            lines.append("i%s 0 %s %g" % (node, node, RPPD_CURRENT_A))
            lines.append("xr%s %s 0 0 rppd w=%gu l=%gu b=0" % (node, node, width, length))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "wrdata rppd.txt %s" % " ".join("v(%s)" % node for _, _, node in nodes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["rppd.txt"], nodes


# LATCH REGENERATION

def latch_cases():
    return [(wn, wp, length) for length in LATCH_LENGTHS_UM for wn in LATCH_WN_UM for wp in LATCH_WP_UM]


def diffusion(width_um):
    return "as=%gp ad=%gp ps=%gu pd=%gu" % (width_um * 0.34, width_um * 0.34, 2 * (width_um + 0.34), 2 * (width_um + 0.34))


def latch_deck(corner, kit):
    spec = CORNERS[corner]
    lines = [
        "latch regeneration at %s" % corner,
        ".lib %s %s" % (kit["models"] / "cornerMOSlv.lib", spec["mos"]),
        ".temp %g" % spec["temp"],
        ".option reltol=1e-4",
        "vdd vdd 0 %g" % spec["vdd"],
    ]
    kick = "pulse(0 %g 5p 1p 1p %gp)"
    for index, (wn, wp, length) in enumerate(latch_cases()):
        p, n, t = "p%d" % index, "n%d" % index, "t%d" % index
        lines += [
            "xmt%d %s 0 vdd vdd sg13_lv_pmos w=%gu l=%gu ng=2" % (index, t, LATCH_TAIL_RATIO * wp, LATCH_TAIL_L_UM),
            "xmpp%d %s %s %s vdd sg13_lv_pmos w=%gu l=%gu %s" % (index, p, n, t, wp, length, diffusion(wp)),
            "xmpn%d %s %s %s vdd sg13_lv_pmos w=%gu l=%gu %s" % (index, n, p, t, wp, length, diffusion(wp)),
            "xmnp%d %s %s 0 0 sg13_lv_nmos w=%gu l=%gu %s" % (index, p, n, wn, length, diffusion(wn)),
            "xmnn%d %s %s 0 0 sg13_lv_nmos w=%gu l=%gu %s" % (index, n, p, wn, length, diffusion(wn)),
        ]
        # released stage: the devices driven by the input-stage nodes are off and only load the outputs
        for side, out in (("p", p), ("n", n)):
            lines += [
                "xmr%s%d %s 0 0 0 sg13_lv_nmos w=%gu l=%gu %s" % (side, index, out, wn, length, diffusion(wn)),
                "xmln%s%d vdd %s 0 0 sg13_lv_nmos w=%gu l=0.13u %s"
                % (side, index, out, LATCH_LOAD_WN_UM, diffusion(LATCH_LOAD_WN_UM)),
                "xmlp%s%d 0 %s vdd vdd sg13_lv_pmos w=%gu l=0.13u %s"
                % (side, index, out, LATCH_LOAD_WP_UM, diffusion(LATCH_LOAD_WP_UM)),
            ]
        lines += [
            "ikp%d 0 %s dc 0 ac 0.5 %s" % (index, p, kick % (LATCH_KICK_A, LATCH_KICK_S * 1e12)),
            "ikn%d 0 %s dc 0 ac -0.5 %s" % (index, n, kick % (-LATCH_KICK_A, LATCH_KICK_S * 1e12)),
        ]

    count = len(latch_cases())
    quantities = []
    for index in range(count):
        quantities += ["v(p%d)" % index, "v(n%d)" % index,
                       "@n.xmnp%d.nsg13_lv_nmos[ids]" % index,
                       "@n.xmnp%d.nsg13_lv_nmos[gm]" % index,
                       "@n.xmpp%d.nsg13_lv_pmos[gm]" % index]
    admittance = ["y%d" % index for index in range(count)]
    outputs = " ".join("v(p%d) v(n%d)" % (index, index) for index in range(count))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(quantities),
        "op",
        "wrdata op.txt " + " ".join(quantities),
        "ac lin 1 %g %g" % (LATCH_AC_HZ, LATCH_AC_HZ),
    ]
    lines += ["let y%d = 1 / (v(p%d) - v(n%d))" % (index, index, index) for index in range(count)]
    lines += [
        "wrdata ac.txt " + " ".join(admittance),
        "delete all",
        "save " + outputs,
        "tran %gp %gp 0 %gp" % (LATCH_STEP_S * 1e12, LATCH_STOP_S * 1e12, 2 * LATCH_STEP_S * 1e12),
        "wrdata tran.txt " + outputs,
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["op.txt", "ac.txt", "tran.txt"]


def pelgrom_pair_mv(device, width_um, length_um):
    return math.sqrt(2) * VT_MISMATCH_MV_UM[device] / math.sqrt(width_um * length_um)


def latch_rows(corner, paths):
    cases = latch_cases()
    count = len(cases)
    vdd = CORNERS[corner]["vdd"]
    op = read_wrdata(paths[0], 1 + 5 * count)[0, 1:]
    ac = read_wrdata(paths[1], 1 + 2 * count)[0, 1:]
    tran = read_wrdata(paths[2], 1 + 2 * count)
    time_s = tran[:, 0]

    rows = []
    for index, (wn, wp, length) in enumerate(cases):
        vp, vn, ids, gm_n, gm_p = op[5 * index: 5 * index + 5]
        label = "%s wn=%g wp=%g l=%g" % (corner, wn, wp, length)
        if abs(vp - vn) > 1e-6:
            raise SweepError("%s: operating point is %.3g V off balance, not metastable" % (label, vp - vn))

        # per-side admittance of the differential half circuit, negative conductance in the real part
        real, imag = ac[2 * index: 2 * index + 2]
        g_net = -real
        cap = imag / (2 * math.pi * LATCH_AC_HZ)
        if g_net <= 0 or cap <= 0:
            raise SweepError("%s: no regeneration at the metastable point (g %.3g S, c %.3g F)" % (label, -g_net, cap))

        difference = tran[:, 1 + 2 * index] - tran[:, 2 + 2 * index]
        after = time_s > 5e-12 + LATCH_KICK_S + 2e-12
        if np.any(difference[after] <= 0):
            raise SweepError("%s: output difference changed sign after the kick" % label)
        low, high = LATCH_FIT_V
        window = after & (difference >= low) & (difference <= high)
        if difference[after][0] >= low or window.sum() < 10:
            raise SweepError("%s: kick of %.3g V leaves %d points in the fit window"
                             % (label, difference[after][0], window.sum()))
        slope, _ = np.polyfit(time_s[window], np.log(difference[window]), 1)
        swing = vdd / 2
        if difference[-1] < swing:
            raise SweepError("%s: output difference reached only %.3g V in %g ns" % (label, difference[-1], LATCH_STOP_S * 1e9))
        start = np.interp(low, difference[after], time_s[after])
        end = time_s[np.argmax(difference >= swing)]

        sigma_n = pelgrom_pair_mv("sg13_lv_nmos", wn, length)
        sigma_p = pelgrom_pair_mv("sg13_lv_pmos", wp, length)
        rows.append((corner, wn, wp, length, vp, abs(ids) * 1e6, (gm_n + gm_p) * 1e6, g_net * 1e6, cap * 1e15,
                     1e12 / slope, cap / g_net * 1e12, (end - start) / math.log(swing / low) * 1e12,
                     sigma_n, sigma_p, math.sqrt(2 * sigma_n ** 2 + sigma_p ** 2)))
    return rows


def write_latch_table(rows):
    path = TABLES / "latch_tau.csv"
    with path.open("w") as handle:
        handle.write("# generated by design/sweep.py: regeneration stage of the double-tail latch at its metastable point, "
                     "cross-coupled sg13_lv pairs of wn, wp and l, tail PMOS %g wp x %gu, the NMOS driven by the input "
                     "stage off and of the same size, one NOR input (%gu/%gu at 0.13u) on each output\n"
                     % (LATCH_TAIL_RATIO, LATCH_TAIL_L_UM, LATCH_LOAD_WN_UM, LATCH_LOAD_WP_UM))
        handle.write("# vm_v metastable output, id_ua current a side, gm_us gm of the NMOS and PMOS of one side, "
                     "gnet_us and c_ff the per-side differential conductance (sign reversed) and capacitance at %g MHz, "
                     "tau_op_ps = c/gnet\n" % (LATCH_AC_HZ / 1e6))
        handle.write("# tau_ps fitted to the output difference from %g to %g mV after a small kick, tau_swing_ps the time "
                     "from %g mV to VDD/2 divided by ln(VDD/2 / %g mV)\n"
                     % (LATCH_FIT_V[0] * 1e3, LATCH_FIT_V[1] * 1e3, LATCH_FIT_V[0] * 1e3, LATCH_FIT_V[0] * 1e3))
        handle.write("# sigma_n_mv and sigma_p_mv Pelgrom VT sigma of one pair difference (NMOS %g, PMOS %g mV um a device), "
                     "sigma2_mv the two NMOS pairs and the PMOS pair in rss\n"
                     % (VT_MISMATCH_MV_UM["sg13_lv_nmos"], VT_MISMATCH_MV_UM["sg13_lv_pmos"]))
        handle.write("corner,wn_um,wp_um,l_um,vm_v,id_ua,gm_us,gnet_us,c_ff,tau_ps,tau_op_ps,tau_swing_ps,"
                     "sigma_n_mv,sigma_p_mv,sigma2_mv\n")
        for corner, wn, wp, length, *values in rows:
            handle.write("%s,%g,%g,%g,%s\n" % (corner, wn, wp, length, ",".join("%.4g" % v for v in values)))
    return path


def check_latch_agreement(rows):
    for corner in CORNERS:
        ratios = [row[9] / row[10] for row in rows if row[0] == corner]
        print("latch %-3s tau fitted / tau from the operating point: %.3f to %.3f" % (corner, min(ratios), max(ratios)))
        worst = max(abs(r - 1) for r in ratios)
        if worst > LATCH_AGREEMENT:
            raise SweepError("latch %s: fitted and operating-point tau differ by %.0f %%" % (corner, 100 * worst))


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Sweep sg13_lv MOS and rppd with ngspice into design/tables")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice processes at a time")
    args = parser.parse_args()

    try:
        kit = kit_paths()
        WORK.mkdir(parents=True, exist_ok=True)
        TABLES.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()

        # the latch decks take nearly all of the time, so they start first
        jobs = []
        for corner in CORNERS:
            deck, outputs = latch_deck(corner, kit)
            jobs.append(("latch", "latch", corner, deck, outputs, None))
        for device in DEVICES:
            for corner in CORNERS:
                deck, outputs = mos_deck(device, corner, kit)
                jobs.append(("mos", device, corner, deck, outputs, None))
        for corner in CORNERS:
            deck, outputs, nodes = rppd_deck(corner, kit)
            jobs.append(("rppd", "rppd", corner, deck, outputs, nodes))

        def launch(job):
            _, device, corner, deck, outputs, _ = job
            return run_ngspice("%s_%s" % (device, corner), deck, outputs, kit)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(launch, jobs))

        junction = []
        rppd = []
        latch = []
        for (kind, device, corner, _, _, nodes), (paths, elapsed) in zip(jobs, results):
            print("%-14s %-3s ngspice %.1f s" % (device, corner, elapsed))
            if kind == "mos":
                columns = 1 + len(LENGTHS_UM) * len(MOS_QUANTITIES)
                blocks = [read_wrdata(path, columns) for path in paths[:len(VDS_V)]]
                write_mos_table(device, corner, blocks)
                junction += junction_rows(device, corner, read_wrdata(paths[-1], 1 + len(JUNCTION_QUANTITIES)))
            elif kind == "latch":
                latch += latch_rows(corner, paths)
            else:
                # the operating point is written with its first vector repeated as the scale
                data = read_wrdata(paths[0], 1 + len(nodes))
                for (width, length, _), voltage in zip(nodes, data[0, 1:]):
                    rppd.append((corner, CORNERS[corner]["temp"], width, length, voltage / RPPD_CURRENT_A))

        with (TABLES / "junction.csv").open("w") as handle:
            handle.write("# generated by design/sweep.py: drain junction of sg13_lv devices, ad=%gp pd=%gu w=%gu, "
                         "vr is the reverse bias in V\n" % (JUNCTION_AD_UM2, JUNCTION_PD_UM, WIDTH_UM))
            handle.write("# area in fF/um2, sti (perimeter) and gate edge in fF/um\n")
            handle.write("device,corner,vr,area,sti,gate_edge\n")
            for device, corner, vr, area, sti, gate in junction:
                handle.write("%s,%s,%.2f,%.4g,%.4g,%.4g\n" % (device, corner, vr, area, sti, gate))

        with (TABLES / "rppd.csv").open("w") as handle:
            handle.write("# generated by design/sweep.py: rppd b=0 at %g uA, resistance in ohm\n" % (RPPD_CURRENT_A * 1e6))
            handle.write("corner,temp,w_um,l_um,r_ohm\n")
            for corner, temp, width, length, resistance in rppd:
                handle.write("%s,%g,%g,%g,%.6g\n" % (corner, temp, width, length, resistance))

        check_latch_agreement(latch)
        write_latch_table(latch)

        print("tables written to %s in %.1f s" % (TABLES.relative_to(ROOT), time.monotonic() - start))
    except SweepError as error:
        print("sweep.py: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

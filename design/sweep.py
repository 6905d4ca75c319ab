#!/usr/bin/env python3
import argparse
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

        jobs = []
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
        for (kind, device, corner, _, _, nodes), (paths, elapsed) in zip(jobs, results):
            print("%-14s %-3s ngspice %.1f s" % (device, corner, elapsed))
            if kind == "mos":
                columns = 1 + len(LENGTHS_UM) * len(MOS_QUANTITIES)
                blocks = [read_wrdata(path, columns) for path in paths[:len(VDS_V)]]
                write_mos_table(device, corner, blocks)
                junction += junction_rows(device, corner, read_wrdata(paths[-1], 1 + len(JUNCTION_QUANTITIES)))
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

        print("tables written to %s in %.1f s" % (TABLES.relative_to(ROOT), time.monotonic() - start))
    except SweepError as error:
        print("sweep.py: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

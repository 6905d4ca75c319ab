import filecmp
import struct
import subprocess
import sys

import numpy as np
import pytest
from conftest import figures_among

from caurex.devvolt import (
    Device,
    NetlistError,
    RawError,
    device_stress,
    read_devices,
    read_raw,
)

POST = "devvolt_post.py"
CASE_FILES = {"devvolt/run.sp": "run.sp", "devvolt/cells.spice": "cells.spice", "devvolt/record.txt": "devvolt.raw"}


def by_name(stresses):
    return {stress.device.name: (stress.pair, round(stress.volts, 9), stress.time) for stress in stresses}


def write_binary(path, names, rows, cut=0):
    header = (
        "Title: binary\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
        + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
        + "Binary:\n"
    )
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(header.encode() + data[: len(data) - cut])


# RECORD GENERATOR

def test_records_match_generator(cases, tmp_path):
    folder = cases / "devvolt"
    subprocess.run([sys.executable, str(folder / "make_records.py"), str(tmp_path)], check=True, timeout=60)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == ["record.txt", "record_garbled.txt", "record_nomid.txt"]
    match, mismatch, errors = filecmp.cmpfiles(tmp_path, folder, made, shallow=False)
    assert mismatch == [] and errors == []


# NETLIST

def test_two_level_netlist(cases):
    devices = {device.name: device for device in read_devices(cases / "devvolt" / "run.sp")}
    # the second definition of inner, with drain and source swapped, is ignored
    assert devices == {
        "xtop.xleaf.xmn": Device("xtop.xleaf.xmn", "sg13_lv_nmos", "xtop.mid", "in", "out"),
        "xtop.xleaf.xmp": Device("xtop.xleaf.xmp", "sg13_lv_pmos", "xtop.mid", "in", "vdd"),
        "xmtop": Device("xmtop", "sg13_lv_nmos", "out", "in", "0"),
    }


def test_flat_extracted_cell(cases, tmp_path):
    (tmp_path / "run.sp").write_text((cases / "devvolt" / "run.sp").read_text())
    (tmp_path / "cells.spice").write_text((cases / "devvolt" / "cells_flat.spice").read_text())
    devices = {device.name: device for device in read_devices(tmp_path / "run.sp")}
    assert devices == {
        "xtop.x0": Device("xtop.x0", "sg13_lv_nmos", "xtop.a_n12_34#", "in", "out"),
        "xtop.x1": Device("xtop.x1", "sg13_lv_pmos", "xtop.a_n12_34#", "in", "vdd"),
        "xmtop": Device("xmtop", "sg13_lv_nmos", "out", "in", "0"),
    }


@pytest.mark.parametrize("cells", ["cells_unknown.spice", "cells_ports.spice"])
def test_netlist_that_cannot_be_flattened(cases, tmp_path, cells):
    (tmp_path / "run.sp").write_text((cases / "devvolt" / "run.sp").read_text())
    (tmp_path / "cells.spice").write_text((cases / "devvolt" / cells).read_text())
    with pytest.raises(NetlistError):
        read_devices(tmp_path / "run.sp")


def test_missing_include(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    with pytest.raises(NetlistError, match="cannot read"):
        read_devices(tmp_path / "run.sp")


# RECORD

def test_ascii_and_binary_records_agree(cases, tmp_path):
    names, data = read_raw(cases / "devvolt" / "record.txt")
    write_binary(tmp_path / "record.raw", names, data.tolist())
    binary_names, binary_data = read_raw(tmp_path / "record.raw")
    assert binary_names == names == ["time", "v(in)", "v(out)", "v(vdd)", "v(xtop.mid)", "i(vvdd)"]
    np.testing.assert_array_equal(binary_data, data)
    assert data[1, 4] == 0.5


def test_truncated_binary_record(tmp_path):
    write_binary(tmp_path / "record.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]], cut=8)
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "record.raw")


def test_garbled_and_missing_records(cases, tmp_path):
    with pytest.raises(RawError, match="unreadable value"):
        read_raw(cases / "devvolt" / "record_garbled.txt")
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


# STRESS

def test_stress_of_each_device(cases):
    devices = read_devices(cases / "devvolt" / "run.sp")
    stresses = device_stress(devices, *read_raw(cases / "devvolt" / "record.txt"))
    # drain-source of the nested NMOS, mid - out at 2 ns; a swapped drain and source would give -1.7
    # and a gate-drain reading 1.6
    assert by_name(stresses) == {
        "xtop.xleaf.xmn": ("vds", 1.7, 2e-9),
        "xtop.xleaf.xmp": ("vgd", -1.6, 2e-9),
        "xmtop": ("vgs", 1.2, 1e-9),
    }
    assert [stress.device.name for stress in stresses] == ["xtop.xleaf.xmn", "xtop.xleaf.xmp", "xmtop"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_both_orders(order):
    devices = [Device("xma", "sg13_lv_nmos", "a", "b", "0"), Device("xmb", "sg13_lv_nmos", "c", "d", "0")][::order]
    names = ["time", "v(a)", "v(b)", "v(c)", "v(d)"]
    data = np.array([[0.0, 0.1, 1.3, 0.0, 0.0], [1e-9, 0.0, 0.0, 0.2, 1.5]])
    stresses = device_stress(devices, names, data)
    assert [stress.device.name for stress in stresses] == ["xmb", "xma"]
    assert by_name(stresses) == {"xmb": ("vgs", 1.5, 1e-9), "xma": ("vgs", 1.3, 0.0)}


@pytest.mark.parametrize("reverse", [False, True])
def test_peak_time_and_pair_in_both_orders(reverse):
    # gate-drain peaks at 1.4 V and drain-source at 1.1 V, at opposite ends of the record
    device = Device("xm", "sg13_lv_pmos", "d", "g", "s")
    rows = [[0.0, 1.1, 0.0, 0.0], [1e-9, 0.5, 0.4, 0.2], [2e-9, -1.4, 0.0, -0.3]]
    times = [row[0] for row in rows]
    values = [row[1:] for row in rows]
    if reverse:
        values = values[::-1]
    data = np.array([[time, *value] for time, value in zip(times, values)])
    (stress,) = device_stress([device], ["time", "v(d)", "v(g)", "v(s)"], data)
    assert (stress.pair, round(stress.volts, 9)) == ("vgd", 1.4)
    assert stress.time == (0.0 if reverse else 2e-9)


def test_unmapped_node(cases):
    devices = read_devices(cases / "devvolt" / "run.sp")
    with pytest.raises(NetlistError, match="xtop.mid"):
        device_stress(devices, *read_raw(cases / "devvolt" / "record_nomid.txt"))


# POST SCRIPT

def test_post(run_post, tmp_path):
    done = run_post(POST, CASE_FILES)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert figures_among(lines) == {"max_v": 1.7}
    assert lines[-1] == "max_v = 1.7000"
    assert lines[0] == "1 of 3 MOS devices exceed 1.65 V"
    assert lines[1].split() == ["xtop.xleaf.xmn", "sg13_lv_nmos", "vds", "+1.700", "V", "at", "2.000", "ns"]
    assert lines[3].split()[:4] == ["xmtop", "sg13_lv_nmos", "vgs", "+1.200"]
    assert not (tmp_path / "devvolt.raw").exists()


@pytest.mark.parametrize(
    "files",
    [
        {"devvolt/run.sp": "run.sp", "devvolt/cells.spice": "cells.spice"},
        {**CASE_FILES, "devvolt/record_garbled.txt": "devvolt.raw"},
        {**CASE_FILES, "devvolt/record_nomid.txt": "devvolt.raw"},
        {**CASE_FILES, "devvolt/cells_unknown.spice": "cells.spice"},
    ],
    ids=["missing", "garbled", "unmapped", "unparsed"],
)
def test_post_fails(run_post, files):
    done = run_post(POST, files)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert done.stderr.startswith("devvolt_post: ")

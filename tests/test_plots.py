import importlib.util
import shutil

import numpy as np
import pytest
from PIL import Image

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PLOTS = CASES / "plots"
CONVERTER_RUN = "spec/converter/typical_fclk_mhz_160.0_speed_1.0"
OVERDRIVE_RUNS = PLOTS / "overdrive" / "spec" / "overdrive"


@pytest.fixture
def copy(tmp_path):
    def make(case):
        target = tmp_path / case
        shutil.copytree(PLOTS / case, target)
        return target

    return make


# LOG LINES
def test_figure_and_param(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("toggle 3 7.3636E-10\ndelay_ns = 0.73636\nNote: done\n")
    assert plots.read_figure(log, "delay_ns") == 0.73636
    run = OVERDRIVE_RUNS / "typical_overdrive_0.0003_speed_1.0" / "run.sp"
    assert plots.read_param(run, "overdrive") == 0.0003
    assert plots.read_param(run, "vdd") == 1.2


@pytest.mark.parametrize(
    "text, message",
    [
        ("delay_ns = fast\n", "bad delay_ns"),
        ("delay_ns = nan\n", "bad delay_ns"),
        ("delay_ns = 0.7 ns\n", "bad delay_ns"),
        ("delay_ns = 0.7\ndelay_ns = 0.7\n", "printed 2 times"),
        ("decision: THERM missed the toggle\n", "no delay_ns"),
    ],
)
def test_bad_figure(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_figure(log, "delay_ns")


def test_bad_param(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param overdrive=0.001\n.end\n.param overdrive=0.003\n")
    with pytest.raises(plots.PlotError, match="several values"):
        plots.read_param(deck, "overdrive")
    deck.write_text(".param overdrive={od}\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_param(deck, "overdrive")
    with pytest.raises(plots.PlotError, match="no .param speed"):
        plots.read_param(deck, "speed")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_param(tmp_path / "absent.sp", "speed")


# SPECTRUM
def test_spectrum_of_ideal_quantizer():
    result = plots.spectrum(PLOTS / "converter")
    peak = int(np.argmax(result.level_dbfs))
    assert result.frequency_mhz[peak] == pytest.approx(61 / 128 * 160)
    assert result.frequency_mhz[-1] == pytest.approx(80.0)
    assert result.level_dbfs[peak] == pytest.approx(-0.5, abs=0.3)
    assert np.sort(result.level_dbfs)[-2] < -30.0
    assert result.sndr_db == pytest.approx(26.0, abs=0.1)
    assert plots.spectrum(PLOTS / "converter" / CONVERTER_RUN).run == result.run


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines[:-1], "127 conversions, 128 expected"),
        (lambda lines: lines[:5] + ["4,0.6,x,8"] + lines[6:], ":6: bad row"),
        (lambda lines: lines[:5] + ["4,0.6,16,8"] + lines[6:], "out of range"),
        (lambda lines: lines[:5] + lines[6:] + ["127,0.6,8,8"], "index 5, expected 4"),
    ],
)
def test_bad_codes(copy, change, message):
    codes = copy("converter") / CONVERTER_RUN / "codes.csv"
    codes.write_text("\n".join(change(codes.read_text().splitlines())) + "\n")
    with pytest.raises(plots.PlotError, match=message):
        plots.spectrum(codes.parent.parent.parent.parent)


def test_spectrum_needs_clock(copy):
    run = copy("converter") / CONVERTER_RUN
    (run / "run.sp").write_text(".param speed=1.0\n")
    with pytest.raises(plots.PlotError, match="no .param fclk_mhz"):
        plots.spectrum(run)


# LINEARITY
def test_linearity_series():
    result = {series.label: series for series in plots.linearity([PLOTS / "linearity"])}
    assert sorted(result) == ["slow, 40 MS/s", "typical, 160 MS/s"]
    typical, slow = result["typical, 160 MS/s"], result["slow, 40 MS/s"]
    assert list(typical.codes) == list(range(1, 16))
    assert typical.dnl_lsb.size == 14 and typical.inl_lsb.size == 15
    assert (typical.dnl_lsb[0], typical.dnl_lsb[-1], typical.inl_lsb[0], typical.inl_lsb[1]) == (0.12, -0.12, 0.0, 0.12)
    assert (slow.dnl_lsb[0], slow.dnl_lsb[-1], slow.inl_lsb[0], slow.inl_lsb[1]) == (-0.08, 0.08, 0.0, -0.08)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines[:-1], "14 codes, 15 expected"),
        (lambda lines: lines[:4] + ["4,,0.12000"] + lines[5:], ":5: bad row"),
        (lambda lines: lines[:-1] + ["15,0.0,0.0"], ":16: bad row"),
        (lambda lines: ["code,inl_lsb,dnl_lsb"] + lines[1:], "header"),
    ],
)
def test_bad_linearity(copy, change, message):
    folder = copy("linearity")
    table = folder / "spec" / "linearity" / "slow_speed_0.0" / "linearity.csv"
    table.write_text("\n".join(change(table.read_text().splitlines())) + "\n")
    with pytest.raises(plots.PlotError, match=message):
        plots.linearity([folder])


def test_linearity_missing_run_or_twice(copy):
    folder = copy("linearity")
    with pytest.raises(plots.PlotError, match="also in"):
        plots.linearity([folder, PLOTS / "linearity"])
    (folder / "spec" / "linearity" / "typical_speed_1.0" / "linearity.csv").unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.linearity([folder])
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.linearity([folder / "absent"])


# THRESHOLD
def test_threshold_sigma_per_speed():
    result = plots.threshold(PLOTS / "threshold", "typical", samples=3)
    assert [series.speed for series in result] == [0.0, 1.0]
    assert list(result[0].error_mv) == [-1.0, 0.5, 2.0]
    assert result[0].sigma_mv == pytest.approx(1.5)
    assert list(result[1].error_mv) == [0.2, -0.4, 0.8]
    assert result[1].sigma_mv == pytest.approx(0.6)


def test_threshold_too_few_or_wrong_corner():
    with pytest.raises(plots.PlotError, match="3 samples, 4 expected"):
        plots.threshold(PLOTS / "threshold", "typical", samples=4)
    with pytest.raises(plots.PlotError, match="corners present: fast, typical"):
        plots.threshold(PLOTS / "threshold", "slow", samples=3)


def test_threshold_garbled(copy):
    folder = copy("threshold")
    log = folder / "spec" / "threshold" / "typical_speed_1.0_sample_2" / "post.log"
    log.write_text("threshold_v = 0.6\nerror_mv = -\n")
    with pytest.raises(plots.PlotError, match="bad error_mv"):
        plots.threshold(folder, "typical", samples=3)
    log.unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.threshold(folder, "typical", samples=3)


# OVERDRIVE
def test_overdrive_points_in_order():
    (result,) = plots.overdrive(PLOTS / "overdrive", points=3)
    assert result.label == "typical, 160 MS/s"
    assert list(result.overdrive_mv) == pytest.approx([0.3, 3.0, 30.0])
    assert list(result.delay_ns) == [0.73636, 0.64902, 0.56417]


def test_overdrive_follows_its_run(copy):
    runs = copy("overdrive") / "spec" / "overdrive"
    small, large = runs / "typical_overdrive_0.0003_speed_1.0", runs / "typical_overdrive_0.03_speed_1.0"
    small_log, large_log = (small / "run.log").read_text(), (large / "run.log").read_text()
    (small / "run.log").write_text(large_log)
    (large / "run.log").write_text(small_log)
    (result,) = plots.overdrive(runs.parent.parent, points=3)
    assert list(result.delay_ns) == [0.56417, 0.64902, 0.73636]


def test_overdrive_bad_runs(copy):
    folder = copy("overdrive")
    run = folder / "spec" / "overdrive" / "typical_overdrive_0.003_speed_1.0"
    with pytest.raises(plots.PlotError, match="3 overdrive runs, 5 expected"):
        plots.overdrive(folder)
    (run / "run.sp").write_text(".param overdrive=0.001\n")
    with pytest.raises(plots.PlotError, match="folder name 0.003"):
        plots.overdrive(folder, points=3)
    shutil.copy(OVERDRIVE_RUNS / run.name / "run.sp", run / "run.sp")
    (run / "run.log").write_text("overdrive: THERM missed the toggle at rising edge 3\n")
    with pytest.raises(plots.PlotError, match="no delay_ns"):
        plots.overdrive(folder, points=3)


# WHOLE SCRIPT
def test_script_writes_plots_and_sources(tmp_path):
    out = tmp_path / "plots"
    status = plots.main([
        "--converter", str(PLOTS / "converter"),
        "--linearity", str(PLOTS / "linearity"),
        "--threshold", str(PLOTS / "threshold"), "--samples", "3",
        "--overdrive", str(PLOTS / "overdrive"), "--points", "3",
        "--out", str(out),
    ])
    assert status == 0
    for name in ("spectrum", "linearity", "threshold", "overdrive"):
        assert 0 < (out / f"{name}.png").stat().st_size < plots.MAX_BYTES
    sources = (out / "sources.txt").read_text().splitlines()
    assert sources[0] == "linearity.png: tests/cases/plots/linearity"
    assert sources[2] == f"spectrum.png: tests/cases/plots/converter/{CONVERTER_RUN}"
    with Image.open(out / "overdrive.png") as image:
        assert image.size == (600, 400)
        assert image.info["Source"] == "tests/cases/plots/overdrive"


def test_script_fails_on_missing_folder(tmp_path, capsys):
    out = tmp_path / "plots"
    status = plots.main([
        "--converter", str(PLOTS / "converter"),
        "--overdrive", str(tmp_path / "absent"),
        "--out", str(out),
    ])
    assert status == 1
    assert "absent: no such folder" in capsys.readouterr().err
    assert not out.exists()

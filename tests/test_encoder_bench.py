import importlib.util

import pytest
from conftest import ROOT, figures

from caurex.encoder import BenchLogError, parse_encoder_bench, parse_reset_test


def read(cases, name):
    return (cases / name).read_text()


@pytest.fixture
def script():
    spec = importlib.util.spec_from_file_location("encoder_script", ROOT / "benches" / "encoder.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# VERILATOR BENCH LOG

def test_clean_bench(cases):
    result = parse_encoder_bench(read(cases, "encoder_bench_clean.txt"))
    assert (result.checks, result.failures, result.failing) == (335, 0, ())


def test_failing_bench(cases):
    result = parse_encoder_bench(read(cases, "encoder_bench_failing.txt"))
    assert result.checks == 335
    assert result.failures == 3
    assert result.failing[1] == "FAIL bubble at line 15 on level 2 (therm 100000000000011): code 15, expected 2"


def test_bench_that_timed_out(cases):
    with pytest.raises(BenchLogError, match="no 'checks = N' line"):
        parse_encoder_bench(read(cases, "encoder_bench_timeout.txt"))


def test_garbled_failures(cases):
    with pytest.raises(BenchLogError, match=r":3: failures is '1\?', not a count"):
        parse_encoder_bench(read(cases, "encoder_bench_garbled.txt"), "")


def test_failures_must_come_last():
    assert parse_encoder_bench("checks = 4\nfailures = 0\n").checks == 4
    with pytest.raises(BenchLogError, match="'checks' follows 'failures'"):
        parse_encoder_bench("failures = 0\nchecks = 4\n")


def test_fail_lines_must_match_the_count(cases):
    text = read(cases, "encoder_bench_failing.txt")
    with pytest.raises(BenchLogError, match="3 FAIL lines, but failures = 6"):
        parse_encoder_bench(text.replace("failures = 3", "failures = 6"))
    with pytest.raises(BenchLogError, match="2 FAIL lines, but failures = 3"):
        parse_encoder_bench(text.replace("FAIL bubble at line 2 ", "bubble at line 2 "))


def test_repeated_or_empty_bench():
    with pytest.raises(BenchLogError, match="2 'failures' lines"):
        parse_encoder_bench("checks = 4\nfailures = 0\nfailures = 0\n")
    with pytest.raises(BenchLogError, match="no checks"):
        parse_encoder_bench("checks = 0\nfailures = 0\n")
    with pytest.raises(BenchLogError, match="no 'checks = N' line"):
        parse_encoder_bench("")


# ICARUS RESET LOG

def test_clean_reset(cases):
    result = parse_reset_test(read(cases, "encoder_reset_clean.txt"))
    assert (result.samples, result.unknown_outputs, result.unknown) == (321, 0, ())


def test_unknown_outputs(cases):
    result = parse_reset_test(read(cases, "encoder_reset_unknown.txt"))
    assert result.samples == 321
    assert result.unknown_outputs == 9
    assert len(result.unknown) == 3


def test_garbled_reset(cases):
    with pytest.raises(BenchLogError, match="unknown_outputs is 'x', not a count"):
        parse_reset_test(read(cases, "encoder_reset_garbled.txt"))


def test_unknown_lines_must_match_the_count(cases):
    text = read(cases, "encoder_reset_unknown.txt")
    with pytest.raises(BenchLogError, match="3 UNKNOWN lines, but unknown_outputs = 13"):
        parse_reset_test(text.replace("unknown_outputs = 9", "unknown_outputs = 13"))
    with pytest.raises(BenchLogError, match="3 UNKNOWN lines, but unknown_outputs = 0"):
        parse_reset_test(text.replace("unknown_outputs = 9", "unknown_outputs = 0"))


def test_reset_without_samples():
    with pytest.raises(BenchLogError, match="no samples"):
        parse_reset_test("samples = 0\nunknown_outputs = 0\n")
    with pytest.raises(BenchLogError, match="no 'unknown_outputs = N' line"):
        parse_reset_test("samples = 321\n")


# COMMAND SCRIPT

@pytest.mark.parametrize("failures, unknown_outputs", [(3, 1), (1, 3)])
def test_script_names_each_figure(script, monkeypatch, tmp_path, capsys, failures, unknown_outputs):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(script, "verilator_bench", lambda folder: (("FAIL one",), failures))
    monkeypatch.setattr(script, "icarus_reset_test", lambda folder: (("UNKNOWN one",), unknown_outputs))
    assert script.main([]) == 0
    output = capsys.readouterr().out
    assert output.splitlines()[:2] == ["FAIL one", "UNKNOWN one"]
    assert figures(output.split("UNKNOWN one\n")[1]) == {"failures": failures, "unknown_outputs": unknown_outputs}


def test_script_fails_on_a_failed_run(script, monkeypatch, tmp_path, capsys):
    def crashed(folder):
        raise script.RunError("verilator exited with 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(script, "verilator_bench", crashed)
    monkeypatch.setattr(script, "icarus_reset_test", lambda folder: ((), 0))
    assert script.main([]) == 1
    output = capsys.readouterr()
    assert figures(output.out) == {"unknown_outputs": 0}
    assert "verilator exited with 1" in output.err


def test_script_needs_a_run_folder(script, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert script.main([]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert script.main([str(ROOT / "benches")]) == 1
    assert "source tree" in capsys.readouterr().err

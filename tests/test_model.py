import numpy as np
import pytest

from caurex.model import ModelError, ParameterSet, parse_codes


def test_codes_known_answer():
    codes = parse_codes("0f3a\n1234\n", draws=2, samples=4)
    np.testing.assert_array_equal(codes, [[0, 15, 3, 10], [1, 2, 3, 4]])


@pytest.mark.parametrize("text", ["0f3a\n", "0f3a\n123\n", "0f3a\n12x4\n", ""])
def test_codes_garbled_or_short_fail(text):
    with pytest.raises(ModelError):
        parse_codes(text, draws=2, samples=4)


def test_parameter_set_needs_every_slice():
    rows = [(k, 0.35 + k * 0.03125, 0.0, 0.0, 0.0, 0.0) for k in range(1, 16)]
    text = ParameterSet(rows, 7e-10, 4e-11).records()
    assert text.count("slice ") == 15 and text.endswith("convert\n")
    with pytest.raises(ModelError):
        ParameterSet(rows[:-1], 7e-10, 4e-11).records()
    with pytest.raises(ModelError):
        ParameterSet(rows[:-1] + [rows[0]], 7e-10, 4e-11).records()


# MODEL IN VERILATOR

IDEAL = [(k, 0.35 + k * 0.03125, 0.0, 0.0, 0.0, 0.0) for k in range(1, 16)]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    from caurex import model

    folder = tmp_path_factory.mktemp("model")
    return model.build(folder), folder


def test_model_ideal_and_offset_ramp(binary):
    from caurex import model
    from caurex.linearity import histogram_linearity

    executable, folder = binary
    ramp = np.linspace(0.35 - 0.015625, 0.85 + 0.015625, 17 * 64)
    shifted = list(IDEAL)
    shifted[7] = (8, 0.6, 0.5 * 0.03125, 0.0, 0.0, 0.0)
    sets = [ParameterSet(IDEAL, 7e-10, 4e-11), ParameterSet(shifted, 7e-10, 4e-11)]
    codes = model.run(executable, folder, sets, ramp, 160.0)
    ideal, offset = histogram_linearity(codes[0]), histogram_linearity(codes[1])
    assert ideal.dnl_lsb < 0.05
    # threshold 8 half an LSB high: code 7 gains half an LSB and code 8 loses it
    assert offset.dnl[6] == pytest.approx(0.5, abs=0.05)
    assert offset.dnl[7] == pytest.approx(-0.5, abs=0.05)


def test_model_memory_and_late_decision(binary):
    from caurex import model

    executable, folder = binary
    # slice 8 moves 2 mV up after a sample above its tap, at the rail in full
    memory = list(IDEAL)
    memory[7] = (8, 0.6, 0.0, 0.0, 0.0, 2e-3)
    inputs = [0.6015, 0.85, 0.6015, 0.35, 0.6015]
    codes = model.run(executable, folder, [ParameterSet(memory, 7e-10, 4e-11)], inputs, 160.0, "memory")[0]
    np.testing.assert_array_equal(codes, [8, 15, 7, 0, 8])

    # a latch that needs longer than half a period keeps the previous decision
    slow = model.run(executable, folder, [ParameterSet(IDEAL, 3.2e-9, 4e-11)], [0.7, 0.5], 160.0, "slow")[0]
    fast = model.run(executable, folder, [ParameterSet(IDEAL, 3.0e-9, 4e-11)], [0.7, 0.5], 160.0, "fast")[0]
    np.testing.assert_array_equal(fast, [11, 4])
    assert slow[1] != 4


def test_model_noise_sigma(binary):
    from caurex import model

    executable, folder = binary
    # every slice 5 mV rms: an input 5 mV above tap 8 decides high 84 % of the time (1 sigma)
    noisy = [(k, tap, 0.0, 5e-3, 0.0, 0.0) for k, tap, *_ in IDEAL]
    inputs = np.full(4000, 0.605)
    codes = model.run(executable, folder, [ParameterSet(noisy, 7e-10, 4e-11, seed=11)], inputs, 160.0, "noise")[0]
    assert set(np.unique(codes)) <= {7, 8, 9}
    assert np.mean(codes >= 8) == pytest.approx(0.841, abs=0.03)


def test_model_same_codes_in_icarus(binary, tmp_path):
    import subprocess

    from caurex import model

    executable, folder = binary
    noisy = [(k, tap, 0.0, 2e-3, 1e-3, -1e-3) for k, tap, *_ in IDEAL]
    inputs = 0.6 + 0.24 * np.sin(np.arange(64) * 2.1)
    sets = [ParameterSet(noisy, 7e-10, 4e-11, seed=5)]
    expected = model.run(executable, folder, sets, inputs, 160.0, "cross")[0]

    compiled = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, model.SOURCES)], check=True)
    codes = tmp_path / "codes.txt"
    result = subprocess.run(
        ["vvp", "-n", str(compiled), f"+params={folder / 'cross_params.txt'}",
         f"+inputs={folder / 'cross_inputs.txt'}", f"+codes={codes}", "+half_ps=3125"],
        capture_output=True, text=True,
    )
    assert "model_tb: done" in result.stdout
    np.testing.assert_array_equal(model.parse_codes(codes.read_text(), 1, inputs.size)[0], expected)

import math
import shutil
import subprocess

import numpy as np
import pytest
from conftest import CASES, figures
from test_converter import direct_sndr_db

from caurex.converter import ideal_code


def test_post_on_ngspice_record(run_post, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the converter record cannot be simulated"
    shutil.copy(CASES / "quantizer.sp", tmp_path)
    simulation = subprocess.run(
        [ngspice, "-b", "quantizer.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300
    )
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert (tmp_path / "converter.dat").is_file(), simulation.stdout

    done = run_post("converter_post.py", {}, "--start-ns", "12")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)

    # The deck samples the same -0.5 dBFS tone as the ideal case, phase 0.3 rad at 13.5 ns.
    n = np.arange(128)
    amplitude = 0.25 * 10 ** (-0.5 / 20)
    codes = ideal_code(0.6 + amplitude * np.sin(2 * math.pi * 61 * n / 128 + 0.3))
    assert result["code_error_lsb"] == 0
    assert result["conversions"] == 128
    assert result["sndr_db"] == pytest.approx(direct_sndr_db(codes, 61), abs=1e-3)

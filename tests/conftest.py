import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def run_post(tmp_path):
    """Run a bench post script on copies of case files, as the sign-off tool would."""

    def run(script, files, *arguments, signoff_dir=True):
        for case, name in files.items():
            shutil.copy(CASES / case, tmp_path / name)
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if signoff_dir:
            environment["SIGNOFF_DIR"] = str(tmp_path)
            folder = ROOT
        else:
            folder = tmp_path
        return subprocess.run(
            [sys.executable, str(ROOT / "benches" / script), *arguments],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=120,
        )

    return run


def figures(stdout):
    """The 'name = number' lines of a post script, in order; any other line fails."""
    lines = stdout.splitlines()
    for line in lines:
        assert " = " in line, f"unexpected output line {line!r}"
    return figures_among(lines)


def figures_among(lines):
    """The 'name = number' lines among other output, in order."""
    result = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            assert name not in result, f"figure {name} printed twice"
            result[name] = float(value)
    return result

import filecmp
import subprocess
import sys


def test_cases_match_generator(cases, tmp_path):
    subprocess.run([sys.executable, str(cases / "make_cases.py"), str(tmp_path)], check=True, timeout=120)
    made = sorted(path.name for path in tmp_path.iterdir())
    written = ("make_cases.py", "quantizer.sp", "rule_layouts.py",
               "symmetry_garbled.spice", "symmetry_matched.spice", "symmetry_planted.spice", "symmetry_skewed.spice",
               "threshold_standin.sp")  # kept by hand
    # encoder bench logs, kept by hand too
    stored = sorted(path.name for path in cases.iterdir()
                    if path.is_file() and path.name not in written and not path.name.startswith("encoder_"))
    assert made == stored
    match, mismatch, errors = filecmp.cmpfiles(tmp_path, cases, made, shallow=False)
    assert mismatch == [] and errors == []

# ----------------------------------------------------------------------------
# test_core_check.py   placements and broken inputs for core_check.py
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "layout" / "core_check.py"
GOOD_MAG = CASES / "core_good.mag"


def run(ext, mag=GOOD_MAG):
    return subprocess.run([sys.executable, str(CHECK), str(ext), str(mag)],
                          capture_output=True, text=True, timeout=30)


def test_good_placement_passes():
    result = run(CASES / "core_good.ext")
    assert result.returncode == 0, result.stderr
    assert "centroid spread 0.000 um" in result.stdout
    assert "resistor row 4 segments vertical, 2 dummies" in result.stdout


def test_moved_leg_fails():
    result = run(CASES / "core_moved_leg.ext")
    assert result.returncode == 1
    assert "centroids spread over 0.500 um" in result.stderr


def test_crossed_segment_fails(tmp_path):
    # the third segment turned across the row
    mag = tmp_path / "crossed.mag"
    mag.write_text(GOOD_MAG.read_text().replace("rect 800 -5000 1000 -3000", "rect 800 -5000 2800 -4800"))
    result = run(CASES / "core_good.ext", mag)
    assert result.returncode == 1
    assert "not parallel" in result.stderr


def test_row_end_without_dummy_fails(tmp_path):
    # the right dummy wired into the chain
    ext = tmp_path / "no_dummy.ext"
    text = (CASES / "core_good.ext").read_text()
    ext.write_text(text.replace('"a_1200_n5000#" 0 0 "vss" 400 17200,572 "vss" 0 0',
                                '"a_1200_n5000#" 0 0 "r1" 200 17200,572 "vss" 200 17200,572'))
    result = run(ext)
    assert result.returncode == 1
    assert "no shorted dummy at the last end of the resistor row" in result.stderr


def test_garbled_file_fails():
    result = run(CASES / "core_garbled.ext")
    assert result.returncode == 1
    assert "core_garbled.ext:10" in result.stderr


def test_missing_files_fail(tmp_path):
    assert run(tmp_path / "absent.ext").returncode == 1
    assert run(CASES / "core_good.ext", tmp_path / "absent.mag").returncode == 1

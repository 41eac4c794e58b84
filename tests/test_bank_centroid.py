# ----------------------------------------------------------------------------
# test_bank_centroid.py   placements and files for bank_centroid.py
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
CHECK  = ROOT / "layout" / "bank_centroid.py"

sys.path.insert(0, str(CHECK.parent))
import bank_centroid  # noqa: E402


def run(name):
    return subprocess.run([sys.executable, str(CHECK), "--units", "4", str(CASES / name)],
                          capture_output=True, text=True, timeout=30)


def test_good_placement_passes_and_states_distances():
    result = run("bank_good.ext")
    assert result.returncode == 0, result.stderr
    distances = [line for line in result.stdout.splitlines() if "always-on unit" in line]
    assert len(distances) == 4
    assert all("19.831 um" in line for line in distances)


def test_swapped_units_fail_on_centroid():
    result = run("bank_swapped.ext")
    assert result.returncode == 1
    assert "out0 centroid" in result.stderr


def test_always_on_unit_at_the_edge_fails():
    result = run("bank_always_on_moved.ext")
    assert result.returncode == 1
    assert "not next to the centre" in result.stderr


def test_asymmetric_always_on_units_fail():
    devices = bank_centroid.read_extraction(CASES / "bank_good.ext")
    # out0's always-on unit one row up, onto the reference's site at the centre
    for device in devices:
        if any(net.startswith("a_1_1_") for net in (device["first"], device["second"])):
            device["y"] += 11.0
    with pytest.raises(bank_centroid.CheckError, match="mirrored"):
        bank_centroid.check(devices, 4, centroid_bound=100.0, symmetry_bound=0.1)


def test_output_without_its_shield_fails():
    devices = [device for device in bank_centroid.read_extraction(CASES / "bank_good.ext")
               if not (device["gate"] == "vdd" and "out2" in (device["first"], device["second"]))]
    with pytest.raises(bank_centroid.CheckError, match="out2 without a shield"):
        bank_centroid.check(devices, 4, centroid_bound=0.1, symmetry_bound=0.1)


def test_shield_shorted_to_another_output_fails():
    devices = bank_centroid.read_extraction(CASES / "bank_good.ext")
    for device in devices:
        if device["gate"] == "vdd" and device["first"] == "out1":
            device["second"] = "out0"
    with pytest.raises(bank_centroid.CheckError, match="not between one output and its stack"):
        bank_centroid.check(devices, 4, centroid_bound=0.1, symmetry_bound=0.1)


@pytest.mark.parametrize("name", ["bank_garbled.ext", "bank_missing.ext"])
def test_unreadable_extraction_fails(name):
    result = run(name)
    assert result.returncode == 1
    assert "FAIL" in result.stderr


def test_wrong_unit_count_fails():
    result = subprocess.run([sys.executable, str(CHECK), str(CASES / "bank_good.ext")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert "not 10" in result.stderr

# ----------------------------------------------------------------------------
# test_rules.py   tie distance and wide-line margins of rules.py
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("make_rules_cases", ROOT / "tests" / "cases" / "make_rules_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

# The grown ties are 64-gons inside the circle, 0.12 % long at most.
TIE_TOLERANCE_UM = 0.1
MARGIN_TOLERANCE_UM = 0.002


@pytest.fixture(scope="module")
def paths(tmp_path_factory):
    return cases.write_cases(tmp_path_factory.mktemp("rules"))


def run(*files):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, files)],
                          capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    assert sorted(found) == ["space_margin_um", "tie_um"], result.stdout
    return found


# ----------------------------------------------------------------------------
# Single cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(cases.CASES))
def test_case(paths, name):
    _, tie, margin = cases.CASES[name]
    found = figures(run(paths[name]))
    assert found["tie_um"] == pytest.approx(tie, abs=TIE_TOLERANCE_UM)
    assert found["space_margin_um"] == pytest.approx(margin, abs=MARGIN_TOLERANCE_UM)


def test_strip_is_not_passed_by_touching(paths):
    assert figures(run(paths["strip_one_tie"]))["tie_um"] > 44


def test_distance_is_euclidean(paths):
    assert figures(run(paths["l_shape"]))["tie_um"] > 41


def test_only_the_set_figures_have_equals_signs(paths):
    result = run(paths["m1_wide"], paths["strip_one_tie"])
    lines = [line for line in result.stdout.splitlines() if "=" in line]
    assert len(lines) == 2


# ----------------------------------------------------------------------------
# Worst over a set, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_set_takes_farthest_tie(paths, order):
    found = figures(run(*[paths["strip_two_ties"], paths["strip_one_tie"]][::order]))
    assert found["tie_um"] == pytest.approx(45.0, abs=TIE_TOLERANCE_UM)


@pytest.mark.parametrize("order", [1, -1])
def test_set_takes_least_margin(paths, order):
    found = figures(run(*[paths["m1_wide"], paths["m4_wide"]][::order]))
    assert found["space_margin_um"] == pytest.approx(-0.02, abs=MARGIN_TOLERANCE_UM)


@pytest.mark.parametrize("order", [1, -1])
def test_set_mixes_ties_and_metal(paths, order):
    found = figures(run(*[paths["strip_two_ties"], paths["tm2_close"]][::order]))
    assert found["tie_um"] == pytest.approx(18.0, abs=TIE_TOLERANCE_UM)
    assert found["space_margin_um"] == pytest.approx(-1.0, abs=MARGIN_TOLERANCE_UM)


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["truncated", "garbled", "empty", "no_shapes"])
def test_broken_file_fails(paths, name):
    result = run(paths[name])
    assert result.returncode != 0
    assert "tie_um" not in result.stdout


def test_missing_file_fails(paths, tmp_path):
    result = run(paths["strip_one_tie"], tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "tie_um" not in result.stdout


def test_no_file_fails():
    assert run().returncode != 0

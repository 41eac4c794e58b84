# ----------------------------------------------------------------------------
# test_measure.py   known answers and faults for measure.py
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
MEASURE = ROOT / "measure" / "measure.py"

sys.path.insert(0, str(MEASURE.parent))
import measure  # noqa: E402

MIN_SUPPLY = 1e-5


def linear_tc(slope):
    # linear scales centred on 42.5 C
    return 1e6 * abs(slope) / (1 + slope * (42.5 - 27))


def parabola_tc(curve):
    # The trapezoid rule overshoots the mean of (T - 40)^2 by exactly h^2 / 6,
    # so the 5 C grid is folded into the closed form.
    mean_square = (85.0 ** 3 + 80.0 ** 3) / (3 * 165) + 5.0 ** 2 / 6
    peak = 1e6 * curve * 85.0 ** 2 / 165
    return peak / (1 - curve * mean_square), peak / (1 + curve * mean_square)


def run(kind, *files):
    return subprocess.run(
        [sys.executable, str(MEASURE), kind, "--min-supply", str(MIN_SUPPLY), *files],
        cwd=CASES, capture_output=True, text=True, timeout=30)


def figures(kind, *names):
    return measure.measure(kind, [str(CASES / name) for name in names], MIN_SUPPLY)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_linear_tc_in_output_order():
    results = figures("tc", "tc_linear.raw")
    assert [name for _, name, _ in results] == ["i(out0)", "i(out3)"]
    assert results[0][2] == pytest.approx(linear_tc(1e-3), rel=1e-9)
    assert results[1][2] == pytest.approx(linear_tc(-4e-4), rel=1e-9)


def test_parabola_tc_with_extreme_inside():
    falling, rising = parabola_tc(2e-5)
    results = figures("tc", "tc_parabola.raw")
    assert [name for _, name, _ in results] == ["out0", "out1"]
    assert results[0][2] == pytest.approx(falling, rel=1e-9)
    assert results[1][2] == pytest.approx(rising, rel=1e-9)


def test_tc_same_in_both_orders_and_formats():
    names = ("tc_linear.raw", "tc_linear_desc.raw", "tc_linear_binary.raw")
    values = [[value for _, _, value in figures("tc", name)] for name in names]
    assert values[0] == values[1] == values[2]


def test_line_known_slope_both_orders():
    descending = figures("line", "line_slope.raw")
    ascending = figures("line", "line_slope_binary.raw")
    assert [name for _, name, _ in descending] == ["i(out0)", "i(out5)"]
    assert [value for _, _, value in descending] == pytest.approx([1.2, 0.3], rel=1e-9)
    assert [value for _, _, value in descending] == [value for _, _, value in ascending]


def test_cli_prints_file_then_output_order():
    result = run("tc", "tc_parabola.raw", "tc_linear_desc.raw")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(line.startswith("tc_ppm = ") for line in lines)
    expected = [*parabola_tc(2e-5), linear_tc(1e-3), linear_tc(-4e-4)]
    printed = [float(line.split("=")[1]) for line in lines]
    assert printed == pytest.approx(expected, rel=1e-5)


def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                   check=True, timeout=30)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in CASES.glob("*.raw"))
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# ----------------------------------------------------------------------------
# Files written by ngspice
# ----------------------------------------------------------------------------

DECK = """* measure round trip
vsup    vdd 0  3.3
vout0   vdd n0 0
bout0   n0  0  i=1e-6*(1+1e-3*(temper-27))*(1+0.02*(v(vdd)-3.3))
vsupply vdd n1 0
rsup    n1  0  100k
.control
set num_threads=1
dc temp 125 -40 -5
let out0 = i(vout0)
let supply = i(vsupply)
set filetype=ascii
write tc_ascii.raw out0 supply
set filetype=binary
write tc_binary.raw out0 supply
dc vsup 3.0 3.6 0.01
let out0 = i(vout0)
let supply = i(vsupply)
set filetype=ascii
write line_ascii.raw out0 supply
set filetype=binary
write line_binary.raw out0 supply
.endc
.end
"""


def test_ngspice_raw_files(tmp_path):
    (tmp_path / "round_trip.cir").write_text(DECK)
    subprocess.run(["ngspice", "-b", "round_trip.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    for kind, expected in (("tc", linear_tc(1e-3)), ("line", 1.2)):
        results = measure.measure(kind, [str(tmp_path / f"{kind}_ascii.raw"),
                                         str(tmp_path / f"{kind}_binary.raw")], MIN_SUPPLY)
        assert [name for _, name, _ in results] == ["i(out0)", "i(out0)"]
        assert [value for _, _, value in results] == pytest.approx([expected] * 2, rel=1e-9)


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

FAULTS = [
    ("tc",   ["missing.raw"],                      "cannot read"),
    ("tc",   ["truncated.raw"],                    "truncated"),
    ("tc",   ["truncated_binary.raw"],             "binary data is 276 bytes"),
    ("tc",   ["garbled_header.raw"],               "garbled header"),
    ("tc",   ["wrong_count.raw"],                  "expected 50 for 10 points"),
    ("tc",   ["nan.raw"],                          "NaN"),
    ("tc",   ["non_numeric.raw"],                  "non-numeric"),
    ("tc",   ["no_supply.raw"],                    "supply vector"),
    ("tc",   ["no_output.raw"],                    "no output vector"),
    ("tc",   ["negative_output.raw"],              "i(out0) is not positive"),
    ("tc",   ["supply_dip.raw"],                   "below min-supply"),
    ("tc",   ["tc_linear.raw", "supply_dip.raw"],  "temp-sweep = 60"),
    ("tc",   ["short_span.raw"],                   "not -40 to 125"),
    ("tc",   ["not_monotonic.raw"],                "not monotonic"),
    ("tc",   ["line_slope.raw"],                   "does not suit"),
    ("line", ["line_short_span.raw"],              "not 3 to 3.6"),
]


@pytest.mark.parametrize("kind, files, message", FAULTS,
                         ids=[" ".join(files) for _, files, _ in FAULTS])
def test_fault_gives_no_figure(kind, files, message):
    result = run(kind, *files)
    assert result.returncode != 0
    assert result.stdout == ""
    error = result.stderr.strip()
    assert len(error.splitlines()) == 1
    assert files[-1] in error and message in error


# ----------------------------------------------------------------------------
# Ringing of a power-up
# ----------------------------------------------------------------------------

def write_transient(path, time, outputs):
    names = ["time"] + [f"out{k}" for k in range(len(outputs))]
    lines = [TITLE_LINE, "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'current'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, moment in enumerate(time):
        lines.append(f" {point}\t{moment!r}")
        lines += [f"\t{float(output[point])!r}" for output in outputs]
    path.write_text("\n".join(lines) + "\n")


TITLE_LINE = "Title: written by test_measure.py"


def test_ring_steady_rise_and_known_dip(tmp_path):
    time = [1e-6 * k for k in range(11)]
    rise = [1e-6 * k for k in range(11)]
    # half of 10 uA reached at 5 us, then a peak of 8 and a dip to 6 uA
    dip = [0, 2, 4, 5, 8, 6, 7, 9, 11, 10, 10]
    outputs = [rise] * 7 + [[1e-6 * value for value in dip]]
    write_transient(tmp_path / "ring.raw", time, outputs)
    results = measure.measure("ring", [str(tmp_path / "ring.raw")], None)
    assert [value for _, _, value in results[:7]] == [0.0] * 7
    assert results[7][2] == pytest.approx(20.0, rel=1e-9)


def test_ring_fall_before_half_is_not_counted(tmp_path):
    time = [1e-6 * k for k in range(6)]
    early = [1e-6 * value for value in (0, 4, 1, 5, 9, 10)]
    write_transient(tmp_path / "early.raw", time, [early] * 8)
    results = measure.measure("ring", [str(tmp_path / "early.raw")], None)
    assert [value for _, _, value in results] == [0.0] * 8


@pytest.mark.parametrize("outputs, message", [
    (7, "has 7 of the outputs"),
    ("dead", "not running"),
])
def test_ring_fault_gives_no_figure(tmp_path, outputs, message):
    time = [0.0, 1e-6, 2e-6]
    if outputs == "dead":
        columns = [[0.0, 1e-6, 1e-6]] * 7 + [[0.0, 1e-6, 0.0]]
    else:
        columns = [[0.0, 1e-6, 1e-6]] * outputs
    write_transient(tmp_path / "fault.raw", time, columns)
    result = subprocess.run([sys.executable, str(MEASURE), "ring", str(tmp_path / "fault.raw")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert message in result.stderr
    assert "ring_pct" not in result.stdout

# ----------------------------------------------------------------------------
# test_model.py   model bench: fits, readers and figures
# ----------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

TEMPS = np.arange(-40.0, 125.1, 15.0)


# ----------------------------------------------------------------------------
# Temperature and supply fits
# ----------------------------------------------------------------------------

def test_cubic_vgs1_returns_its_coefficients():
    delta = TEMPS - 27
    vgs1 = 1.05 * (1 - 1.0e-4 * delta + 3.0e-7 * delta ** 2 - 3.5e-9 * delta ** 3)
    v0, tc1, tc2, tc3 = model.fit_temperature(TEMPS, vgs1, 3)
    assert v0 == pytest.approx(1.05, rel=1e-9)
    assert tc1 == pytest.approx(-1.0e-4, rel=1e-6)
    assert tc2 == pytest.approx(3.0e-7, rel=1e-6)
    assert tc3 == pytest.approx(-3.5e-9, rel=1e-6)


@pytest.mark.parametrize("tc1, tc2", [(1.7e-4, 4.0e-7), (-2.3e-3, 2.1e-6)])
def test_quadratic_resistor_returns_its_coefficients(tc1, tc2):
    delta = TEMPS - 27
    resistance = 12.0e3 * (1 + tc1 * delta + tc2 * delta ** 2)
    r0, fitted1, fitted2 = model.fit_temperature(TEMPS, resistance, 2)
    assert r0 == pytest.approx(12.0e3, rel=1e-9)
    assert fitted1 == pytest.approx(tc1, rel=1e-6)
    assert fitted2 == pytest.approx(tc2, rel=1e-6)


def test_temperature_fit_is_taken_about_27_c():
    delta = TEMPS - 27
    vgs1 = 1.0 + 1e-3 * delta
    v0, tc1 = model.fit_temperature(TEMPS, vgs1, 1)
    assert v0 == pytest.approx(1.0, rel=1e-9)
    assert tc1 == pytest.approx(1e-3, rel=1e-9)


def test_temperature_fit_refuses_too_few_points():
    with pytest.raises(model.ModelError, match="needs"):
        model.fit_temperature(TEMPS[:5], np.ones(5), 3)


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan])
def test_temperature_fit_refuses_bad_values(bad):
    values = np.ones(TEMPS.size)
    values[4] = bad
    with pytest.raises(model.ModelError, match="positive finite"):
        model.fit_temperature(TEMPS, values, 2)


@pytest.mark.parametrize("coeff", [3.8e-5, -2.0e-3])
def test_supply_fit_returns_relative_slope(coeff):
    vdd = np.arange(3.0, 3.61, 0.1)
    current = 9.84e-6 * (1 + coeff * (vdd - 3.3))
    assert model.fit_supply(vdd, current) == pytest.approx(coeff, rel=1e-6)


def test_supply_fit_refuses_a_single_supply():
    with pytest.raises(model.ModelError, match="supply points"):
        model.fit_supply([3.3, 3.3, 3.3], [1e-5, 1e-5, 1e-5])


# ----------------------------------------------------------------------------
# Output characteristic
# ----------------------------------------------------------------------------

KNOWN = {"out_ref": 1.65, "out_slope": 6.0e-5, "out_slope_low": 7.5e-5, "ion_onset": 1.2, "ion_gain": 2.0e4,
         "ion_field": float(np.geomspace(1.0, 100.0, 121)[75]), "knee_v": 0.12, "knee_n": 1.1,
         "knee_v_low": 0.1, "knee_n_low": 1.3, "shield_vt": float(model.SHIELD_VT[154]),
         "shield_body": float(model.SHIELD_BODY[16]), "shield_overdrive": 0.24, "shield_overdrive_low": 0.064}
SHIELD = {key: value for key, value in KNOWN.items() if key.startswith("shield_")}
SUPPLIES = (3.3, 3.0, 3.6)
LEVELS = {"fr": 9.84e-6, "lp": 0.984e-6}


def sweeps_of(params, supplies=SUPPLIES):
    """Output sweeps of both ranges made from the model's own equations."""
    sweeps = {}
    for name in model.RANGES:
        ranged = model.in_range(params, name)
        sweeps[name] = []
        for supply in supplies:
            voltage = np.round(np.arange(0.0, supply + 1e-4, 0.05), 10)
            current = LEVELS[name] * model.compliance(voltage, supply, ranged)
            top = model.stack(voltage, model.pinch(supply, params), ranged["shield_overdrive"])
            sweeps[name].append(model.Sweep(supply, voltage, current, top))
    return sweeps


def relative_curve(sweep, params, name):
    ranged = model.in_range(params, name)
    curve = model.compliance(sweep.voltage, sweep.supply, ranged)
    return curve / model.compliance([1.65], sweep.supply, ranged)[0]


def test_stack_follows_the_output_in_triode_and_holds_once_saturated():
    pinch, overdrive = 2.0, 0.24
    assert model.stack([1.0], pinch, overdrive)[0] == pytest.approx(1.0 - 0.24 ** 2 / 2, abs=2e-3)
    assert model.stack([2.0, 2.5, 3.3], pinch, overdrive) == pytest.approx([1.76, 1.76, 1.76], abs=1e-12)
    below = model.stack([2.0 - 1e-6], pinch, overdrive)[0]
    assert below == pytest.approx(1.76, abs=1e-9)


def test_pinch_falls_below_vdd_with_the_body_effect():
    params = {"shield_vt": 1.1, "shield_body": 0.15}
    assert model.pinch(3.3, params) == pytest.approx(2.2)
    assert model.pinch(3.6, params) == pytest.approx(2.2 + 0.3 * 0.85)


def test_slope_follows_the_top_of_the_stack():
    ranged = model.in_range(KNOWN, "fr")
    clamped = model.compliance([2.5, 3.0], 3.0, ranged)
    assert clamped[1] == pytest.approx(clamped[0], rel=1e-12)
    top = model.stack([1.0, 1.5], model.pinch(3.0, KNOWN), 0.24)
    below = model.compliance([1.0, 1.5], 3.0, ranged)
    assert below == pytest.approx(1 + 6.0e-5 * (top - 1.65), rel=1e-8)


def test_low_power_range_takes_its_own_terms():
    ranged = model.in_range(KNOWN, "lp")
    assert (ranged["knee_v"], ranged["out_slope"], ranged["shield_overdrive"]) == (0.1, 7.5e-5, 0.064)
    assert model.in_range(KNOWN, "fr") is KNOWN


def test_shield_fit_returns_the_shield_it_was_made_from():
    fitted = model.fit_shield(sweeps_of(KNOWN))
    assert fitted["shield_vt"] == pytest.approx(KNOWN["shield_vt"], abs=1e-9)
    assert fitted["shield_body"] == pytest.approx(KNOWN["shield_body"], abs=1e-9)
    assert fitted["shield_overdrive"] == pytest.approx(0.24, abs=1e-6)
    assert fitted["shield_overdrive_low"] == pytest.approx(0.064, abs=1e-6)


def test_shield_fit_refuses_a_single_supply():
    with pytest.raises(model.ModelError, match="two supplies"):
        model.fit_shield(sweeps_of(KNOWN, supplies=(3.3,)))


def test_shield_fit_refuses_a_stack_off_the_square_law():
    sweeps = sweeps_of(KNOWN)
    sweeps["lp"] = [sweep._replace(stack=np.full(sweep.voltage.shape, 0.5)) for sweep in sweeps["lp"]]
    with pytest.raises(model.ModelError, match="off the square law"):
        model.fit_shield(sweeps)


def test_output_fit_returns_the_curve_it_was_made_from():
    sweeps = sweeps_of(KNOWN)
    fitted = model.fit_output(sweeps, 1.65, SHIELD)
    for name in model.RANGES:
        for sweep in sweeps[name]:
            upper = sweep.voltage >= 0.8
            expected = relative_curve(sweep, KNOWN, name)
            curve = relative_curve(sweep, fitted, name)
            assert np.max(np.abs(curve[upper] - expected[upper])) < 1e-7
    assert fitted["out_slope"] == pytest.approx(6.0e-5, rel=0.02)
    assert fitted["out_slope_low"] == pytest.approx(7.5e-5, rel=0.02)
    assert fitted["ion_onset"] == pytest.approx(1.2, abs=0.011)
    assert fitted["knee_v"] == pytest.approx(0.12, rel=0.03)
    assert fitted["knee_n"] == pytest.approx(1.1, abs=0.051)
    assert fitted["knee_v_low"] == pytest.approx(0.1, rel=0.03)
    assert fitted["knee_n_low"] == pytest.approx(1.3, abs=0.051)


def test_output_fit_keeps_a_falling_slope_negative():
    known = dict(KNOWN, out_slope=-6.0e-5)
    fitted = model.fit_output(sweeps_of(known), 1.65, SHIELD)
    assert fitted["out_slope"] == pytest.approx(-6.0e-5, rel=0.02)
    assert fitted["out_slope_low"] == pytest.approx(7.5e-5, rel=0.02)


def test_output_fit_takes_the_knee_from_points_below_0v8_only():
    sweeps = sweeps_of(KNOWN)
    first = sweeps["fr"][0]
    bent = first.current.copy()
    bent[(first.voltage > 0) & (first.voltage < 0.8)] *= 0.9
    sweeps["fr"][0] = first._replace(current=bent)
    fitted = model.fit_output(sweeps, 1.65, SHIELD)
    assert fitted["out_slope"] == pytest.approx(KNOWN["out_slope"], rel=0.02)
    assert fitted["knee_v"] != pytest.approx(0.12, rel=0.03)
    assert fitted["knee_v_low"] == pytest.approx(0.1, rel=0.03)


def test_output_fit_refuses_a_short_sweep():
    sweeps = sweeps_of(KNOWN)
    first = sweeps["lp"][0]
    sweeps["lp"][0] = model.Sweep(first.supply, *(values[:10] for values in first[1:]))
    with pytest.raises(model.ModelError, match="too few"):
        model.fit_output(sweeps, 1.65, SHIELD)


def test_output_fit_refuses_a_dead_output():
    sweeps = sweeps_of(KNOWN)
    current = sweeps["fr"][1].current.copy()
    current[30] = 0.0
    sweeps["fr"][1] = sweeps["fr"][1]._replace(current=current)
    with pytest.raises(model.ModelError, match="non-positive"):
        model.fit_output(sweeps, 1.65, SHIELD)


# ----------------------------------------------------------------------------
# Off current of the low-power range
# ----------------------------------------------------------------------------

BANK_TEMPS = np.arange(-40.0, 125.1, 15.0)


def ranges_over_temperature(off_current, off_tc):
    drift = 1 - 3e-7 * (BANK_TEMPS - 27) ** 2
    full = 10.66e-6 * drift
    low = 0.1 * full + off_current * np.exp(off_tc * (BANK_TEMPS - 27))
    return full, low


def test_off_current_fit_returns_a_known_leakage():
    tc = float(np.geomspace(0.01, 0.3, 241)[160])
    full, low = ranges_over_temperature(1.4e-12, tc)
    off_current, off_tc = model.fit_off_current(BANK_TEMPS, full, low)
    assert off_tc == pytest.approx(tc, rel=1e-9)
    assert off_current == pytest.approx(1.4e-12, rel=1e-6)


def test_off_current_fit_takes_out_the_drift_both_ranges_share():
    full, low = ranges_over_temperature(0.0, 0.0)
    assert model.fit_off_current(BANK_TEMPS, full, low) == (0.0, 0.0)


def test_off_current_fit_refuses_a_dead_range():
    full, low = ranges_over_temperature(1.4e-12, 0.06)
    low[3] = 0.0
    with pytest.raises(model.ModelError, match="positive finite"):
        model.fit_off_current(BANK_TEMPS, full, low)


def test_off_current_fit_refuses_too_few_points():
    full, low = ranges_over_temperature(1.4e-12, 0.06)
    with pytest.raises(model.ModelError, match="six or more"):
        model.fit_off_current(BANK_TEMPS[:5], full[:5], low[:5])


# ----------------------------------------------------------------------------
# Shield of the bank
# ----------------------------------------------------------------------------

BANK = """* cells
.subckt sb_bank vdd vss iref vcn vcn_sw out0 out1 out2 out3
Xref0_cascode iref vcn ref0_drain vss sg13_hv_nmos w=4u l=2u
Xout0_shield out0 vdd out0_stack vss sg13_hv_nmos w=4u l=2u
+ as=1.36p ad=1.36p
Xout0_0_cascode out0_stack vcn out0_0_drain vss sg13_hv_nmos w=4u l=2u
Xout0_1_cascode out0_stack vcn_sw out0_1_drain vss sg13_hv_nmos w=4u l=2u
C1 out0 vss 1f
.ends sb_bank
"""


def test_shield_stack_is_the_far_end_of_the_shield():
    assert model.shield_stack(BANK) == "out0_stack"
    assert model.shield_stack(BANK.replace("out0 vdd out0_stack", "a_12_n4# vdd out0")) == "a_12_n4#"


def test_shield_stack_refuses_a_bank_without_a_shield():
    unshielded = BANK.replace("Xout0_shield out0 vdd out0_stack", "Xout0_shield out1 vdd out1_stack")
    with pytest.raises(model.ModelError, match="not its shield alone"):
        model.shield_stack(unshielded.replace("out0_stack", "out0"))


def test_shield_stack_refuses_a_shield_gate_off_vdd():
    with pytest.raises(model.ModelError, match="not on vdd"):
        model.shield_stack(BANK.replace("out0 vdd out0_stack", "out0 vcn out0_stack"))


def test_shield_stack_refuses_a_netlist_without_the_bank():
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model.shield_stack(BANK.replace("sb_bank", "sb_other"))


# ----------------------------------------------------------------------------
# Range decode and lp pull-down
# ----------------------------------------------------------------------------

def decode(vlp, trip, width):
    low = 0.5 * (1 + np.tanh((vlp - trip) / width))
    return 10e-6 + (1e-6 - 10e-6) * low


def test_lp_fit_returns_trip_and_width():
    vlp = np.arange(1.50, 1.66, 0.0005)
    share, width = model.fit_lp(vlp, decode(vlp, 1.58, 0.004), 3.3, 10e-6, 1e-6)
    assert share == pytest.approx(1.58 / 3.3, rel=1e-4)
    assert width == pytest.approx(0.004, rel=0.02)


def test_lp_fit_floors_a_step_at_the_grid():
    vlp = np.arange(1.50, 1.66, 0.0005)
    _, width = model.fit_lp(vlp, decode(vlp, 1.5801, 1e-6), 3.3, 10e-6, 1e-6)
    assert width == pytest.approx(0.0005)


def test_lp_fit_refuses_a_sweep_off_the_step():
    vlp = np.arange(1.50, 1.56, 0.0005)
    with pytest.raises(model.ModelError, match="span"):
        model.fit_lp(vlp, decode(vlp, 1.58, 0.004), 3.3, 10e-6, 1e-6)


def test_lp_window_finds_the_coarse_step():
    vlp = np.arange(0.0, 3.301, 0.02)
    low, high = model.lp_window(vlp, decode(vlp, 1.571, 1e-4))
    assert low < 1.571 < high
    assert high - low == pytest.approx(0.06)


def test_lp_window_refuses_a_range_that_never_changes():
    vlp = np.arange(0.0, 3.301, 0.02)
    with pytest.raises(model.ModelError, match="does not change"):
        model.lp_window(vlp, np.full(vlp.size, 10e-6))


def test_lp_window_refuses_two_crossings():
    vlp = np.arange(0.0, 3.301, 0.02)
    out = decode(vlp, 1.0, 1e-4)
    out[vlp > 2.0] = 10e-6
    out[-1] = 1e-6
    with pytest.raises(model.ModelError, match="crosses"):
        model.lp_window(vlp, out)


def test_pull_fit_returns_ratio_and_voltage():
    vlp = np.arange(0.0, 3.301, 0.02)
    pull = 0.26e-6 * np.tanh(vlp / 0.24)
    ratio, voltage = model.fit_pull(vlp, pull, 9.84e-6)
    assert ratio == pytest.approx(0.26e-6 / 9.84e-6, rel=1e-6)
    assert voltage == pytest.approx(0.24, rel=0.01)


# ----------------------------------------------------------------------------
# Resistor string of the core
# ----------------------------------------------------------------------------

CORE = """* cells
.subckt sb_core vdd vss vr pg pc
X1 vr r1 vss rppd l=45.55u
+ w=1u
X2 r1 r2 vss rppd l=45.55u w=1u
X3 r2 r3 vss rhigh l=4u w=1u
X4 r3 vss vss rhigh l=4u w=1u
X5 vss vss vss rppd l=45.55u w=1u
X6 pg g2 vr vss sg13_hv_nmos w=40u l=1u
.ends sb_core
.subckt other a b
X9 a b a rhigh l=4u w=1u
.ends other
"""


def subcircuit(text, name):
    lines = text.splitlines()
    start = lines.index(f".subckt {name} vr vss")
    return lines[start + 1:lines.index(f".ends {name}")]


def test_string_keeps_every_segment_once():
    text, kinds = model.resistor_string(CORE)
    assert kinds == ["rppd", "rhigh"]
    assert subcircuit(text, "sb_string") == [
        "X1 vr r1 vss rppd l=45.55u w=1u", "X2 r1 r2 vss rppd l=45.55u w=1u",
        "X3 r2 r3 vss rhigh l=4u w=1u", "X4 r3 vss vss rhigh l=4u w=1u"]


def test_each_kind_alone_shorts_the_other():
    text, _ = model.resistor_string(CORE)
    rppd = subcircuit(text, "sb_rppd")
    assert "X1 vr r1 vss rppd l=45.55u w=1u" in rppd
    assert "Vshort2 r2 r3 0" in rppd and "Vshort3 r3 vss 0" in rppd
    rhigh = subcircuit(text, "sb_rhigh")
    assert "Vshort0 vr r1 0" in rhigh and "X3 r2 r3 vss rhigh l=4u w=1u" in rhigh


def test_string_leaves_out_shorted_dummies_and_other_cells():
    text, _ = model.resistor_string(CORE)
    assert "X5" not in text and "X9" not in text and "X6" not in text


def test_a_core_of_rppd_alone_has_no_rhigh_part():
    text, kinds = model.resistor_string(CORE.replace("rhigh", "rppd"))
    assert kinds == ["rppd"]
    assert ".subckt sb_rhigh vr vss" not in text
    assert "Vshort" not in "\n".join(subcircuit(text, "sb_rppd"))


def test_string_refuses_a_core_without_resistors():
    with pytest.raises(model.ModelError, match="no rppd or rhigh"):
        model.resistor_string(CORE.replace("rhigh", "rfoo").replace("rppd", "rfoo"))


def test_string_refuses_a_netlist_without_the_core():
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model.resistor_string(CORE.replace("sb_core", "sb_other"))


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

def test_missing_output_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_sweep(tmp_path / "absent.raw", "temp-sweep", ["out0"])


@pytest.mark.parametrize("case", ["garbled_header.raw", "truncated.raw", "non_numeric.raw", "nan.raw"])
def test_garbled_output_fails(case):
    with pytest.raises(model.ModelError):
        model.read_sweep(CASES / case, None, ["out0"])


def test_output_without_the_vector_fails():
    with pytest.raises(model.ModelError, match="no vector"):
        model.read_sweep(CASES / "tc_linear.raw", "temp-sweep", ["core_vgs1"])


def test_output_with_the_wrong_scale_fails():
    with pytest.raises(model.ModelError, match="scale"):
        model.read_sweep(CASES / "tc_linear.raw", "v-sweep", ["out0"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("deck, reason", [
    ("* bad include\n.include absent.spice\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", "failed"),
    ("* unknown model parameter\nV1 a 0 1\nD1 a 0 dmod\n.model dmod d (nosuch=1)\n"
     ".control\nop\n.endc\n.end\n", "unrecognized parameter"),
])
def test_a_failed_simulation_fails(tmp_path, deck, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.run_deck(tmp_path, "broken", deck)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_agreement_takes_the_worst_point_in_either_order():
    transistors = np.array([[10e-6, 10e-6, 10e-6], [1e-6, 1e-6, 1e-6]])
    pins = np.full(transistors.shape, 2.0)
    model_low = transistors * np.array([[1.0, 0.99, 1.0], [1.0, 1.0, 1.005]])
    assert model.relative_error(model_low, transistors, pins) == pytest.approx(1.0)
    model_high = transistors * np.array([[1.0, 1.005, 1.0], [1.0, 1.0, 0.99]])
    assert model.relative_error(model_high, transistors, pins) == pytest.approx(1.0)


def test_agreement_ignores_points_below_0v8():
    transistors = np.full((1, 3), 10e-6)
    pins = np.array([[0.5, 0.8, 2.0]])
    assert model.relative_error(transistors * [[0.5, 1.001, 1.0]], transistors, pins) == pytest.approx(0.1)


def test_knee_error_looks_only_from_0v2_to_0v8():
    transistors = np.full((1, 4), 10e-6)
    pins = np.array([[0.1, 0.2, 0.75, 0.8]])
    assert model.knee_error(transistors * [[0.5, 1.01, 0.98, 0.5]], transistors, pins) == pytest.approx(2.0)


def test_compliance_spread_from_0v8_to_vdd_over_the_middle():
    voltage = np.round(np.arange(0.0, 3.3001, 0.05), 10)
    first = 1.0 + 0.001 * voltage
    second = 1.0 - 0.002 * voltage
    second[voltage < 0.8] = 0.0
    spread = model.compliance_spread(voltage, [first, second], 3.3)
    assert spread == pytest.approx(100 * 0.002 * 2.5 / (1 - 0.002 * 1.65), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_change_keeps_its_sign(sign):
    vdd = np.arange(3.0, 3.601, 0.05)
    current = 1e-5 * (1 + sign * 1e-4 * (vdd - 3.3))
    nominal = int(np.argmin(np.abs(vdd - 3.3)))
    assert model.signed_change([current, current], nominal) == pytest.approx(sign * 0.006, rel=1e-6)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

sys.path.insert(0, str(CASES))
import make_wake_cases  # noqa: E402

WAKE_TAU = make_wake_cases.TAU


@pytest.fixture(scope="module")
def wake_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake_cases")
    make_wake_cases.main(folder)
    return folder


def lagged_wake(tau, step=0.1e-6, onset=model.WAKE_ONSET):
    """pd falling at 1 us and one output following a first-order line by
    the sink's square law."""
    time = np.round(np.arange(0.0, 11.0001e-6, step), 12)
    time = np.insert(time, int(round(1e-6 / step)) + 1, 1.001e-6)
    pd = np.where(time <= 1e-6, 3.3, 0.0)
    line = np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / tau), 0.0)
    drive = np.clip((line - onset) / (1 - onset), 0.0, None)
    return time, pd, 10e-6 * drive ** 2


@pytest.mark.parametrize("tau", [0.3e-6, 0.7e-6, 1.1e-6])
def test_wake_fit_returns_a_known_time_constant(tau):
    time, pd, current = lagged_wake(tau)
    times = model.wake_times(time, pd, [current], 3.3, 5e-6)
    assert model.fit_wake(times["settled"]) == pytest.approx(tau, rel=0.02)


def test_wake_half_time_follows_the_shape():
    time, pd, current = lagged_wake(0.7e-6, step=0.01e-6)
    times = model.wake_times(time, pd, [current], 3.3, 5e-6)
    assert times["half"] == pytest.approx(0.7e-6 * model.onset_time(0.5), rel=0.01)
    assert times["settled"] == pytest.approx(0.7e-6 * model.onset_time(0.9), rel=0.01)


def test_wake_takes_the_latest_output():
    time, pd, early = lagged_wake(0.5e-6)
    _, _, late = lagged_wake(0.9e-6)
    times = model.wake_times(time, pd, [early, late, early], 3.3, 5e-6)
    assert model.fit_wake(times["settled"]) == pytest.approx(0.9e-6, rel=0.02)


def test_wake_overshoot_counts_until_back_inside_the_band():
    time, pd, current = lagged_wake(0.5e-6)
    bump = (time > 5e-6) & (time < 6e-6)
    current[bump] *= 1.15
    times = model.wake_times(time, pd, [current], 3.3, 5e-6)
    assert times["settled"] == pytest.approx(6e-6 - 1e-6, abs=0.11e-6)


def test_wake_run_from_file_gives_both_time_constants(tmp_path, wake_cases):
    shutil.copy(wake_cases / "wake_synthetic.raw", tmp_path / "wake_transistors.raw")
    params = model.fit_wake_run(tmp_path, 3.3)
    for copy, tau in WAKE_TAU.items():
        assert params[f"wake_tau_{copy}"] == pytest.approx(tau, rel=0.02)
    assert params["down_current"] == pytest.approx(2.0e-9, rel=1e-6)


def test_missing_wake_run_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.fit_wake_run(tmp_path, 3.3)


@pytest.mark.parametrize("case", ["wake_truncated.raw", "garbled_header.raw", "tc_linear.raw"])
def test_garbled_wake_run_fails(tmp_path, wake_cases, case):
    source = wake_cases / case if case.startswith("wake_") else CASES / case
    shutil.copy(source, tmp_path / "wake_transistors.raw")
    with pytest.raises(model.ModelError):
        model.fit_wake_run(tmp_path, 3.3)


def test_wake_run_without_a_pd_edge_fails(tmp_path, wake_cases):
    shutil.copy(wake_cases / "wake_no_edge.raw", tmp_path / "wake_transistors.raw")
    with pytest.raises(model.ModelError, match="never falls"):
        model.fit_wake_run(tmp_path, 3.3)


def test_wake_edge_at_the_wrong_time_fails():
    time, pd, current = lagged_wake(0.5e-6)
    pd = np.where(time <= 3e-6, 3.3, 0.0)
    with pytest.raises(model.ModelError, match="not at 1 us"):
        model.wake_times(time, pd, [current], 3.3, 5e-6)


def test_wake_of_a_dead_output_fails():
    time, pd, current = lagged_wake(0.5e-6)
    with pytest.raises(model.ModelError, match="not running"):
        model.wake_times(time, pd, [current * 1e-3], 3.3, 5e-6)


def test_wake_too_near_the_end_of_the_run_fails():
    time, pd, current = lagged_wake(2.2e-6)
    with pytest.raises(model.ModelError, match="too near the end"):
        model.wake_times(time, pd, [current], 3.3, 5e-6)


def test_wake_with_a_value_that_is_not_finite_fails():
    time, pd, current = lagged_wake(0.5e-6)
    current[50] = math.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.wake_times(time, pd, [current], 3.3, 5e-6)


def test_negative_power_down_current_fails():
    with pytest.raises(model.ModelError, match="negative"):
        model.fit_power_down({"full": np.array([-1e-9, 5e-5]), "low": np.array([2e-9, 5e-5])})


# ----------------------------------------------------------------------------
# Sweep order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, command", [
    ("27", "dc temp -40.0 125.0 5.0"),
    ("-40", "dc temp -40.0 125.0 5.0"),
    ("125", "dc temp 125.0 -40.0 -5.0"),
])
def test_temperature_sweep_starts_nearer_the_corner(monkeypatch, corner, command):
    monkeypatch.setenv("SIGNOFF_TEMP", corner)
    assert model.temperature_sweep((-40.0, 125.0, 5.0)) == command


def test_falling_sweep_is_read_in_rising_order(tmp_path):
    names = [f"out{k}" for k in range(model.OUTPUTS)] + [f"pin{k}" for k in range(model.OUTPUTS)] + ["supply"]
    lines = ["Title: falling temperature sweep", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 3", "Variables:", "\t0\ttemp-sweep\ttemp-sweep"]
    lines += [f"\t{index + 1}\t{name}\tcurrent" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, temp in enumerate((125.0, 40.0, -40.0)):
        lines.append(f" {index}\t{temp:.6e}")
        lines += [f"\t{1e-5 * (1 + 1e-4 * temp):.9e}" for _ in names]
    (tmp_path / "falling.raw").write_text("\n".join(lines) + "\n")
    scale, currents, _, _ = model.read_outputs(tmp_path / "falling.raw", "temp-sweep")
    assert list(scale) == [-40.0, 40.0, 125.0]
    assert np.all(np.diff(currents[0]) > 0)

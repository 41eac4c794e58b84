# ----------------------------------------------------------------------------
# test_plots.py   datasheet curve scripts: inputs read and refused
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

PLOTS = Path(__file__).resolve().parents[1] / "plots"
CORNERS = ("tt", "slow_cold", "fast_hot")


def draw(script, *arguments):
    return subprocess.run([sys.executable, str(PLOTS / script), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# Model curves
# ----------------------------------------------------------------------------

def write_curves(folder, corner, bad_row=None):
    path = folder / corner / "model_curves.csv"
    path.parent.mkdir(parents=True)
    lines = ["sweep,range,x,output,transistors_a,model_a"]
    for range_name in ("fr", "lp"):
        scale = 1.0 if range_name == "fr" else 0.1
        for temp in range(-40, 126, 5):
            lines.append(f"temperature,{range_name},{temp},0,{9.8e-6 * scale},{9.81e-6 * scale}")
        for step in range(67):
            voltage = 0.05 * step
            lines.append(f"output,{range_name},{voltage:.2f},0,{9.8e-6 * scale * min(1, voltage / 0.3)},"
                         f"{9.8e-6 * scale * min(1, voltage / 0.31)}")
    if bad_row:
        lines.append(bad_row)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_record(folder, corner):
    path = folder / f"model_{corner}.csv"
    lines = [f"# {corner}: written by make model-records (benches/model.py --records)",
             "sweep,range,x,source,out0_a"]
    for step in range(91):
        lines.append(f"supply,fr,{2.7 + 0.01 * step:.2f},model,9.8e-06")
    for supply in (2.7, 3.0, 3.3, 3.6):
        lines.append(f"supply,fr,{supply},transistors,9.8e-06")
    path.write_text("\n".join(lines) + "\n")
    return path


def model_arguments(folder, curves, records):
    return ["--temperature", folder / "t.png", "--supply", folder / "s.png", "--compliance", folder / "c.png",
            "--records", *records, "--curves", *curves]


def test_model_curves_are_drawn(tmp_path):
    curves = [write_curves(tmp_path, corner) for corner in CORNERS]
    records = [write_record(tmp_path, corner) for corner in CORNERS]
    run = draw("model.py", *model_arguments(tmp_path, curves, records))
    assert run.returncode == 0, run.stderr
    for name in ("t.png", "s.png", "c.png"):
        assert (tmp_path / name).stat().st_size > 10000


def test_model_curves_refuse_a_missing_file(tmp_path):
    records = [write_record(tmp_path, corner) for corner in CORNERS]
    run = draw("model.py", *model_arguments(tmp_path, [tmp_path / "tt" / "model_curves.csv"], records))
    assert run.returncode != 0
    assert "cannot read" in run.stderr


@pytest.mark.parametrize("bad_row", ["temperature,fr,30,0,nan,1e-5", "temperature,fr,30,0,abc,1e-5"])
def test_model_curves_refuse_a_garbled_value(tmp_path, bad_row):
    curves = [write_curves(tmp_path, "slow_cold", bad_row)]
    records = [write_record(tmp_path, "slow_cold")]
    run = draw("model.py", *model_arguments(tmp_path, curves, records))
    assert run.returncode != 0


def test_model_curves_refuse_wrong_columns(tmp_path):
    path = write_curves(tmp_path, "slow_cold")
    path.write_text(path.read_text().replace("transistors_a", "current"))
    run = draw("model.py", *model_arguments(tmp_path, [path], [write_record(tmp_path, "slow_cold")]))
    assert run.returncode != 0
    assert "unexpected columns" in run.stderr


def test_model_curves_refuse_a_record_without_transistor_points(tmp_path):
    record = write_record(tmp_path, "slow_cold")
    record.write_text("\n".join(line for line in record.read_text().splitlines()
                                if "transistors" not in line) + "\n")
    run = draw("model.py", *model_arguments(tmp_path, [write_curves(tmp_path, "slow_cold")], [record]))
    assert run.returncode != 0


# ----------------------------------------------------------------------------
# Noise spectrum
# ----------------------------------------------------------------------------

def write_spectrum(path, low_value="1.0e-12"):
    lines = [" frequency full_density low_density"]
    for decade in range(8):
        lines.append(f" {10.0 ** decade:.4e} 2.0e-12 {low_value}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_spectrum_is_drawn(tmp_path):
    run = draw("noise.py", write_spectrum(tmp_path / "noise.txt"), tmp_path / "noise.png")
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "noise.png").stat().st_size > 10000


@pytest.mark.parametrize("low_value", ["-1.0e-12", "nan", "0"])
def test_noise_spectrum_refuses_a_bad_point(tmp_path, low_value):
    run = draw("noise.py", write_spectrum(tmp_path / "noise.txt", low_value), tmp_path / "noise.png")
    assert run.returncode != 0


def test_noise_spectrum_refuses_a_missing_file(tmp_path):
    run = draw("noise.py", tmp_path / "absent.txt", tmp_path / "noise.png")
    assert run.returncode != 0
    assert not (tmp_path / "noise.png").exists()


# ----------------------------------------------------------------------------
# Mismatch histogram, start-up and toggle
# ----------------------------------------------------------------------------

PAIRS = (0.5, -0.3, 0.1, -0.8, 0.6, 0.2)


def write_mismatch_run(folder, pairs=PAIRS, reported=None):
    for seed, value in enumerate(pairs, start=1):
        sample = folder / "spec" / "mismatch" / f"tt_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "run.sp").write_text(f"* run at tt, 3.3 V, 27 C\n.option seed={seed} reltol=1e-4\n")
        (sample / "cells.spice").write_text("* The cells of bench mismatch\n* sb_bank, extracted by Magic\n")
        (sample / "run.log").write_text(f"pair_pct = {value}\n")
    if reported is not None:
        (folder / "spec" / "values.csv").write_text(
            f"row,where,value\nmismatch,tt sigma of 6 samples,{reported}\n")
    return folder


def test_mismatch_histogram_is_drawn(tmp_path):
    run = write_mismatch_run(tmp_path / "run", reported=float(__import__("numpy").std(PAIRS, ddof=1)))
    done = draw("mismatch.py", run, tmp_path / "mismatch.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "mismatch.png").stat().st_size > 10000


def test_mismatch_histogram_refuses_a_sigma_that_differs_from_signoff(tmp_path):
    run = write_mismatch_run(tmp_path / "run", reported=0.9)
    done = draw("mismatch.py", run, tmp_path / "mismatch.png")
    assert done.returncode != 0
    assert "differs" in done.stderr


def test_mismatch_histogram_refuses_a_sample_without_its_figure(tmp_path):
    run = write_mismatch_run(tmp_path / "run")
    (run / "spec" / "mismatch" / "tt_sample_3" / "run.log").write_text("pair_pct = failed\n")
    done = draw("mismatch.py", run, tmp_path / "mismatch.png")
    assert done.returncode != 0


@pytest.mark.parametrize("script, inputs", [
    ("mismatch.py", ["absent"]),
    ("toggle.py", ["absent/toggle.raw"]),
    ("startup.py", ["absent/startup.raw", "absent/startup.raw"]),
    ("wakeup.py", ["absent/wakeup_trace.raw"]),
])
def test_curves_refuse_a_missing_run(tmp_path, script, inputs):
    done = draw(script, *[tmp_path / name for name in inputs], tmp_path / "picture.png")
    assert done.returncode != 0
    assert not (tmp_path / "picture.png").exists()


def test_toggle_refuses_a_garbled_raw_file(tmp_path):
    folder = tmp_path / "toggle" / "tt"
    folder.mkdir(parents=True)
    (folder / "toggle.raw").write_text("Title: toggle\nNo. Variables: x\n")
    done = draw("toggle.py", folder / "toggle.raw", tmp_path / "picture.png")
    assert done.returncode != 0


# ----------------------------------------------------------------------------
# Wake-up path
# ----------------------------------------------------------------------------

TRACE_NAMES = ("v(pd)", "v(down)", "v(sense)", "v(pg)", "v(pc)", "v(vcn_sw)", "v(supply)", "i(out0)")


def write_trace_run(folder, settle_us):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at ss, 3 V, 125 C\n")
    (folder / "cells.spice").write_text("* The cells of bench wakeup_trace\n* sb_startup, extracted by Magic\n")
    (folder / "run.log").write_text(f"tout0_us = {settle_us}\n")

    # pd falls at 20 us and out0 rises from settle_us - 1 us to settle_us after it
    times = [step * 0.1e-6 for step in range(321)]
    lines = ["Title: * run at ss, 3 v, 125 c", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(TRACE_NAMES) + 1}", f"No. Points: {len(times)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(TRACE_NAMES, start=1)]
    lines.append("Values:")
    for point, time in enumerate(times):
        after = (time - 20e-6) * 1e6
        high = 3.0 if after < 0 else 0.0
        rising = min(1.0, max(0.0, after - settle_us + 1))
        values = (high, high, 0.0, 3.0 - rising, 3.0 - 1.5 * rising, 1.2 * rising, 3.0, 9.2e-6 * rising)
        lines.append(f" {point}\t{time:.6e}")
        lines += [f"\t{value:.6e}" for value in values]
    (folder / "wakeup_trace.raw").write_text("\n".join(lines) + "\n")
    return folder / "wakeup_trace.raw"


def test_wakeup_path_is_drawn(tmp_path):
    before = write_trace_run(tmp_path / "before" / "slow_cold", 7.6)
    after = write_trace_run(tmp_path / "after" / "slow_cold", 3.6)
    done = draw("wakeup_path.py", before, after, tmp_path / "wakeup_path.png")
    assert done.returncode == 0, done.stderr
    assert 10000 < (tmp_path / "wakeup_path.png").stat().st_size < 80000


def test_wakeup_path_refuses_a_missing_run(tmp_path):
    after = write_trace_run(tmp_path / "after" / "slow_cold", 3.6)
    done = draw("wakeup_path.py", tmp_path / "absent" / "wakeup_trace.raw", after, tmp_path / "wakeup_path.png")
    assert done.returncode != 0
    assert not (tmp_path / "wakeup_path.png").exists()


def test_wakeup_path_refuses_a_garbled_raw_file(tmp_path):
    before = write_trace_run(tmp_path / "before" / "slow_cold", 7.6)
    after = write_trace_run(tmp_path / "after" / "slow_cold", 3.6)
    after.write_text(after.read_text().replace("v(vcn_sw)", "v(vcn)"))
    done = draw("wakeup_path.py", before, after, tmp_path / "wakeup_path.png")
    assert done.returncode != 0
    assert "no vector v(vcn_sw)" in done.stderr


# ----------------------------------------------------------------------------
# Wake-up curve
# ----------------------------------------------------------------------------

def test_wakeup_is_drawn(tmp_path):
    trace = write_trace_run(tmp_path / "run" / "tt", 3.1)
    done = draw("wakeup.py", trace, tmp_path / "wakeup.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "wakeup.png").stat().st_size > 10000


@pytest.mark.parametrize("printed", ["", "tout0_us = nan\n", "tout0_us = failed\n"])
def test_wakeup_refuses_a_run_without_its_time(tmp_path, printed):
    trace = write_trace_run(tmp_path / "run" / "tt", 3.1)
    (trace.parent / "run.log").write_text(printed)
    done = draw("wakeup.py", trace, tmp_path / "wakeup.png")
    assert done.returncode != 0
    assert "no tout0_us" in done.stderr
    assert not (tmp_path / "wakeup.png").exists()


def test_wakeup_refuses_a_pd_that_never_falls(tmp_path):
    trace = write_trace_run(tmp_path / "run" / "tt", 3.1)
    lines = trace.read_text().splitlines()
    start = lines.index("Values:") + 1
    width = len(TRACE_NAMES) + 1
    for point in range(start, len(lines), width):
        lines[point + 1] = "\t3.000000e+00"
    trace.write_text("\n".join(lines) + "\n")
    done = draw("wakeup.py", trace, tmp_path / "wakeup.png")
    assert done.returncode != 0
    assert "pd does not fall" in done.stderr

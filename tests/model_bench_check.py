#!/usr/bin/env python3
"""Checks of the model bench's measurements and of the model's equations against them."""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402

passed = 0
failed = 0


def result(ok, name):
    global passed, failed
    if ok:
        passed += 1
        print(f"pass: {name}")
    else:
        failed += 1
        print(f"FAIL: {name}")


def raises(function, *args):
    try:
        function(*args)
    except bench.BenchError:
        return True
    return False


REQUIRED = ["step_mv", "rfin_mv", "rise_us", "fall_us"]
VT27 = bench.BOLTZMANN_OVER_Q * 300.15

# Figure lines
figures = bench.parse_figures((CASES / "model_figures_known.txt").read_text(), REQUIRED)
result(figures["step_mv"] == 1.25 and figures["fall_us"] == -0.2 and figures["rfin_mv"] == 15.5,
       "figures: known values and sign")
result(raises(bench.parse_figures, (CASES / "model_figures_garbled.txt").read_text(), REQUIRED),
       "figures: garbled number fails")
result(raises(bench.parse_figures, (CASES / "model_figures_missing.txt").read_text(), REQUIRED),
       "figures: missing figure fails")

# Detector law fit on steps made by a known law
amplitudes = [0.005, 0.030, 0.055]
steps = [bench.law_mv(a, 1.3, 0.6, VT27) for a in amplitudes]
n, gain, residual = bench.fit_law(amplitudes, steps, VT27)
result(abs(n / 1.3 - 1) < 0.01 and abs(gain / 0.6 - 1) < 0.01 and residual < 0.01,
       f"law fit: n {n:.4f} gain {gain:.4f} from 1.3 and 0.6")
n_reversed, gain_reversed, _ = bench.fit_law(amplitudes[::-1], steps[::-1], VT27)
result(abs(n_reversed - n) < 1e-6 and abs(gain_reversed - gain) < 1e-6, "law fit: order of levels")
doubled = [2 * s for s in steps]
_, gain_doubled, _ = bench.fit_law(amplitudes, doubled, VT27)
result(abs(gain_doubled / gain - 2) < 0.01, "law fit: twice the step gives twice the gain")
result(raises(bench.fit_law, amplitudes, [steps[0], -steps[1], steps[2]], VT27),
       "law fit: negative step fails")
result(raises(bench.fit_law, amplitudes[:1], steps[:1], VT27), "law fit: one level fails")

# Level between two runs, exact for a power law
def square(dbm):
    return 10 ** ((dbm + 51.0) / 10.0)


level = bench.interpolate_level(-52.0, square(-52.0), -50.0, square(-50.0))
result(abs(level + 51.0) < 1e-9, f"interpolation: {level:.6f} dBm for -51")
result(raises(bench.interpolate_level, -50.0, square(-50.0), -52.0, square(-52.0)),
       "interpolation: swapped bracket fails")
result(raises(bench.interpolate_level, -56.0, square(-56.0), -53.0, square(-53.0)),
       "interpolation: no bracket fails")

# Bisection of the transistors' level on a square law with its 1 mV step at -51 dBm
calls = []


def square_runs(levels):
    calls.append(list(levels))
    return [square(dbm) for dbm in levels]


level, bracket = bench.find_level(square_runs, -51.2)
result(abs(level + 51.0) < 1e-9 and bracket == 0.5 and calls == [[-51.45, -50.95]],
       f"bisection: {level:.4f} dBm for -51 from -51.2 in one round of two runs ({calls})")
calls.clear()
level, bracket = bench.find_level(square_runs, -50.7)
result(abs(level + 51.0) < 1e-9 and bracket <= 0.5 and calls[1] == [-52.95],
       f"bisection: {level:.4f} dBm for -51 from -50.7, the bracket widened downwards to {bracket} dB")
calls.clear()
level, bracket = bench.find_level(square_runs, -54.0)
result(abs(level + 51.0) < 1e-9 and bracket <= 0.5 and calls[1:3] == [[-51.75], [-49.75]],
       f"bisection: {level:.4f} dBm for -51 from -54, the bracket widened upwards ({calls})")
calls.clear()
level, bracket = bench.find_level(square_runs, -48.0)
result(abs(level + 51.0) < 1e-9 and bracket <= 0.5 and calls[1:3] == [[-50.25], [-52.25]],
       f"bisection: {level:.4f} dBm for -51 from -48, the bracket widened downwards ({calls})")
result(raises(bench.find_level, lambda levels: [0.5 for _ in levels], -51.0),
       "bisection: a detector that never reaches 1 mV fails")

# Extrapolation to zero time step, exact for an error linear in the step
def linear_law(step_ps):
    return 0.7 + 0.01 * step_ps


result(abs(bench.extrapolate(linear_law(5.0), linear_law(10.0)) - 0.7) < 1e-12,
       "extrapolation: 0.7 mV from a step that grows by 0.01 mV a ps")
result(abs(bench.extrapolate(linear_law(10.0), linear_law(5.0)) - 0.85) < 1e-12,
       "extrapolation: the runs swapped give another step")

# Convergence figure: known steps, both signs, and a step that is not positive
check_mv, error_pct = bench.convergence({"step_mv": 1.01, "fine_mv": 1.2}, {"step_mv": 1.1})
result(abs(check_mv - 1.0) < 1e-12 and abs(error_pct - 1.0) < 1e-9,
       f"convergence: +1% from 1.01 mV against 1.00 mV ({error_pct:.4f})")
check_mv, error_pct = bench.convergence({"step_mv": 0.99, "fine_mv": 1.2}, {"step_mv": 1.1})
result(abs(error_pct + 1.0) < 1e-9, f"convergence: -1% from 0.99 mV against 1.00 mV ({error_pct:.4f})")
result(raises(bench.convergence, {"step_mv": 1.0, "fine_mv": 1.2}, {"step_mv": 0.5}),
       "convergence: a checked step below zero fails")

# The detector runs through a simulator whose step follows 0.5 + 0.01 h + 0.001 h^2 mV
with tempfile.TemporaryDirectory() as folder:
    fake = Path(folder) / "bin"
    fake.mkdir()
    (fake / "ngspice").symlink_to(CASES / "model_fake_ngspice_law.sh")
    header = Path(folder) / "header.spice"
    header.write_text("* empty\n")
    original_path = os.environ["PATH"]
    os.environ["PATH"] = f"{fake}:{original_path}"
    try:
        runner = bench.Runner(Path(folder), header, header)
        levels, half = runner.detectors([-50.0], extra=[(-50.0, bench.CHECK_PS, 0.0)])
        h = bench.STEP_PS
        law = lambda step: 0.5 + 0.01 * step + 0.001 * step * step  # noqa: E731
        want = 2.0 * law(h) - law(2.0 * h)
        result(abs(levels[0]["step_mv"] - want) < 1e-6 and abs(levels[0]["rfin_mv"] - (10.0 + h)) < 1e-6,
               f"detector runs: step {levels[0]['step_mv']:.6f} mV against {want:.6f}, RF_IN from the finer run")
        _, error_pct = bench.convergence(levels[0], half[0])
        want_half = 2.0 * law(h / 2.0) - law(h)
        want_pct = 100.0 * (want - want_half) / want_half
        result(abs(error_pct - want_pct) < 1e-4 and want_pct < -1.0,
               f"detector runs: convergence {error_pct:.4f}% against {want_pct:.4f}%")
    finally:
        os.environ["PATH"] = original_path

# Fall slew from a known fall
measured = bench.fall_time(30.0, 0.05, 150.0)
slew = bench.fit_slew(30.0, measured, 150.0)
result(abs(slew / 0.05 - 1) < 0.01, f"slew fit: {slew:.4f} V/us from 0.05")
result(bench.fit_slew(3.0, 150.0, 150.0) == 100.0, "slew fit: unlimited fall")


# The model's equations against the bench's own law
def run_model(top, params, *extra):
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "model.vvp"
        sources = [str(ROOT / f"tb/{top}.sv")] + [str(p) for p in bench.MODEL_SOURCES]
        build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + sources,
                               capture_output=True, text=True)
        if build.returncode != 0:
            return 99, build.stderr
        run = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", *extra],
                             capture_output=True, text=True, timeout=300)
        return run.returncode, run.stdout + run.stderr


status, log = run_model("model_level_tb", CASES / "model_params_known.params")
low, high = -80.0, -20.0
for _ in range(60):
    middle = (low + high) / 2
    if bench.law_mv(10.0 * bench.emf_of_dbm(middle), 1.5, 0.5, VT27) < 1.0:
        low = middle
    else:
        high = middle
expected = (low + high) / 2
try:
    found = bench.parse_figures(log, ["rf_1mv_dbm"])["rf_1mv_dbm"]
except bench.BenchError:
    found = float("nan")
result(status == 0 and abs(found - expected) < 0.01,
       f"model: 1 mV level {found:.3f} dBm against {expected:.3f} from the law")

status, log = run_model("model_pattern_tb", CASES / "model_params_known.params")
try:
    errors = bench.parse_figures(log, ["pattern_errors"])["pattern_errors"]
except bench.BenchError:
    errors = -1
result(status == 0 and errors == 0, "model: -45 dBm pattern without error on round numbers")
status, log = run_model("model_pattern_tb", CASES / "model_params_known.params", "+level_dbm=-70")
try:
    errors = bench.parse_figures(log, ["pattern_errors"])["pattern_errors"]
except bench.BenchError:
    errors = -1
result(status == 0 and errors == 4, f"model: -70 dBm loses the pattern's four ones ({errors:.0f})")

status, _ = run_model("model_level_tb", CASES / "model_params_short.params")
result(status != 0, "model: a missing parameter stops the run")
status, _ = run_model("model_level_tb", CASES / "model_params_unknown.params")
result(status != 0, "model: an unknown parameter stops the run")
status, _ = run_model("model_level_tb", CASES / "model_params_twice.params")
result(status != 0, "model: a parameter given twice in place of a missing one stops the run")
status, _ = run_model("model_level_tb", CASES / "no_such.params")
result(status != 0, "model: a missing parameter file stops the run")

# The noise runs: their figures, a garbled figure and a failed run
with tempfile.TemporaryDirectory() as folder:
    script = Path(folder) / "noise.sh"
    run_folder = Path(folder) / "run"
    run_folder.mkdir()
    original = bench.NOISE_SCRIPT
    bench.NOISE_SCRIPT = script
    try:
        script.write_text("echo track_gain = 64\necho track_mv_rms = 0.1\necho latch_mv_rms = 0.05\n"
                          "echo input_mv_rms = 0.1118\necho integration_ns = 1.4\n")
        noise = bench.NoiseRun(run_folder).figures()
        result(noise["input_mv_rms"] == 0.1118 and noise["track_gain"] == 64, "noise runs: figures read")
        script.write_text("echo track_gain = 64\necho track_mv_rms = 0.1\necho latch_mv_rms = 0.05\n"
                          "echo input_mv_rms = 0.1x\necho integration_ns = 1.4\n")
        result(raises(bench.NoiseRun(run_folder).figures), "noise runs: a garbled total fails")
        script.write_text("echo track_gain = 64\necho track_mv_rms = 0.1\necho latch_mv_rms = 0.05\n"
                          "echo input_mv_rms = 0.1118\necho integration_ns = 1.4\nexit 1\n")
        result(raises(bench.NoiseRun(run_folder).figures), "noise runs: a failed run fails")
    finally:
        bench.NOISE_SCRIPT = original

# The bench itself, on a broken environment and a garbled simulator
with tempfile.TemporaryDirectory() as folder:
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "scripts/model_bench.py")], env=environment,
                         capture_output=True, text=True, cwd=ROOT)
    result(run.returncode != 0, "bench: no signoff environment fails")

    fake = Path(folder) / "bin"
    fake.mkdir()
    (fake / "ngspice").symlink_to(CASES / "model_fake_ngspice.sh")
    header = Path(folder) / "header.spice"
    header.write_text("* empty\n")
    environment.update({"PATH": f"{fake}:{os.environ['PATH']}", "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": folder, "SIGNOFF_TEMP": "27",
                        "SIGNOFF_CORNER": "typical"})
    run = subprocess.run([sys.executable, str(ROOT / "scripts/model_bench.py")], env=environment,
                         capture_output=True, text=True, cwd=ROOT)
    result(run.returncode != 0 and "rf_1mv_error_db" not in run.stdout,
           "bench: a garbled simulator figure fails")

print(f"model: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)

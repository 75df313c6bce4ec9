#!/usr/bin/env python3
"""Model bench: fit the real-number model at one corner and compare it with the transistors."""

import math
import os
import re
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DETECTOR_DECK = ROOT / "benches/model/detector.sp"
PREAMP_DECK = ROOT / "benches/model/preamp.sp"
NOISE_SCRIPT = ROOT / "scripts/input_noise.sh"
MODEL_SOURCES = [ROOT / "model/tavwake_slicer_model.sv", ROOT / "rtl/trim_search.sv"]

# The fit never uses a level near the 1 mV step that it is compared on (about -50 dBm).
FIT_LEVELS_DBM = [-60.0, -45.0, -40.0]
DYNAMICS_LEVEL_DBM = -45.0
SLEW_LEVEL_DBM = -40.0
# The carrier starts after a short baseline at the operating point. The pulse is a whole
# number of carrier cycles, so that the deck's cancelling copy ends the carrier, and the
# step is read over its last 0.2 us. Only the levels whose rise and fall the fit uses run
# on after the carrier.
CARRIER_HZ = 868e6
TON_US = 0.1
PULSE_CYCLES = 651
PULSE_US = PULSE_CYCLES / CARRIER_HZ * 1e6
TAIL_US = 0.5
# The rectified step converges in first order in the time step. Each level runs at a step
# limit and at twice it, and the step is extrapolated to zero step. The check repeats that
# at half the limit, at the low end of the first bracket.
STEP_PS = 5.0
CHECK_PS = STEP_PS / 2.0
BRACKET_DB = 0.25
WIDEN_STEPS = 4
# A 5 ps fit run took 19 minutes in a fully loaded CI run of 821656f, against 5 on a free core.
SPICE_TIMEOUT_S = 3000
NOISE_TIMEOUT_S = 1600
NOISE_FIGURES = ["track_gain", "track_mv_rms", "latch_mv_rms", "input_mv_rms", "integration_ns"]
DECIDE_NS = 20.0
BOLTZMANN_OVER_Q = 8.617333e-5

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def parse_figures(text, required):
    """Figures printed as 'name = number'; every required name must be there and finite."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line: {line.strip()}")
    for name in required:
        if name not in figures:
            raise BenchError(f"no figure {name}")
        if not math.isfinite(figures[name]):
            raise BenchError(f"figure {name} is not finite")
    return figures


def emf_of_dbm(dbm):
    return math.sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0))


def ln_bessel_i0(x):
    if x < 20.0:
        term = 1.0
        total = 1.0
        for k in range(1, 60):
            term *= (x / 2.0) ** 2 / (k * k)
            total += term
        return math.log(total)
    return x - 0.5 * math.log(2.0 * math.pi * x) + math.log(1.0 + 1.0 / (8.0 * x))


def law_mv(amplitude, n, gain, vt):
    return 1e3 * gain * vt * ln_bessel_i0(amplitude / (n * vt))


def fit_law(amplitudes, steps_mv, vt):
    """Detector slope factor n and gain by least squares on log(step); gain is closed-form for each n."""
    if len(amplitudes) != len(steps_mv) or len(steps_mv) < 2:
        raise BenchError("fit needs two or more levels")
    if any(step <= 0 for step in steps_mv):
        raise BenchError("fit needs positive steps")

    def best_for(n):
        logs = [math.log(s) - math.log(law_mv(a, n, 1.0, vt)) for a, s in zip(amplitudes, steps_mv)]
        log_gain = sum(logs) / len(logs)
        error = sum((x - log_gain) ** 2 for x in logs)
        return error, math.exp(log_gain)

    low, high = 0.5, 5.0
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(100):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if best_for(first)[0] < best_for(second)[0]:
            high = second
        else:
            low = first
    n = (low + high) / 2.0
    _, gain = best_for(n)
    if n < 0.55 or n > 4.95:
        raise BenchError(f"slope factor {n:.3f} at the end of its search range")
    residual_db = max(abs(20.0 * math.log10(law_mv(a, n, gain, vt) / s))
                      for a, s in zip(amplitudes, steps_mv))
    return n, gain, residual_db


def fall_time(start_mv, slew_v_us, fall_ns):
    """Time for the model's fall to reach 37% of start_mv (1 V/us is 1 mV/ns)."""
    knee_mv = slew_v_us * fall_ns
    level = 0.368 * start_mv
    if start_mv <= knee_mv:
        return fall_ns
    if level >= knee_mv:
        return (start_mv - level) / slew_v_us
    return (start_mv - knee_mv) / slew_v_us + fall_ns * math.log(knee_mv / level)


def fit_slew(start_mv, measured_ns, fall_ns):
    """Sink-limited slew that gives the measured fall; 100 V/us when the fall is not limited."""
    if measured_ns <= fall_ns * 1.02:
        return 100.0
    low, high = 1e-4, 100.0
    if fall_time(start_mv, low, fall_ns) < measured_ns:
        raise BenchError("fall slower than any slew in range")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if fall_time(start_mv, middle, fall_ns) > measured_ns:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def extrapolate(fine_mv, coarse_mv):
    """Step at zero time step from a run at a step limit and one at twice it, for an error
    that grows in proportion to the step."""
    return 2.0 * fine_mv - coarse_mv


def convergence(bench, half):
    """The bench's extrapolated step at one level (a result of Runner.detectors) against the
    one from half its step limits, with half the figures of a run at CHECK_PS: the checked
    step and the difference in percent of it."""
    check_mv = extrapolate(half["step_mv"], bench["fine_mv"])
    if check_mv <= 0.0 or bench["step_mv"] <= 0.0:
        raise BenchError("convergence check needs positive steps")
    return check_mv, 100.0 * (bench["step_mv"] - check_mv) / check_mv


def interpolate_level(low_dbm, low_mv, high_dbm, high_mv, target_mv=1.0):
    """Level for target_mv, linear in dB of the step between two bracketing levels."""
    if not (low_mv < target_mv <= high_mv) or low_dbm >= high_dbm:
        raise BenchError("levels do not bracket the target step")
    low_db = 20.0 * math.log10(low_mv)
    high_db = 20.0 * math.log10(high_mv)
    target_db = 20.0 * math.log10(target_mv)
    return low_dbm + (high_dbm - low_dbm) * (target_db - low_db) / (high_db - low_db)


def find_level(steps_mv, model_dbm):
    """The level of a 1 mV step and the width of its last bracket. steps_mv runs the detector
    at a list of levels side by side and returns their steps. The bracket starts BRACKET_DB
    either side of the model's level and, if it had to be widened, is halved until it is no
    wider than at the start."""
    low, high = model_dbm - BRACKET_DB, model_dbm + BRACKET_DB
    low_mv, high_mv = steps_mv([low, high])
    for _ in range(WIDEN_STEPS):
        if low_mv < 1.0:
            break
        low -= 2.0
        low_mv = steps_mv([low])[0]
    for _ in range(WIDEN_STEPS):
        if high_mv >= 1.0:
            break
        high += 2.0
        high_mv = steps_mv([high])[0]
    if not low_mv < 1.0 <= high_mv:
        raise BenchError(f"no 1 mV step between {low:.2f} and {high:.2f} dBm")
    while high - low > 2.0 * BRACKET_DB + 1e-9:
        middle = (low + high) / 2.0
        middle_mv = steps_mv([middle])[0]
        if middle_mv < 1.0:
            low, low_mv = middle, middle_mv
        else:
            high, high_mv = middle, middle_mv
    return interpolate_level(low, low_mv, high, high_mv), high - low


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.count = 0

    def deck(self, tag, body, params):
        self.count += 1
        deck = self.folder / f"{self.count:02d}_{tag}.sp"
        lines = [f"* model bench run {tag}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        if params:
            lines.append(".param " + " ".join(f"{k}={v}" for k, v in params.items()))
            lines.append(".csparam " + " ".join(f"{k}={{{k}}}" for k in params))
        lines += [f".include {body}", ".end", ""]
        deck.write_text("\n".join(lines))
        return deck

    def run(self, deck, required):
        try:
            # Normal priority, because with every block extracted this bench starts late in a
            # sign-off run and its detector runs decide the wall time.
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder,
                                    capture_output=True, text=True, timeout=SPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name}: ngspice ran past {SPICE_TIMEOUT_S} s")
        log = result.stdout + result.stderr
        deck.with_suffix(".log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{deck.name}: ngspice exited {result.returncode}")
        return parse_figures(log, required)

    def spice(self, tag, body, params, required):
        return self.run(self.deck(tag, body, params), required)

    def detector_runs(self, runs):
        """Detector runs side by side, one ngspice run each: (level in dBm, step limit in ps,
        time after the carrier in us) for each."""
        decks = []
        for dbm, step_ps, tail_us in runs:
            values = {"amp": f"{emf_of_dbm(dbm):.6e}", "fcarrier": f"{CARRIER_HZ:.6g}",
                      "ton": f"{TON_US}u", "tpulse": f"{PULSE_US:.6g}u",
                      "tstop": f"{TON_US + PULSE_US + tail_us:.6g}u", "tstepmax": f"{step_ps:g}p"}
            decks.append(self.deck(f"detector_{-dbm:.3f}dbm_{step_ps:g}ps", DETECTOR_DECK, values))
        required = ["step_mv", "rfin_mv", "rise_us", "fall_us"]
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            pending = [pool.submit(self.run, deck, required) for deck in decks]
            return [job.result() for job in pending]

    def detectors(self, levels, tail_levels=(), extra=()):
        """Each level at STEP_PS and at twice it, side by side, with the step extrapolated to
        zero step; rise, fall and RF_IN come from the finer run. Levels in tail_levels run on
        after the carrier. The runs in extra go beside them, and their figures follow."""
        runs = []
        for dbm in levels:
            runs.append((dbm, STEP_PS, TAIL_US if dbm in tail_levels else 0.0))
            runs.append((dbm, 2.0 * STEP_PS, 0.0))
        figures = self.detector_runs(runs + list(extra))
        results = []
        for index, dbm in enumerate(levels):
            fine, coarse = figures[2 * index], figures[2 * index + 1]
            step = extrapolate(fine["step_mv"], coarse["step_mv"])
            results.append(dict(fine, step_mv=step, fine_mv=fine["step_mv"], coarse_mv=coarse["step_mv"]))
            print(f"# transistors at {dbm:.3f} dBm: step {step:.4f} mV (at {STEP_PS:g} ps "
                  f"{fine['step_mv']:.4f}, at {2.0 * STEP_PS:g} ps {coarse['step_mv']:.4f}), "
                  f"RF_IN {fine['rfin_mv']:.2f} mV", flush=True)
        return results, figures[2 * len(levels):]

    def icarus(self, tag, top, plusargs, required):
        image = self.folder / f"{tag}.vvp"
        sources = [str(ROOT / f"tb/{top}.sv")] + [str(p) for p in MODEL_SOURCES]
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + sources,
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"iverilog {top}: {build.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=self.folder,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        (self.folder / f"{tag}.log").write_text(log)
        if result.returncode != 0 or "FATAL" in log.upper():
            raise BenchError(f"vvp {top} failed: {log.strip()[-300:]}")
        return parse_figures(log, required)


class NoiseRun:
    """The whole input-referred noise (comparator in track, then the latch's S-curve), run
    beside the detector runs in a folder of its own."""

    def __init__(self, folder):
        self.folder = folder / "noise"
        self.folder.mkdir(exist_ok=True)
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        self.log = open(self.folder / "input_noise.out", "w")
        # A session of its own, so that a stop also ends the ngspice runs under the script
        self.process = subprocess.Popen(["nice", "-n", "10", "bash", str(NOISE_SCRIPT)], env=environment,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True,
                                        start_new_session=True)

    def figures(self):
        try:
            code = self.process.wait(timeout=NOISE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            self.stop()
            raise BenchError(f"input noise ran past {NOISE_TIMEOUT_S} s")
        finally:
            self.log.close()
        text = (self.folder / "input_noise.out").read_text()
        if code != 0:
            raise BenchError(f"input noise exited {code}: {text.strip()[-300:]}")
        return parse_figures(text, NOISE_FIGURES)

    def stop(self):
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGKILL)
            self.process.wait()
        self.log.close()


def write_params(path, values, corner):
    lines = [f"# model parameters at {corner}, written by scripts/model_bench.py from its block runs"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
    except (KeyError, ValueError) as error:
        print(f"model bench: signoff environment incomplete ({error})")
        return 1
    runner = Runner(folder, header, netlist)
    vt = BOLTZMANN_OVER_Q * (temperature + 273.15)

    noise_run = NoiseRun(folder)
    try:
        # detector law at the fit levels, with the noise runs beside them
        fit_runs, _ = runner.detectors(FIT_LEVELS_DBM, tail_levels=(DYNAMICS_LEVEL_DBM, SLEW_LEVEL_DBM))
        runs = dict(zip(FIT_LEVELS_DBM, fit_runs))
        emfs = [emf_of_dbm(dbm) for dbm in FIT_LEVELS_DBM]
        match_gain = sum(runs[dbm]["rfin_mv"] * 1e-3 / emf for dbm, emf in zip(FIT_LEVELS_DBM, emfs)) / len(emfs)
        amplitudes = [match_gain * emf for emf in emfs]
        n, gain, residual_db = fit_law(amplitudes, [runs[dbm]["step_mv"] for dbm in FIT_LEVELS_DBM], vt)

        # rise and fall
        for dbm in (DYNAMICS_LEVEL_DBM, SLEW_LEVEL_DBM):
            if runs[dbm]["rise_us"] <= 0 or runs[dbm]["fall_us"] <= 0:
                raise BenchError(f"no rise or fall time at {dbm} dBm")
        rise_ns = runs[DYNAMICS_LEVEL_DBM]["rise_us"] * 1e3
        fall_ns = runs[DYNAMICS_LEVEL_DBM]["fall_us"] * 1e3
        slew = fit_slew(runs[SLEW_LEVEL_DBM]["step_mv"], runs[SLEW_LEVEL_DBM]["fall_us"] * 1e3, fall_ns)

        # preamplifier, DAC and wake-up
        preamp = runner.spice("preamp", PREAMP_DECK, {},
                              ["gain", "offset_mv", "step_mv", "search_mv", "pole_ns", "wake_ns"])
        noise = noise_run.figures()

        values = {
            "temperature_c": temperature,
            "match_gain": match_gain,
            "detector_n": n,
            "detector_gain": gain,
            "rise_ns": rise_ns,
            "fall_ns": fall_ns,
            "fall_slew_v_us": slew,
            "preamp_pole_ns": preamp["pole_ns"],
            "offset_mv": preamp["offset_mv"],
            "step_mv": preamp["step_mv"],
            "noise_mv": noise["input_mv_rms"],
            "wake_ns": preamp["wake_ns"],
            "decide_ns": DECIDE_NS,
        }
        params = folder / "model.params"
        write_params(params, values, corner)

        # the model's level for a 1 mV step
        model = runner.icarus("level", "model_level_tb", [f"+model_params={params}"],
                              ["rf_1mv_dbm", "rfin_40dbm_mv"])
        model_dbm = model["rf_1mv_dbm"]

        # The transistors' level, by bisection from a bracket around the model's. The first
        # bracket's ends run beside the convergence check at its low end, and find_level
        # takes them from the runs already made.
        known = {}

        def steps_mv(levels):
            new = [dbm for dbm in levels if dbm not in known]
            if new:
                results, _ = runner.detectors(new)
                known.update((dbm, figures["step_mv"]) for dbm, figures in zip(new, results))
            return [known[dbm] for dbm in levels]

        bracket = [model_dbm - BRACKET_DB, model_dbm + BRACKET_DB]
        check_dbm = bracket[0]
        first, half = runner.detectors(bracket, extra=[(check_dbm, CHECK_PS, 0.0)])
        known.update((dbm, figures["step_mv"]) for dbm, figures in zip(bracket, first))
        check_mv, convergence_error = convergence(first[0], half[0])
        print(f"# convergence at {check_dbm:.3f} dBm: at {CHECK_PS:g} ps {half[0]['step_mv']:.4f} mV, "
              f"extrapolated {check_mv:.4f} mV against {first[0]['step_mv']:.4f} mV", flush=True)
        transistor_dbm, bracket_db = find_level(steps_mv, model_dbm)
        nearest_fit_db = min(abs(transistor_dbm - dbm) for dbm in FIT_LEVELS_DBM)
        if nearest_fit_db < 2.0:
            raise BenchError(f"the compared level {transistor_dbm:.2f} dBm lies within 2 dB of a fit level")

        # 8-bit pattern at -45 dBm, seeded noise
        pattern = runner.icarus("pattern", "model_pattern_tb",
                                [f"+model_params={params}", "+level_dbm=-45", "+model_seed=1"],
                                ["pattern_errors", "pattern_decision_errors"])
    except BenchError as error:
        print(f"model bench: {error}")
        return 1
    finally:
        noise_run.stop()

    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    print(f"fit_residual_db = {residual_db:.4f}")
    print(f"fit_distance_db = {nearest_fit_db:.3f}")
    print(f"preamp_gain = {preamp['gain']:.4f}")
    print(f"search_mv = {preamp['search_mv']:.4f}")
    for name in NOISE_FIGURES:
        print(f"{name} = {noise[name]:.6g}")
    print(f"rfin_40dbm_mv = {model['rfin_40dbm_mv']:.3f}")
    print(f"rf_1mv_model_dbm = {model_dbm:.4f}")
    print(f"rf_1mv_transistor_dbm = {transistor_dbm:.4f}")
    print(f"rf_1mv_bracket_db = {bracket_db:.4f}")
    print(f"rf_1mv_error_db = {model_dbm - transistor_dbm:.4f}")
    print(f"convergence_level_dbm = {check_dbm:.4f}")
    print(f"step_convergence_pct = {convergence_error:.4f}")
    print(f"pattern_errors = {pattern['pattern_errors']:.0f}")
    print(f"pattern_decision_errors = {pattern['pattern_decision_errors']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

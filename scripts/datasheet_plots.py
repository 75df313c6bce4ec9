#!/usr/bin/env python3
"""Draw the datasheet's plots into doc/plots/ from the runs in build/datasheet/."""

import argparse
import csv
import math
import os
import re
import sys


class DataError(Exception):
    pass


KICKBACK_LEVELS_MV = (1, 3, 10, 30, 100, 300)
KICKBACK_LIMIT_MV = 1.0
OFFSET_LIMIT_MV = 1.0
TRIM_BITS = 6
LAYOUT_BLOCKS = ("preamp", "gain_stage", "trim_dac", "sampler", "latch", "envelope_detector", "bias", "level_shifter")
MODEL_SWEEP_HEADER = ["dbm", "bits", "errors"]
LOWEST_PROMISED_DBM = -40

GENERATOR = "Drawn by scripts/datasheet_plots.py"

# about 700 x 450 pixels
FIGURE_SIZE = (7.0, 4.5)
FIGURE_DPI = 100


# Run logs

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Every "name = number" line of a run log, as name -> list of values."""
    if not os.path.isfile(path):
        raise DataError(f"no run log {path}")
    figures = {}
    with open(path, errors="replace") as log:
        for line in log:
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(match.group(1), []).append(value)
    return figures


def single(figures, name, source="run log"):
    """The one finite value printed under name."""
    values = figures.get(name, [])
    if len(values) != 1:
        raise DataError(f"{source}: {name} printed {len(values)} times, expected once")
    value = values[0]
    if not math.isfinite(value):
        raise DataError(f"{source}: {name} = {value}")
    return value


def run_log(run_dir, bench, folder):
    return os.path.join(run_dir, "spec", bench, folder, "run.log")


# Kickback against input level

def kickback_peaks(figures, source="run log"):
    """(input level in mV with its sign, peak kickback in mV) for every level."""
    rows = []
    for level in KICKBACK_LEVELS_MV:
        for sign, prefix in ((1, "p"), (-1, "m")):
            peak = single(figures, f"peak_{prefix}{level}_mv", source)
            if not 0 <= peak < 1000:
                raise DataError(f"{source}: kickback {peak} mV at {sign * level} mV is out of range")
            rows.append((sign * level, peak))

    # the deck's own worst must be one of the windows
    overall = single(figures, "peak_mv", source)
    worst = worst_kickback(rows)[1]
    if abs(overall - worst) > 1e-6 * max(1.0, worst):
        raise DataError(f"{source}: peak_mv = {overall} differs from the largest window, {worst}")
    return rows


def worst_kickback(rows):
    if not rows:
        raise DataError("no kickback levels")
    return max(rows, key=lambda row: row[1])


# Offset before and after trim

SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


def offset_samples(bench_dir, corner="typical", expected=None):
    """(sample, raw mV, calibrated mV) of every sample folder, in sample order."""
    if not os.path.isdir(bench_dir):
        raise DataError(f"no offset runs in {bench_dir}")
    samples = []
    for folder in os.listdir(bench_dir):
        match = SAMPLE_FOLDER.match(folder)
        if not match or match.group(1) != corner:
            continue
        log = os.path.join(bench_dir, folder, "run.log")
        figures = read_figures(log)
        samples.append((int(match.group(2)),
                        single(figures, "offset_raw_mv", log),
                        single(figures, "offset_cal_mv", log)))
    samples.sort()
    if not samples:
        raise DataError(f"no {corner} samples in {bench_dir}")
    if expected is not None and len(samples) != expected:
        raise DataError(f"{len(samples)} {corner} samples in {bench_dir}, expected {expected}")
    return samples


def mean_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise DataError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def worst_offset(values):
    """The value of largest magnitude."""
    if not values:
        raise DataError("no offset values")
    return max(values, key=abs)


# ngspice wrdata tables (wr_singlescale, wr_vecnames)

def read_table(path):
    """Columns of a wrdata file by vector name, scale first."""
    if not os.path.isfile(path):
        raise DataError(f"no table {path}")
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column names {names}")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise DataError(f"{path}: line {number} has {len(row)} values, the header {len(names)}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise DataError(f"{path}: {names[0]} does not increase")
    return columns


def column(columns, name, path="table"):
    if name not in columns:
        raise DataError(f"{path}: no column {name}")
    return columns[name]


# Wake-up waveforms

def logic_levels(values, threshold):
    return [1 if value > threshold else 0 for value in values]


def first_rise(time, values, threshold):
    """Time at which values first cross threshold upwards, interpolated."""
    for index in range(1, len(values)):
        if values[index - 1] <= threshold < values[index]:
            fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def first_fall(time, values, threshold):
    return first_rise(time, [-value for value in values], -threshold)


def trim_codes(columns, threshold, path="table"):
    """The trim code at every time point, TRIM0 as the least significant bit."""
    bits = [logic_levels(column(columns, f"v(trim{bit})", path), threshold) for bit in range(TRIM_BITS)]
    return [sum(level << bit for bit, level in enumerate(levels)) for levels in zip(*bits)]


def brief_codes(time, codes, shortest=1e-9):
    """(start, code) of every code held for less than shortest between two others."""
    brief = []
    start = 0
    for index in range(1, len(codes) + 1):
        if index == len(codes) or codes[index] != codes[start]:
            if 0 < start and index < len(codes) and time[index] - time[start] < shortest:
                brief.append((time[start], codes[start]))
            start = index
    return brief


def wakeup_figures(columns, vccd, path="table"):
    """PD release, READY rise and the trim code held at READY, in seconds."""
    time = column(columns, "time", path)
    threshold = vccd / 2
    release = first_fall(time, column(columns, "v(pd)", path), threshold)
    ready = first_rise(time, column(columns, "v(ready)", path), threshold)
    if release is None:
        raise DataError(f"{path}: PD is never released")
    if ready is None:
        raise DataError(f"{path}: READY never rises")
    if ready < release:
        raise DataError(f"{path}: READY rises before PD is released")
    # the code is read 0.2 us after READY, as the deck reads it
    later = [index for index, value in enumerate(time) if value >= ready + 0.2e-6]
    if not later:
        raise DataError(f"{path}: the table ends with READY")
    return {"release": release, "ready": ready, "code": trim_codes(columns, threshold, path)[later[0]]}


# Noise spectra

def cumulative_rms(frequency, density):
    """Running rms of a noise density (V/sqrt(Hz)) integrated from the first frequency."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise DataError("a noise spectrum needs at least two points of density")
    if any(value < 0 or not math.isfinite(value) for value in density):
        raise DataError("a noise density is negative or not finite")

    # trapezoids in power, each interval as a straight line in log-log, which a
    # spectrum sampled per decade follows far better than a straight line in f
    total = 0.0
    running = [0.0]
    for index in range(1, len(frequency)):
        f0, f1 = frequency[index - 1], frequency[index]
        p0, p1 = density[index - 1] ** 2, density[index] ** 2
        if f1 <= f0:
            raise DataError("noise frequencies do not increase")
        if f0 > 0 and p0 > 0 and p1 > 0 and abs(math.log(p1 / p0)) > 1e-9:
            slope = math.log(p1 / p0) / math.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                total += p0 * f0 * math.log(f1 / f0)
            else:
                total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
        else:
            total += 0.5 * (p0 + p1) * (f1 - f0)
        running.append(math.sqrt(total))
    return running


def noise_spectrum(path, gain, printed_output_mv, tolerance=0.01):
    """Frequency, input-referred density and running input rms (mV) of one spectrum."""
    columns = read_table(path)
    frequency = column(columns, "frequency", path)
    density = column(columns, "onoise_spectrum", path)
    if not 0 < gain < 1e4:
        raise DataError(f"{path}: gain {gain} out of range")
    running = cumulative_rms(frequency, density)
    output_mv = running[-1] * 1e3
    if abs(output_mv - printed_output_mv) > tolerance * printed_output_mv:
        raise DataError(f"{path}: the spectrum integrates to {output_mv:.4g} mV rms, "
                        f"the deck printed {printed_output_mv:.4g} mV rms")
    return {"frequency": frequency,
            "input_density": [value / gain for value in density],
            "input_rms_mv": [value * 1e3 / gain for value in running]}


# Model sweep: bits in error against RF level

def read_model_sweep(path):
    """(dBm, bits, errors) rows in order of level."""
    if not os.path.isfile(path):
        raise DataError(f"{path} is missing: the model sweep writes it, one row a level "
                        f"under the header {','.join(MODEL_SWEEP_HEADER)}")
    with open(path, newline="") as table:
        rows = list(csv.reader(table))
    if not rows or [name.strip() for name in rows[0]] != MODEL_SWEEP_HEADER:
        raise DataError(f"{path}: the first line must be {','.join(MODEL_SWEEP_HEADER)}")
    sweep = []
    for number, row in enumerate(rows[1:], start=2):
        if not row or not "".join(row).strip():
            continue
        if len(row) != 3:
            raise DataError(f"{path}: line {number} has {len(row)} fields")
        try:
            dbm = float(row[0])
            bits = int(row[1])
            errors = int(row[2])
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric")
        if bits <= 0 or not 0 <= errors <= bits:
            raise DataError(f"{path}: line {number} has {errors} errors in {bits} bits")
        sweep.append((dbm, bits, errors))
    if not sweep:
        raise DataError(f"{path}: no levels")
    sweep.sort()
    if any(later[0] == earlier[0] for earlier, later in zip(sweep, sweep[1:])):
        raise DataError(f"{path}: a level appears twice")
    return sweep


# Run records written by the Makefile

def read_record(path):
    """command, corner, commit, uncommitted and cpu_seconds of one run."""
    if not os.path.isfile(path):
        raise DataError(f"no run record {path}")
    record = {}
    with open(path) as lines:
        for line in lines:
            key, separator, value = line.partition(":")
            if separator:
                record[key.strip()] = value.strip()
    for key in ("command", "corner", "commit", "cpu_seconds"):
        if key not in record:
            raise DataError(f"{path}: no {key}")
    try:
        record["cpu_minutes"] = sum(float(part) for part in record["cpu_seconds"].split()) / 60
    except ValueError:
        raise DataError(f"{path}: cpu_seconds {record['cpu_seconds']!r} is not numeric")

    # signoff names the cells it simulated from their schematics
    log = path[:-len(".run")] + ".log" if path.endswith(".run") else None
    if log and os.path.isfile(log):
        with open(log, errors="replace") as lines:
            match = re.search(r"Schematic of ([^;\n]+);", lines.read())
        if match:
            record["schematics"] = match.group(1).strip()
    return record


def caption(records, lines):
    text = [f"{GENERATOR} from the run below."]
    for record in records:
        text.append(f"Command: {record['command']}")
        text.append(f"Corner: {record['corner']}")
        commit = record["commit"]
        if record.get("uncommitted"):
            commit += f" (uncommitted: {record['uncommitted']})"
        text.append(f"Commit: {commit}")
        text.append(f"CPU time: {record['cpu_minutes']:.1f} minutes")
        if record.get("schematics") and "--schematic" not in record["command"]:
            text.append(f"Schematics: {record['schematics']}; the drawn blocks from their "
                        f"extracted layouts (capacitance only)")
    return "\n".join(text + list(lines)) + "\n"


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path):
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Description": GENERATOR})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > 100_000:
        raise DataError(f"{path} is {size // 1024} kB, above 100 kB")


def write_caption(path, text):
    with open(path, "w") as out:
        out.write(text)


def plot_kickback(runs, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    records, lines = [], []
    styles = {"typical": ("tab:blue", "o"), "fast_hot": ("tab:red", "s")}
    for corner, (colour, marker) in styles.items():
        name = f"kickback_levels_{corner}"
        record_path = os.path.join(runs, f"{name}.run")
        if corner != "typical" and not os.path.isfile(record_path):
            continue
        records.append(read_record(record_path))
        log = run_log(os.path.join(runs, name), "kickback_levels", corner)
        rows = kickback_peaks(read_figures(log), log)
        for sign, fill, line, label in ((1, colour, "-", "positive"), (-1, "none", "--", "negative")):
            levels = [abs(level) for level, _ in rows if level * sign > 0]
            peaks = [peak for level, peak in rows if level * sign > 0]
            axes.plot(levels, peaks, marker=marker, color=colour, markerfacecolor=fill,
                      linestyle=line, label=f"{corner}, {label} input")
        worst_level, worst_peak = worst_kickback(rows)
        listing = ", ".join(f"{level:+g} mV: {peak:.3f}" for level, peak in rows)
        lines.append(f"Peak kickback at {corner} (mV): {listing}. "
                     f"Largest {worst_peak:.3f} mV at {worst_level:+g} mV.")
    lines.append("Each level is held 5 us, in the order +1, -1, +3, -3 mV and on to -300 mV, on "
                 "100 kOhm sources with the trim code at 32. The peak is taken over the two clock "
                 "periods from 3 us after each step, as in the kickback bench.")
    axes.axhline(KICKBACK_LIMIT_MV, color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xscale("log")
    axes.set_xticks(KICKBACK_LEVELS_MV, [str(level) for level in KICKBACK_LEVELS_MV])
    axes.set_ylim(bottom=0)
    axes.set_xlabel("differential input level (mV, either sign)")
    axes.set_ylabel("peak kickback at a 100 kOhm source node (mV)")
    axes.set_title("Kickback against input level")
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "kickback_levels.png"))
    write_caption(os.path.join(out, "kickback_levels.txt"), caption(records, lines))


def plot_offset(runs, out, expected=30):
    plt = pyplot()
    record = read_record(os.path.join(runs, "offset.run"))
    samples = offset_samples(os.path.join(runs, "offset", "spec", "offset"), "typical", expected)
    raw = [sample[1] for sample in samples]
    calibrated = [sample[2] for sample in samples]
    raw_mean, raw_sigma = mean_sigma(raw)
    cal_mean, cal_sigma = mean_sigma(calibrated)

    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    raw_edge = math.ceil(max(abs(value) for value in raw)) + 1
    left.hist(raw, bins=[edge for edge in range(-raw_edge, raw_edge + 1)], color="tab:gray",
              edgecolor="black")
    left.set_title("before trim")
    left.set_ylabel("samples")
    right.hist(calibrated, bins=[(edge - 24) * 0.05 for edge in range(49)], color="tab:blue",
               edgecolor="black")
    for edge in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        right.axvline(edge, color="black", linestyle="--", linewidth=1)
    right.set_xlim(-1.2 * OFFSET_LIMIT_MV, 1.2 * OFFSET_LIMIT_MV)
    right.set_title("after trim, limits dashed")
    for axes, mean, sigma in ((left, raw_mean, raw_sigma), (right, cal_mean, cal_sigma)):
        axes.set_xlabel("input offset (mV)")
        axes.text(0.03, 0.97, f"mean {mean:+.3f} mV\nsigma {sigma:.3f} mV", transform=axes.transAxes,
                  va="top", fontsize=8, bbox={"facecolor": "white", "edgecolor": "none"})
    figure.suptitle(f"Offset over {len(samples)} mismatch samples, typical")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "offset.png"))

    lines = [f"Samples: {len(samples)}. Sigma is the sample standard deviation.",
             f"Before trim: mean {raw_mean:+.3f} mV, sigma {raw_sigma:.3f} mV, "
             f"from {min(raw):+.2f} to {max(raw):+.2f} mV, worst {worst_offset(raw):+.2f} mV.",
             f"After trim: mean {cal_mean:+.3f} mV, sigma {cal_sigma:.3f} mV, "
             f"from {min(calibrated):+.3f} to {max(calibrated):+.3f} mV, "
             f"worst {worst_offset(calibrated):+.3f} mV.",
             f"Mean and 3 sigma: {raw_mean - 3 * raw_sigma:+.2f} to {raw_mean + 3 * raw_sigma:+.2f} mV "
             f"before trim, {cal_mean - 3 * cal_sigma:+.2f} to {cal_mean + 3 * cal_sigma:+.2f} mV after."]
    write_caption(os.path.join(out, "offset.txt"), caption([record], lines))


def plot_wakeup(runs, out, vccd=1.8):
    plt = pyplot()
    record = read_record(os.path.join(runs, "wakeup_typical.run"))
    folder = os.path.join(runs, "wakeup_typical", "spec", "wakeup", "typical")
    path = os.path.join(folder, "wakeup.txt")
    columns = read_table(path)
    found = wakeup_figures(columns, vccd, path)
    figures = read_figures(os.path.join(folder, "run.log"))
    printed_code = single(figures, "trim_code")
    if printed_code != found["code"]:
        raise DataError(f"{path}: trim code {found['code']} at READY, the deck printed {printed_code:g}")

    time_us = [value * 1e6 for value in column(columns, "time", path)]
    traces = [("PD", column(columns, "v(pd)", path)),
              ("SEARCH", column(columns, "v(search)", path)),
              ("TRIM", trim_codes(columns, vccd / 2, path)),
              ("READY", column(columns, "v(ready)", path)),
              ("DOUT", column(columns, "v(dout)", path))]
    figure, panels = plt.subplots(len(traces), 1, sharex=True, figsize=FIGURE_SIZE,
                                  gridspec_kw={"height_ratios": [1, 1, 2, 1, 1]})
    for axes, (name, values) in zip(panels, traces):
        if name == "TRIM":
            axes.step(time_us, values, where="post", color="tab:blue")
            axes.set_ylim(-2, 2 ** TRIM_BITS + 1)
            axes.set_yticks([0, 16, 32, 48, 63])
        else:
            axes.plot(time_us, values, color="tab:blue")
            axes.set_ylim(-0.3, vccd + 0.3)
            axes.set_yticks([0, vccd])
        axes.set_ylabel(name, rotation=0, ha="right", va="center")
        axes.axvline(found["ready"] * 1e6, color="tab:red", linestyle=":", linewidth=1)
    panels[0].set_title(f"Wake-up at typical: PD released at {found['release'] * 1e6:.2f} us, "
                        f"READY at {found['ready'] * 1e6:.2f} us, trim code {found['code']}")
    panels[-1].set_xlabel("time (us)")
    panels[-1].set_xlim(time_us[0], time_us[-1])
    figure.tight_layout(h_pad=0.2)
    save(plt, figure, os.path.join(out, "wakeup.png"))

    lines = [f"PD released at {found['release'] * 1e6:.2f} us, READY high at "
             f"{found['ready'] * 1e6:.2f} us ({(found['ready'] - found['release']) * 1e6:.2f} us "
             f"later), trim code {found['code']}, which is the code found plus THR.",
             "Idle RF input, THR = 2, logic levels in V, TRIM as the number TRIM[5:0]."]
    brief = brief_codes(column(columns, "time", path), traces[2][1])
    if brief:
        listing = ", ".join(f"{code} at {start * 1e6:.2f} us" for start, code in brief)
        lines.append(f"Codes held for less than 1 ns while the TRIM bits change one after "
                     f"another: {listing}.")
    write_caption(os.path.join(out, "wakeup.txt"), caption([record], lines))


def plot_noise(runs, out):
    plt = pyplot()
    record = read_record(os.path.join(runs, "noise_spectrum_typical.run"))
    folder = os.path.join(runs, "noise_spectrum_typical", "spec", "noise_spectrum", "typical")
    figures = read_figures(os.path.join(folder, "run.log"))
    curves = []
    for name, label in (("input", "comparator with detector and replica"),
                        ("comparator", "comparator on noiseless 100 kOhm sources")):
        spectrum = noise_spectrum(os.path.join(folder, f"noise_{name}.txt"),
                                  single(figures, f"{name}_gain"),
                                  single(figures, f"{name}_output_mv_rms"))
        printed = single(figures, f"{name}_mv_rms")
        if abs(spectrum["input_rms_mv"][-1] - printed) > 0.01 * printed:
            raise DataError(f"{name}: {spectrum['input_rms_mv'][-1]:.4g} mV rms integrated, "
                            f"{printed:.4g} mV rms printed")
        curves.append((label, spectrum, printed))

    # The latch regenerates only after the switches open, so .noise cannot see it. Its part
    # comes from the input-noise run's S-curve and is drawn as a level on the rms axis.
    latch_record = read_record(os.path.join(runs, "input_noise_typical.run"))
    latch_figures = read_figures(os.path.join(runs, "input_noise_typical", "spec", "input_noise",
                                              "typical", "command.log"))
    latch_mv = single(latch_figures, "latch_mv_rms")
    total_mv = single(latch_figures, "input_mv_rms")
    track_mv = single(latch_figures, "track_mv_rms")
    if abs(math.hypot(track_mv, latch_mv) - total_mv) > 0.01 * total_mv:
        raise DataError(f"input noise: {track_mv:.4g} and {latch_mv:.4g} mV rms do not add to "
                        f"{total_mv:.4g} mV rms")

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    rms_axes = axes.twinx()
    for (label, spectrum, printed), colour in zip(curves, ("tab:blue", "tab:gray")):
        axes.loglog(spectrum["frequency"], [value * 1e9 for value in spectrum["input_density"]],
                    color=colour, label=f"{label}, {printed:.3f} mV rms")
        rms_axes.semilogx(spectrum["frequency"], spectrum["input_rms_mv"], color=colour,
                          linestyle="--")
    rms_axes.axhline(latch_mv, color="tab:red", linestyle=":")
    rms_axes.axhline(total_mv, color="black", linestyle=":")
    axes.plot([], [], color="tab:red", linestyle=":", label=f"latch, S-curve, {latch_mv:.3f} mV rms")
    axes.plot([], [], color="black", linestyle=":", label=f"whole, {total_mv:.3f} mV rms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/sqrt(Hz)), solid")
    rms_axes.set_ylabel("input-referred rms from 1 Hz (mV), dashed")
    rms_axes.set_ylim(bottom=0)
    rms_axes.grid(False)
    axes.set_title("Input-referred noise at typical, comparator in track")
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "noise.png"))

    lines = [f"Densities are the output noise at SP - SN over the gain at 1 kHz "
             f"({single(figures, 'input_gain'):.2f} with the detector, "
             f"{single(figures, 'comparator_gain'):.2f} without it).",
             f"Integrated to 1 THz: {curves[0][2]:.3f} mV rms with the detector and replica, "
             f"{curves[1][2]:.3f} mV rms for the comparator alone, "
             f"detector part {single(figures, 'detector_mv_rms'):.3f} mV rms.",
             f"Latch, from an S-curve with its device noise injected, referred through a gain of "
             f"{single(latch_figures, 'track_gain'):.2f}: {latch_mv:.3f} mV rms; whole noise "
             f"{total_mv:.3f} mV rms with the comparator in track at {track_mv:.3f} mV rms."]
    write_caption(os.path.join(out, "noise.txt"), caption([record, latch_record], lines))


def render_layout(gds, png, width, height):
    """Draw a GDS's top cell with the kit's layer colours; returns its box in um."""
    import klayout.lay as lay
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(lyp):
        raise DataError(f"no layer properties {lyp}")
    if not os.path.isfile(gds):
        raise DataError(f"no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    # text, pin, boundary and fill layers only clutter a small picture
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        name = (node.name or "").lower()
        source = node.source
        if (any(word in name for word in ("text", "label", "pin", "boundary", "fill", "dummy", "block"))
                or "/5" in source or "/16" in source or "/28" in source or source.startswith("235/")):
            node.visible = False
        layers.next()

    box = view.cellview(index).cell.dbbox()
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)

    # the view widens the box to the image's aspect ratio about its centre
    scale = max(box.width() / width, box.height() / height)
    centre_x, centre_y = box.center().x, box.center().y
    extent = (centre_x - scale * width / 2, centre_x + scale * width / 2,
              centre_y - scale * height / 2, centre_y + scale * height / 2)
    return (box.width(), box.height()), extent


def plot_layouts(layout_dir, out, commit):
    plt = pyplot()
    import matplotlib.image as image
    for block in LAYOUT_BLOCKS:
        gds = os.path.join(layout_dir, f"{block}.gds")
        picture = os.path.join(out, f"layout_{block}.tmp.png")
        (width, height), extent = render_layout(gds, picture, 1200, 760)
        figure, axes = plt.subplots(figsize=FIGURE_SIZE)
        axes.imshow(image.imread(picture), extent=extent, interpolation="antialiased")
        os.remove(picture)
        axes.grid(False)
        axes.set_xlabel("x (um)")
        axes.set_ylabel("y (um)")
        axes.set_title(f"{block}, {width:.2f} um x {height:.2f} um")
        figure.tight_layout()
        path = os.path.join(out, f"layout_{block}.png")
        figure.savefig(path, dpi=FIGURE_DPI)
        plt.close(figure)
        quantise(path)
        size = os.path.getsize(path)
        if size > 100_000:
            raise DataError(f"{path} is {size // 1024} kB, above 100 kB")
        write_caption(os.path.join(out, f"layout_{block}.txt"),
                      f"{GENERATOR} from the GDS below.\n"
                      f"Command: make layout, then python3 scripts/datasheet_plots.py\n"
                      f"Layout: {gds}, drawn with the kit's sky130A.lyp, axes in um\n"
                      f"Commit of the layout scripts: {commit}\n"
                      f"Cell size: {width:.2f} um x {height:.2f} um\n")


def quantise(path):
    """Reduce a PNG to a palette, which keeps a layout picture under 100 kB."""
    from PIL import Image
    picture = Image.open(path).convert("RGB")
    from PIL.PngImagePlugin import PngInfo
    info = PngInfo()
    info.add_text("Description", GENERATOR)
    picture = picture.quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    picture.save(path, optimize=True, pnginfo=info)


def plot_model_sweep(path, out, png_name="bit_errors"):
    plt = pyplot()
    sweep = read_model_sweep(path)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    with_errors = [(dbm, errors / bits) for dbm, bits, errors in sweep if errors]
    without = [(dbm, 1 / bits) for dbm, bits, errors in sweep if not errors]
    if with_errors:
        axes.semilogy(*zip(*with_errors), marker="o", color="tab:blue", label="bit error ratio")
    if without:
        axes.semilogy(*zip(*without), marker="v", linestyle="none", color="tab:gray",
                      markerfacecolor="none", label="no errors (below 1/bits)")
    axes.axvline(LOWEST_PROMISED_DBM, color="black", linestyle="--", linewidth=1,
                 label="lowest level promised")
    axes.set_xlabel("available RF power at the match input (dBm)")
    axes.set_ylabel("bits in error / bits sent")
    axes.set_title("Bit errors against RF level, model sweep")
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(plt, figure, os.path.join(out, f"{png_name}.png"))
    listing = ", ".join(f"{dbm:g} dBm: {errors} of {bits}" for dbm, bits, errors in sweep)
    write_caption(os.path.join(out, f"{png_name}.txt"),
                  f"{GENERATOR} from the model sweep's table.\n"
                  f"Data: {path}\nBits in error: {listing}\n")
    return sweep


def layout_commit(folder="layout"):
    """The last commit of the layout scripts, and whether they differ from it."""
    import subprocess
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", folder], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", folder], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DataError("not in a git checkout")
    if not commit:
        raise DataError(f"no commit holds {folder}")
    return commit + (f" (uncommitted changes in {folder})" if changed else "")


PLOTS = ("kickback", "offset", "wakeup", "noise", "layouts", "model_sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/datasheet", help="run folders and records")
    parser.add_argument("--layouts", default="build/layout", help="GDS folder")
    parser.add_argument("--model-sweep", default="doc/model_sweep.csv")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--samples", type=int, default=30, help="offset samples expected")
    parser.add_argument("--only", choices=PLOTS, action="append", help="draw these plots only")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    jobs = {"kickback": lambda: plot_kickback(args.runs, args.out),
            "offset": lambda: plot_offset(args.runs, args.out, args.samples),
            "wakeup": lambda: plot_wakeup(args.runs, args.out),
            "noise": lambda: plot_noise(args.runs, args.out),
            "layouts": lambda: plot_layouts(args.layouts, args.out, layout_commit()),
            "model_sweep": lambda: plot_model_sweep(args.model_sweep, args.out)}

    # draw every plot that can be drawn, then fail on the rest
    failed = []
    for name in args.only or PLOTS:
        try:
            jobs[name]()
            print(f"datasheet_plots: {name} drawn")
        except DataError as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots: not drawn: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

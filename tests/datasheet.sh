#!/usr/bin/env bash
# Data readers and measurements of scripts/datasheet_plots.py against known inputs
set -uo pipefail
cd "$(dirname "$0")/.."

# generated tables equal what their generator writes now
tables=build/tests/datasheet
mkdir -p "$tables"
stale=0
if python3 tests/cases/datasheet_tables.py "$tables"; then
  for table in "$tables"/*.txt; do
    cmp -s "$table" "tests/cases/$(basename "$table")" || { echo "stale: tests/cases/$(basename "$table")"; stale=1; }
  done
else
  stale=1
fi

# matplotlib is blocked, so the readers must not need it
output=$(DATASHEET_STALE=$stale python3 - 2>&1 <<'PYTHON'
import math
import os
import sys
import traceback

sys.modules["matplotlib"] = None
sys.path.insert(0, "scripts")
import datasheet_plots as sheet

CASES = "tests/cases"
results = []


def case(name):
    def run(test):
        try:
            test()
            results.append((name, None))
        except Exception:
            results.append((name, traceback.format_exc(limit=2).strip().splitlines()[-1]))
        return test
    return run


def close(got, want, tolerance):
    assert abs(got - want) <= tolerance, f"{got} against {want}"


def fails(function, *args, contains=""):
    try:
        function(*args)
    except sheet.DataError as error:
        assert contains in str(error), f"message {error!r} lacks {contains!r}"
        return
    raise AssertionError("no DataError")


def kickback(name):
    path = os.path.join(CASES, f"datasheet_kickback_{name}.log")
    return sheet.kickback_peaks(sheet.read_figures(path), path)


# kickback against input level

@case("kickback_known")
def _():
    rows = kickback("known")
    assert [level for level, _ in rows] == [1, -1, 3, -3, 10, -10, 30, -30, 100, -100, 300, -300]
    close(rows[0][1], 0.050, 1e-9)
    close(rows[1][1], 0.060, 1e-9)
    assert sheet.worst_kickback(rows) == (-300, 0.412)


@case("kickback_swapped")
def _():
    assert sheet.worst_kickback(kickback("swapped")) == (300, 0.412)


@case("kickback_missing")
def _():
    fails(kickback, "missing", contains="peak_m30_mv")


@case("kickback_garbled")
def _():
    fails(kickback, "garbled", contains="peak_p3_mv")


@case("kickback_inconsistent")
def _():
    fails(kickback, "inconsistent", contains="peak_mv")


@case("kickback_twice")
def _():
    fails(kickback, "twice", contains="2 times")


@case("kickback_no_log")
def _():
    fails(kickback, "absent", contains="no run log")


# offset before and after trim

@case("offset_known")
def _():
    samples = sheet.offset_samples(os.path.join(CASES, "datasheet_offset_known"), expected=3)
    assert [sample[0] for sample in samples] == [1, 2, 10]
    raw_mean, raw_sigma = sheet.mean_sigma([sample[1] for sample in samples])
    cal_mean, cal_sigma = sheet.mean_sigma([sample[2] for sample in samples])
    close(raw_mean, 1.0, 1e-9)
    close(raw_sigma, 4.0, 1e-9)
    close(cal_mean, 0.1, 1e-9)
    close(cal_sigma, 0.3, 1e-9)
    assert sheet.worst_offset([sample[1] for sample in samples]) == 5
    assert sheet.worst_offset([sample[2] for sample in samples]) == 0.4


@case("offset_negative")
def _():
    samples = sheet.offset_samples(os.path.join(CASES, "datasheet_offset_negative"))
    assert sheet.worst_offset([sample[1] for sample in samples]) == -5
    assert sheet.worst_offset([sample[2] for sample in samples]) == -0.4


@case("offset_missing")
def _():
    fails(sheet.offset_samples, os.path.join(CASES, "datasheet_offset_missing"), contains="offset_cal_mv")


@case("offset_count")
def _():
    fails(sheet.offset_samples, os.path.join(CASES, "datasheet_offset_known"), "typical", 30,
          contains="expected 30")


@case("offset_other_corner")
def _():
    fails(sheet.offset_samples, os.path.join(CASES, "datasheet_offset_known"), "fast_hot",
          contains="no fast_hot samples")


# wake-up waveforms

@case("wakeup_known")
def _():
    path = os.path.join(CASES, "datasheet_wakeup_known.txt")
    found = sheet.wakeup_figures(sheet.read_table(path), 1.8, path)
    close(found["release"], 2.251e-6, 1e-12)
    close(found["ready"], 30.001e-6, 1e-12)
    assert found["code"] == 33, found["code"]
    columns = sheet.read_table(path)
    codes = sheet.trim_codes(columns, 0.9)
    assert codes[3:7] == [32, 48, 49, 33], codes
    assert sheet.brief_codes(columns["time"], codes) == [(20e-6, 49)]


@case("wakeup_falling")
def _():
    path = os.path.join(CASES, "datasheet_wakeup_falling.txt")
    fails(sheet.wakeup_figures, sheet.read_table(path), 1.8, path, contains="READY never rises")


@case("wakeup_short")
def _():
    fails(sheet.read_table, os.path.join(CASES, "datasheet_wakeup_short.txt"), contains="line 6")


@case("wakeup_no_table")
def _():
    fails(sheet.read_table, os.path.join(CASES, "datasheet_wakeup_absent.txt"), contains="no table")


# noise spectra

@case("noise_flat")
def _():
    spectrum = sheet.noise_spectrum(os.path.join(CASES, "datasheet_noise_flat.txt"), 2.0, 0.0100)
    close(spectrum["input_rms_mv"][-1], 0.005, 1e-6)
    close(spectrum["input_density"][0], 5e-9, 1e-15)


@case("noise_pole")
def _():
    # 1e-16 V^2/Hz * (1 kHz)^2 / f^2 from 1 kHz to 1 GHz gives 1e-13 V^2
    spectrum = sheet.noise_spectrum(os.path.join(CASES, "datasheet_noise_pole.txt"), 1.0, 3.162e-4)
    close(spectrum["input_rms_mv"][-1], math.sqrt(1e-13 * (1 - 1e-6)) * 1e3, 1e-9)


@case("noise_wrong_total")
def _():
    fails(sheet.noise_spectrum, os.path.join(CASES, "datasheet_noise_flat.txt"), 2.0, 0.0200,
          contains="integrates to")


@case("noise_no_column")
def _():
    fails(sheet.noise_spectrum, os.path.join(CASES, "datasheet_noise_no_column.txt"), 1.0, 0.01,
          contains="no column onoise_spectrum")


# model sweep

@case("sweep_known")
def _():
    sweep = sheet.read_model_sweep(os.path.join(CASES, "datasheet_sweep_known.csv"))
    assert [row[0] for row in sweep] == [-48, -46, -44, -42, -40]
    assert [row[2] for row in sweep] == [37, 11, 2, 0, 0]


@case("sweep_header")
def _():
    fails(sheet.read_model_sweep, os.path.join(CASES, "datasheet_sweep_header.csv"),
          contains="dbm,bits,errors")


@case("sweep_too_many")
def _():
    fails(sheet.read_model_sweep, os.path.join(CASES, "datasheet_sweep_too_many.csv"),
          contains="120 errors in 100 bits")


@case("sweep_missing")
def _():
    fails(sheet.read_model_sweep, os.path.join(CASES, "datasheet_sweep_absent.csv"),
          contains="is missing")


# run records

@case("record_known")
def _():
    record = sheet.read_record(os.path.join(CASES, "datasheet_record_known.run"))
    close(record["cpu_minutes"], 1.5, 1e-9)
    assert record["corner"] == "typical"
    text = sheet.caption([record], ["one line"])
    assert "Commit: 0123abc (uncommitted: signoff/slicer.toml)" in text, text
    assert "Schematics: level_shifter, bias; the drawn blocks" in text, text
    assert text.endswith("one line\n")


@case("record_no_cpu")
def _():
    fails(sheet.read_record, os.path.join(CASES, "datasheet_record_no_cpu.run"), contains="cpu_seconds")


@case("tables_current")
def _():
    assert os.environ["DATASHEET_STALE"] == "0", "a table differs from tests/cases/datasheet_tables.py"


passed = 0
failed = 0
for name, error in results:
    if error is None:
        print(f"PASS {name}")
        passed += 1
    else:
        print(f"FAIL {name}: {error}")
        failed += 1
if not results:
    failed = 1
print(f"datasheet: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
PYTHON
)
status=$?
printf '%s\n' "$output" | sed '$d'
last=$(printf '%s\n' "$output" | tail -n 1)
if [ $status -gt 1 ] || ! printf '%s\n' "$last" | grep -qE '^datasheet: [0-9]+ passed, [0-9]+ failed$'; then
  echo "$last"
  echo "datasheet: 0 passed, 1 failed"
  exit 1
fi
echo "$last"
exit $status

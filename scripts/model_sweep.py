#!/usr/bin/env python3
"""Records through the model: bits in error against RF level, or one long PRBS-9 run."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from model_bench import BenchError, MODEL_SOURCES, parse_figures  # noqa: E402


def build(folder):
    image = Path(folder) / "pattern.vvp"
    sources = [str(ROOT / "tb/model_pattern_tb.sv")] + [str(p) for p in MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-s", "model_pattern_tb", "-o", str(image)] + sources,
                   check=True)
    return image


def run(image, params, dbm, bits, seed):
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", f"+level_dbm={dbm}",
                             "+prbs=1", f"+bits={bits}", f"+model_seed={seed}"],
                            capture_output=True, text=True, timeout=3600)
    if result.returncode != 0:
        raise BenchError(f"vvp at {dbm} dBm: {result.stderr.strip()[-300:]}")
    return parse_figures(result.stdout, ["pattern_errors", "pattern_bits", "pattern_decision_errors"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--levels", default="-60:-40:1", help="first:last:step in dBm")
    parser.add_argument("--bits", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args()

    first, last, step = (float(x) for x in options.levels.split(":"))
    levels = []
    level = first
    while level <= last + 1e-9:
        levels.append(round(level, 3))
        level += step

    rows = ["dbm,bits,errors"]
    with tempfile.TemporaryDirectory() as folder:
        image = build(folder)
        for dbm in levels:
            figures = run(image, options.params, dbm, options.bits, options.seed)
            rows.append(f"{dbm},{figures['pattern_bits']:.0f},{figures['pattern_errors']:.0f}")
            print(f"{rows[-1]} ({figures['pattern_decision_errors']:.0f} decisions in error)", flush=True)
    Path(options.out).write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

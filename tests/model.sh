#!/usr/bin/env bash
# Model bench measurements and the model's equations
cd "$(dirname "$0")/.."
python3 tests/model_bench_check.py

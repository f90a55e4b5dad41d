#!/bin/sh
# Run it after signoff has run large_signal at tt (make sim BENCH=large_signal
# CORNER=tt), whose run folder gives the models, the cells and the device
# temperatures that the T/1600 runs start from.
set -e
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)
python=${PYTHON:-$root/.venv/bin/python}
sweep=${SWEEP:-$root/build/signoff/stack_pa/spec/large_signal/tt}

rm -rf run
mkdir -p run
(cd "$root" && PYTHONPATH="$root" "$python" studies/checkpoints/runs.py "$sweep") > run/runs.log 2>&1
"$python" table.py

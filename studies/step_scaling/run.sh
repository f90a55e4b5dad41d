#!/bin/sh
# Run it after signoff has run large_signal at fast_cold (make sim
# BENCH=large_signal CORNER=fast_cold), whose run folder gives the models, the
# cells and the two drives.
set -e
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)
python=${PYTHON:-$root/.venv/bin/python}
sweep=${SWEEP:-$root/build/signoff/stack_pa/spec/large_signal/fast_cold}

rm -rf run
mkdir -p run
(cd "$root" && PYTHONPATH="$root" "$python" studies/step_scaling/steps.py "$sweep") > run/steps.log 2>&1
"$python" table.py

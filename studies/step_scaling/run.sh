#!/bin/sh
# SWEEP is large_signal's run folder at fast_cold, which gives the models, the cells
# and the two drives. By default it is the one of signoff run. After make sim
# BENCH=large_signal CORNER=fast_cold it is
# build/signoff/stack_pa.sim.large_signal/spec/large_signal/fast_cold.
set -e
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)
python=${PYTHON:-$root/.venv/bin/python}
sweep=${SWEEP:-$root/build/signoff/stack_pa/spec/large_signal/fast_cold}

rm -rf run
mkdir -p run
# the tree's own package, ahead of the copy installed in the environment
(cd "$root" && PYTHONPATH="$root" "$python" studies/step_scaling/steps.py "$sweep") > run/steps.log 2>&1
"$python" table.py

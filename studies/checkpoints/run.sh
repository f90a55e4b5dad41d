#!/bin/sh
# SWEEP is large_signal's run folder at tt, which gives the models, the cells and the
# device temperatures that the T/1600 runs start from. By default it is the one of
# signoff run. After make sim BENCH=large_signal CORNER=tt it is
# build/signoff/stack_pa.sim.large_signal/spec/large_signal/tt.
set -e
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)
python=${PYTHON:-$root/.venv/bin/python}
sweep=${SWEEP:-$root/build/signoff/stack_pa/spec/large_signal/tt}

rm -rf run
mkdir -p run
# the tree's own package, ahead of the copy installed in the environment
(cd "$root" && PYTHONPATH="$root" "$python" studies/checkpoints/runs.py "$sweep") > run/runs.log 2>&1
"$python" table.py

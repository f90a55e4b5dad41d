#!/bin/sh
set -e
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)
python=${PYTHON:-$root/.venv/bin/python}
bench=${BENCH:-$root/build/signoff/stack_pa/spec}

# FULL RUNS FROM THE OPERATING POINT
# Each corner's two drives again at T/1600 through large_signal itself, so that the
# devices start cold and every run settles on its own.
for corner in tt slow_hot fast_cold; do
    drives=$("$python" -c "import json, sys; found = json.load(open(sys.argv[1]))['drives']; print(','.join(f'{found[role]:g}' for role in ('peak_pae', 'pout_sat')))" "$bench/large_signal/$corner/result.json")
    rm -rf "run/$corner"
    mkdir -p run
    (cd "$root" && "$python" -m shale_stack.measure large_signal --steps 1600 --drives="$drives" \
        --out "studies/step_route/run/$corner" --corner "$corner" \
        --header "$bench/step_check/$corner/header.spice" \
        --netlist "$bench/step_check/$corner/cells.spice") > "run/$corner.log" 2>&1 &
done
wait
"$python" table.py "$bench"

#!/bin/sh
# One 1000-period run at each corner's peak-PAE drive, beside the bench's own run
# there. Run it after signoff has run the large_signal bench (make test, or signoff
# sim ... large_signal --corner NAME --schematic for each corner), whose folders
# give the corner's models, the cells and the drive.
set -e
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)
python=${PYTHON:-$root/.venv/bin/python}
bench=${BENCH:-$root/build/signoff/stack_pa/spec/large_signal}

for corner in tt slow_hot fast_cold; do
    folder=$bench/$corner
    drive=$(sed -n 's/^pav_at_peak_pae_dbm = //p' "$folder/command.log")
    if [ -z "$drive" ]; then
        echo "no peak-PAE drive in $folder/command.log" >&2
        exit 1
    fi
    mkdir -p "run/$corner"
    cp "$folder/sweep.csv" "run/$corner/bench.csv"
    (cd "$root" && "$python" -m shale_stack.measure large_signal --periods 1000 \
        --drives "$drive" --corner "$corner" --out "studies/settling/run/$corner/long" \
        --header "$folder/header.spice" --netlist "$folder/cells.spice") \
        > "run/$corner/long.txt" &
done
wait
"$python" table.py

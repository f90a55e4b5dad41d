#!/bin/sh
set -e
cd "$(dirname "$0")"
name=$1
pav=$2
match=$3
periods=${4:-400}
steps=${5:-200}

export PDK=ihp-sg13g2
netlist=$(cd ../.. && pwd)/build/spice/hbt_stack.spice
if [ ! -f "$netlist" ]; then
    echo "no $netlist; run make block first" >&2
    exit 1
fi
dir=run/$name
mkdir -p "$dir/tmp"
export TMPDIR=$PWD/$dir/tmp
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$dir/"

tstop=$(python3 -c "print(f'{$periods / 45e9 * 1e9:.7f}n')")
tmax=$(python3 -c "print(f'{1e12 / 45e9 / $steps:.7g}p')")
sed -e "s/@PAV@/$pav/" -e "s/@MATCH@/$match/" -e "s/@TSTOP@/$tstop/" \
    -e "s/@TMAX@/$tmax/g" -e "s#@OUT@#wave.dat#" -e "s#@NETLIST@#$netlist#" stack_probe.cir.in > "$dir/deck.cir"

# ngspice picks up .spiceinit from the folder it runs in
start=$(date +%s.%N)
(cd "$dir" && ngspice -b deck.cir > ngspice.log 2>&1)
end=$(date +%s.%N)
python3 -c "print(f'{$end - $start:.1f}')" > "$dir/seconds"

python3 post.py "$dir/wave.dat" $((periods - 20)) "$periods" > "$dir/final.txt"
python3 post.py "$dir/wave.dat" 300 320 > "$dir/early.txt"
gzip -f "$dir/wave.dat"

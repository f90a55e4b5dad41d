#!/bin/sh
set -e
cd "$(dirname "$0")"

MATCH="XLMATCH ns in lossy_ind l=15p"
LEVELS="-5 -2 1 3 5 7 9 12"

tune() {
    ./run_point.sh tune_c200f 4 "CMATCH ns in 200f"
    ./run_point.sh tune_c1p 4 "CMATCH ns in 1p"
    for l in 15 30 45 60 90; do
        ./run_point.sh tune_l${l}p 4 "XLMATCH ns in lossy_ind l=${l}p"
    done
}

sweep() {
    for p in $LEVELS; do
        ./run_point.sh sweep_$p "$p" "$MATCH"
    done
}

fine() {
    for p in $LEVELS; do
        ./run_point.sh fine_$p "$p" "$MATCH" 400 1600
    done
}

steps() {
    for s in 200 400 800 1600 3200 6400; do
        ./run_point.sh step_$s 7 "$MATCH" 400 "$s"
    done
}

long() {
    ./run_point.sh long_7 7 "$MATCH" 1000
    for end in 400 600 800 1000; do
        printf 'periods %s-%s: ' $((end - 20)) $end
        python3 post.py run/long_7/wave.dat.gz $((end - 20)) $end
    done > run/long_7/windows.txt
}

single() {
    for s in 200 800 3200 6400; do
        dir=run/single_$s
        mkdir -p "$dir/tmp"
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
        tmax=$(python3 -c "print(f'{1e12 / 45e9 / $s:.7g}p')")
        sed "s/@TMAX@/$tmax/g" single_device.cir.in > "$dir/deck.cir"
        (cd "$dir" && TMPDIR=$PWD/tmp PDK=ihp-sg13g2 \
            ngspice -b deck.cir > ngspice.log 2>&1)
        python3 - "$dir/wave.dat" "$s" <<'PY'
import sys
import numpy as np
period = 1 / 45e9
data = np.loadtxt(sys.argv[1])
t = (180 + np.arange(20 * 400) / 400) * period
vc = np.interp(t, data[:, 0], data[:, 3])
ic = np.interp(t, data[:, 0], data[:, 5])
print(f"T/{sys.argv[2]}: Idc {1e3 * ic.mean():.2f} mA, VC min {vc.min():.3f} V, VC max {vc.max():.3f} V")
PY
        rm -f "$dir/wave.dat"
    done > run/single.txt
}

case ${1:-all} in
    tune) tune ;;
    sweep) sweep ;;
    fine) fine ;;
    steps) steps ;;
    long) long ;;
    single) single ;;
    table) python3 table.py ;;
    all) tune; sweep; fine; steps; long; single; python3 table.py ;;
    *) echo "unknown stage $1" >&2; exit 1 ;;
esac

#!/bin/sh
set -e
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)
python=${PYTHON:-$root/.venv/bin/python}
export PDK=ihp-sg13g2

CASES="a_typ_200 a_typ_800 a_typ_3200 a_wcs_200 a_wcs_800 a_wcs_3200
b_typ_200 b_typ_800 b_typ_3200 b_wcs_200 b_wcs_800 b_wcs_3200"

one() {
    name=$1
    swing=${name%%_*}
    rest=${name#*_}
    corner=${rest%_*}
    steps=${rest#*_}
    case $swing in
        a) vcdc=1.0; vcamp=0.9 ;;
        b) vcdc=1.1; vcamp=0.8 ;;
        *) echo "unknown swing in $name" >&2; return 1 ;;
    esac
    case $corner in
        typ) temp=27 ;;
        wcs) temp=75 ;;
        *) echo "unknown corner in $name" >&2; return 1 ;;
    esac

    dir=run/$name
    rm -rf "$dir"
    mkdir -p "$dir/tmp"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$dir/"
    tmax=$(awk "BEGIN { printf \"%.7gp\", 1e12 / 45e9 / $steps }")

    # longer runs until two 10-period windows at the end agree
    periods=${PERIODS:-1600}
    while :; do
        tstop=$(awk "BEGIN { printf \"%.9gn\", $periods / 45 }")
        sed -e "s/@CORNER@/hbt_$corner/g" -e "s/@TEMP@/$temp/g" -e "s/@VCDC@/$vcdc/g" \
            -e "s/@VCAMP@/$vcamp/g" -e "s/@STEPS@/$steps/g" -e "s/@TMAX@/$tmax/g" \
            -e "s/@TSTOP@/$tstop/g" card.cir.in > "$dir/deck.cir"
        rm -f "$dir/wave.raw"
        start=$(date +%s.%N)
        status=0
        (cd "$dir" && TMPDIR=$PWD/tmp ngspice -b deck.cir > ngspice.log 2>&1) || status=$?
        end=$(date +%s.%N)
        awk "BEGIN { printf \"%.1f\n\", $end - $start }" > "$dir/seconds"
        echo "$periods" > "$dir/periods"
        if [ "$status" -ne 0 ]; then
            echo "$name: ngspice exited with $status, see $dir/ngspice.log" >&2
            return 1
        fi
        check=0
        "$python" table.py settled "$dir" > "$dir/settled.txt" || check=$?
        if [ "$check" -eq 0 ]; then
            break
        elif [ "$check" -ne 3 ] || [ "$periods" -ge 12800 ]; then
            echo "$name: $(cat "$dir/settled.txt")" >&2
            return 1
        fi
        periods=$((periods * 2))
    done
    echo "$name: $periods periods, $(cat "$dir/seconds") s"
}

case ${1:-all} in
    one) one "$2" ;;
    table) "$python" table.py ;;
    all)
        # four at a time, because the machine is shared
        status=0
        printf '%s\n' $CASES | xargs -P 4 -n 1 sh ./run.sh one || status=1
        "$python" table.py
        exit $status ;;
    *) echo "unknown stage $1" >&2; exit 1 ;;
esac

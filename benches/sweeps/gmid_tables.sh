#!/bin/sh
# ============================================================================
# gmid_tables.sh   run gmid.sp and write the gm/ID tables
# ============================================================================
# Usage: gmid_tables.sh [work folder]   (tables go to doc/tables/)
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"
cp "$root/benches/sweeps/gmid.sp" "$work/"
[ -f "$work/.spiceinit" ] || printf 'set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n' > "$work/.spiceinit"

# run the sweep
cd "$work"
ngspice -b gmid.sp > gmid.log 2>&1 || true
if grep -qiE "^error|abort|fatal" gmid.log; then
    echo "gmid.sp failed, see $work/gmid.log" >&2
    exit 1
fi

# tabulate every 20 mV from 0.10 V
for pair in N1:nmos_lvt N2:nmos_rvt N5:nmos_slvt N3:pmos_lvt N4:pmos_rvt N6:pmos_slvt; do
    device=${pair%%:*}
    model=${pair#*:}
    data="gmid_$device.dat"
    rows=$(awk 'NR > 1' "$data" | wc -l)
    if [ "$rows" -ne 71 ]; then
        echo "$data has $rows rows, 71 expected" >&2
        exit 1
    fi
    awk -v model="$model" '
        NR == 1 {
            printf "# %s, nfin=1 l=20n, vds=0.35 V, tt 25 C, made by benches/sweeps/gmid.sp (schematic)\n", model
            printf "# ft is gm/(2 pi cgg), vov is vgs less the model threshold at this vds\n"
            printf "# %6s %8s %8s %10s %8s %8s\n", "vgs_V", "vov_mV", "gm/ID", "ID_uA/fin", "gm/gds", "ft_GHz"
            next
        }
        {
            vgs = $1 < 0 ? -$1 : $1
            step = int(vgs * 100 + 0.5)
            if (step >= 10 && step % 2 == 0)
                printf "  %6.2f %8.0f %8.2f %10.4g %8.1f %8.1f\n", vgs, $2 * 1000, $3, $4, $5, $6
        }' "$data" > "$root/doc/tables/gmid_$model.txt"

    # sanity of the table
    # gm/ID can't pass q/kT (38.9 at 25 C) and must fall as ID per fin rises.
    awk -v model="$model" '
        /^#/ { next }
        {
            rows++
            if ($3 <= 0 || $3 > 38.9 || $4 <= 0) bad = bad " " $1
            if (rows > 1 && ($3 >= last_gmid || $4 <= last_id)) bad = bad " " $1
            if (rows == 1 && $3 < 30) bad = bad " weak-inversion"
            last_gmid = $3
            last_id = $4
        }
        END {
            if (rows != 31) bad = bad " rows=" rows
            if (bad != "") { print "gmid_" model ".txt fails at" bad > "/dev/stderr"; exit 1 }
        }' "$root/doc/tables/gmid_$model.txt"
done

#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    decide bench on a probe cell, tt at 0 C and 85 C
# ----------------------------------------------------------------------------

# usage: run.sh NETLIST SUBCKT
#
# The probes of the first cut were run with its hand-written decide deck,
# which is kept among the test cases.
set -euo pipefail
netlist=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
subckt=$2
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
export PDK=ihp-sg13g2

printf '%-6s %5s %6s %9s %9s %9s\n' process temp vref overdrive high_v low_v
for corner in "tt 0" "tt 85"; do
    set -- $corner
    for vref in 0.65 0.8 1.0; do
        for overdrive in 0.003 -0.003; do
            {
                echo "* probe $subckt"
                echo ".lib cornerMOSlv.lib mos_$1"
                echo ".lib cornerMOShv.lib mos_$1"
                echo ".lib cornerCAP.lib cap_typ"
                echo ".temp $2"
                echo ".include $netlist"
                sed -e '1d' -e "s/ comparator\$/ $subckt/" -e '/^\.end$/d' "$root/tests/cases/benches/hand/decide.sp"
                echo ".param vref = $vref overdrive = $overdrive"
                echo ".end"
            } > "$work/run.sp"
            (cd "$work" && ngspice -b run.sp > run.log 2>&1)
            high=$(awk '$1 == "high_v" {print $3}' "$work/run.log")
            low=$(awk '$1 == "low_v" {print $3}' "$work/run.log")
            printf '%-6s %5s %6s %9s %9.3f %9.3f\n' "$1" "$2" "$vref" "$overdrive" "$high" "$low"
        done
    done
done

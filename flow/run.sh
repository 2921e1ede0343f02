#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run.sh   guerun_ctrl through the stock OpenROAD flow
#-------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
results=$work/results/ihp-sg13g2/guerun_ctrl/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# yosys-abc can hang under a long TMPDIR
export TMPDIR=/tmp

#-------------------------------------------------------------------------------
# Flow
#-------------------------------------------------------------------------------
# make would keep results made under older settings
rm -rf "$work"/{logs,objects,reports,results,checks}
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 OR_SEED=1 finish

#-------------------------------------------------------------------------------
# Checks, one Liberty corner at a time
#-------------------------------------------------------------------------------
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    out=$work/checks/$corner
    mkdir -p "$out"
    LIBERTY=$liberty RESULTS=$results SDC=$root/flow/guerun_ctrl.sdc OUT=$out \
        openroad -no_init -threads 1 -exit "$root/flow/report.tcl" > "$out/report.log" 2>&1
    sed "s/^/$corner /" "$out/figures.txt"
done

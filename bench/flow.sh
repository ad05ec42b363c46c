#!/bin/sh
# Beadle sequencer through the stock ORFS flow on ihp-sg13g2, then its violations and corner slacks.
set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/beadle_seq/base
reports=$work/reports/ihp-sg13g2/beadle_seq/base
logs=$work/logs/ihp-sg13g2/beadle_seq/base
liberty=${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}/platforms/ihp-sg13g2/lib
threads=2

fail() {
  echo "flow: $1" >&2
  exit 1
}

test -f "$root/flow/config.mk" || fail "run from the repository root"
rm -rf "$work"
mkdir -p "$work"

# KLayout keeps its own folder in HOME unless told otherwise.
export KLAYOUT_HOME=$work/klayout

# Stock flow
# make runs from the work folder so that nothing the flow writes lands in FLOW_HOME.
echo "flow: synthesis to finish and KLayout DRC, log in build/flow/flow.log" >&2
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=$threads finish drc) > "$work/flow.log" 2>&1 \
  || fail "the ORFS flow stopped, see build/flow/flow.log"
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  test -s "$results/$file" || fail "the flow left no $file"
done

# Antennas on the final database
BEADLE_ODB=$results/6_final.odb BEADLE_ANTENNA_REPORT=$work/antennas.rpt \
  openroad -no_init -no_splash -threads $threads -exit "$root/flow/antennas.tcl" > "$work/antennas.log" 2>&1 \
  || fail "the antenna check stopped, see build/flow/antennas.log"

# Routed timing, one corner at a time
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  BEADLE_LIBERTY=$liberty/sg13g2_stdcell_$corner.lib BEADLE_NETLIST=$results/6_final.v \
    BEADLE_SDC=$root/flow/beadle_seq.sdc BEADLE_SPEF=$results/6_final.spef \
    BEADLE_WRITTEN_SDC=$work/sta_$corner.sdc \
    sta -no_init -no_splash -threads 1 -exit "$root/flow/corner_sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "STA at $corner stopped, see build/flow/sta_$corner.log"
done

# Figures
python3 "$root/bench/flow_figures.py" \
  --drc-report "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --klayout-drc "$reports/6_drc.lyrdb" \
  --flow-metrics "$logs/6_report.json" \
  --antenna-log "$work/antennas.log" \
  --sta "slow_1p08V_125C=$work/sta_slow_1p08V_125C.log" \
  --sta "fast_1p32V_m40C=$work/sta_fast_1p32V_m40C.log"

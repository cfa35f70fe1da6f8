#!/usr/bin/env bash
# sar_ctrl through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2, flow/config.mk),
# then each corner timed with only its own Liberty (derate from flow/constraint.sdc), the routed block's
# power at the typical corner, and its routing and antenna violations. Prints slack_slow_ns,
# slack_fast_ns, violations, power_uw and cpu_s. Works in a folder under build/, emptied first;
# writes nothing into $FLOW_HOME or the repository outside build/. Exits non-zero on any failure.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
# the work folder: the one given, else SIGNOFF_DIR/flow under signoff, else build/flow
WORK=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
WORK=$(mkdir -p "${WORK:-$ROOT/build/flow}" && cd "${WORK:-$ROOT/build/flow}" && pwd)
case $WORK in "$ROOT"/build/*) ;; *) echo "flow: the work folder $WORK is not under build/"; exit 1 ;; esac
THREADS=2
: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$WORK" && mkdir -p "$WORK"
cd "$WORK"
export PYTHONDONTWRITEBYTECODE=1
PDIR=$FLOW_HOME/platforms/ihp-sg13g2

# the stock flow up to the routed, filled and extracted block (6_final.odb and .spef), no GDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
  FLOW_DIR="$ROOT/flow" RTL_DIR="$ROOT/rtl" NUM_CORES=$THREADS \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
  "$WORK/logs/ihp-sg13g2/sar_ctrl/base/6_report.log" > flow.log 2>&1 \
  || { tail -30 flow.log; echo "flow: the stock flow failed (build/flow/flow.log)"; exit 1; }
RES=$WORK/results/ihp-sg13g2/sar_ctrl/base
for f in 6_final.odb 6_final.spef; do test -s "$RES/$f" || { echo "flow: no $f"; exit 1; }; done

# each corner alone: its Liberty, the extracted parasitics, the constraints with the derate
for corner in slow fast typ; do
  case $corner in
    slow) lib=$PDIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$PDIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ)  lib=$PDIR/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  cat > sta_$corner.tcl <<TCL
read_liberty $lib
read_db $RES/6_final.odb
read_sdc $ROOT/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $RES/6_final.spef
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
if {"$corner" == "typ"} {
  report_power
  puts "antenna_violations = [check_antennas]"
}
TCL
  openroad -no_init -no_splash -threads $THREADS -exit sta_$corner.tcl > sta_$corner.log 2>&1 \
    || { tail -20 sta_$corner.log; echo "flow: timing at $corner failed"; exit 1; }
done

num() { # the number after "NAME = " in FILE, or fail
  local v; v=$(sed -nE "s/^$1 = ([-+0-9.eE]+)\$/\1/p" "$2" | tail -1)
  [[ -n $v ]] || { echo "flow: no $1 in $2" >&2; exit 1; }
  echo "$v"
}
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
setup_slow=$(num setup_slack_ns sta_slow.log); hold_slow=$(num hold_slack_ns sta_slow.log)
setup_fast=$(num setup_slack_ns sta_fast.log); hold_fast=$(num hold_slack_ns sta_fast.log)
slow=$(worst "$setup_slow" "$hold_slow")
fast=$(worst "$setup_fast" "$hold_fast")
# report_power's Total row: internal, switching, leakage, total (W), share
power_w=$(awk '$1 == "Total" && NF == 6 { n++; p = $5 } END { if (n == 1) print p }' sta_typ.log)
[[ -n $power_w ]] || { echo "flow: no Total row of report_power in sta_typ.log"; exit 1; }
antenna=$(num antenna_violations sta_typ.log)

# detailed routing's violations: the count in its last report
drc_log=$WORK/logs/ihp-sg13g2/sar_ctrl/base/5_2_route.log
drc=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$drc_log" | tail -1)
[[ -n $drc ]] || { echo "flow: no violation count in $drc_log"; exit 1; }

echo "setup_slow_ns = $setup_slow"
echo "hold_slow_ns = $hold_slow"
echo "setup_fast_ns = $setup_fast"
echo "hold_fast_ns = $hold_fast"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "route_drc = $drc"
echo "antenna_violations = $antenna"
echo "violations = $((drc + antenna))"
echo "power_uw = $(awk -v p="$power_w" 'BEGIN { printf "%.3f", p * 1e6 }')"
# CPU seconds (user + system) of every child process: bash's times, in this shell (its second line)
times > times.txt
echo "cpu_s = $(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
  printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt)"

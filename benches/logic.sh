#!/usr/bin/env bash
# The logic bench (benches/sar_ctrl_tb.sv, around model/column_model.sv with the typical corner's
# parameters, doc/model/typ.params) and the reset test (benches/sar_ctrl_reset_tb.sv) of rtl/sar_ctrl.sv,
# compiled from source with Icarus into the run folder (SIGNOFF_DIR, or the folder given). Prints
# failures, unknown_outputs and cpu_s; exits non-zero if a compile or a run fails or a figure is missing.
# COLUMN_MODEL and COLUMN_PARAMS name other model and parameter files.
set -euo pipefail
out=${1:-${SIGNOFF_DIR:?SIGNOFF_DIR is not set}}
model=${COLUMN_MODEL:-model/column_model.sv}
params=${COLUMN_PARAMS:-doc/model/typ.params}
udp=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
for f in "$model" "$params" "$udp"; do
  [[ -s $f ]] || { echo "logic: $f is missing"; exit 1; }
done
mkdir -p "$out"
rm -f "$out"/kitcells.v "$out"/*.vvp "$out"/*_tb.log

# the kit cells that sar_ctrl instantiates, copied out of the kit's file (the Makefile's recipe)
make -s --no-print-directory KITCELLS="$out/kitcells.v" "$out/kitcells.v"
rtl=(rtl/sar_ctrl.sv "$out/kitcells.v" "$udp")
iverilog -g2012 -o "$out/sar_ctrl_tb.vvp" -s sar_ctrl_tb "$model" benches/sar_ctrl_tb.sv "${rtl[@]}"
iverilog -g2012 -o "$out/sar_ctrl_reset_tb.vvp" -s sar_ctrl_reset_tb benches/sar_ctrl_reset_tb.sv "${rtl[@]}"
vvp -n "$out/sar_ctrl_tb.vvp" +params="$params" > "$out/sar_ctrl_tb.log" 2>&1 \
  || { tail -5 "$out/sar_ctrl_tb.log"; echo "logic: the logic bench failed to run"; exit 1; }
vvp -n "$out/sar_ctrl_reset_tb.vvp" > "$out/sar_ctrl_reset_tb.log" 2>&1 \
  || { tail -5 "$out/sar_ctrl_reset_tb.log"; echo "logic: the reset test failed to run"; exit 1; }

figure() { # the one line NAME = INTEGER of a log, or fail
  local v; v=$(sed -nE "s/^$1 = ([0-9]+)\$/\1/p" "$2")
  [[ $(wc -w <<< "$v") -eq 1 ]] || { echo "logic: no single '$1 = N' line in $2" >&2; exit 1; }
  echo "$v"
}
failures=$(figure failures "$out/sar_ctrl_tb.log")
unknown=$(figure unknown_outputs "$out/sar_ctrl_reset_tb.log")
grep -hE '^(FAIL|unknown:|read [0-9]+:)' "$out/sar_ctrl_tb.log" "$out/sar_ctrl_reset_tb.log" || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"
# CPU seconds (user + system) of every child process: bash's times, in this shell (its second line)
times > "$out/times.txt"
echo "cpu_s = $(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
  printf "%.2f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$out/times.txt")"

#!/usr/bin/env bash
# Ctrl place and route
set -euo pipefail

WRITE=0
case "${1:-}" in
  --write) WRITE=1 ;;
  "") ;;
  *) echo "usage: flow/run.sh [--write]" >&2; exit 2 ;;
esac

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/flow
SRC=$OUT/src
RES=$OUT/results/sky130hd/coltrim_ctrl/base
REP=$OUT/reports/sky130hd/coltrim_ctrl/base
LOGS=$OUT/logs/sky130hd/coltrim_ctrl/base
INCLUDE=$ROOT/benches/include/ctrl_power.spice
: "${FLOW_HOME:?FLOW_HOME must name the flow directory of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
PYTHON_EXE=${PYTHON_EXE:-python3}
CELLS_V=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
TT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export FLOW_SRC=$SRC FLOW_RESULTS=$RES FLOW_VCD=$OUT/power.vcd PDK_ROOT
export NUM_CORES=2   # two of the eight cores shared by four workers

fail() { echo "flow: $*" >&2; exit 1; }

# the project's netlist (ctrl_cells row), then a run-time copy of everything the flow reads;
# the copy drives its constant by a tie cell, as the flow's own synthesis would
make -s -C "$ROOT/rtl" synth >/dev/null
rm -rf "$OUT"
mkdir -p "$SRC"
cp "$ROOT"/flow/config.mk "$ROOT"/flow/constraint.sdc "$ROOT"/flow/post_cts.tcl \
   "$ROOT"/flow/conb_pad.tcl "$SRC"/
yosys -q -l "$OUT/netlist.log" -p "read_liberty -lib $TT_LIB; \
  read_verilog $ROOT/build/rtl/coltrim_ctrl_syn.v; hierarchy -top coltrim_ctrl; opt_clean -purge; \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  write_verilog -noattr $SRC/coltrim_ctrl.v" >/dev/null

# the stock flow, synthesis skipped (SYNTH_NETLIST_FILES)
cd "$OUT"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$SRC/config.mk" WORK_HOME="$OUT" \
  FLOW_HOME="$FLOW_HOME" finish > "$OUT/orfs.log" 2>&1 \
  || { tail -n 20 "$OUT/orfs.log" >&2; fail "ORFS failed, log in build/flow/orfs.log"; }
[ -f "$RES/6_final.odb" ] && [ -f "$RES/6_final.spef" ] && [ -f "$RES/6_final.v" ] \
  || fail "ORFS left no 6_final.odb, .spef or .v"

# sign-off timing over four corners with the 5 % derate, and the antenna check
openroad -no_splash -exit "$ROOT/flow/signoff.tcl" > "$OUT/signoff.log" 2>&1 \
  || { tail -n 20 "$OUT/signoff.log" >&2; fail "sign-off STA failed, log in build/flow/signoff.log"; }
figure() {  # figure NAME FILE: the number printed as "NAME = number", or fail
  local v
  v=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
  [ -n "$v" ] || fail "no $1 in $2"
  echo "$v"
}
setup=$(figure setup_slack_ns "$OUT/signoff.log")
hold=$(figure hold_slack_ns "$OUT/signoff.log")
ant=$(figure antenna_violations "$OUT/signoff.log")
slew_v=$(figure slew_violations "$OUT/signoff.log")
cap_v=$(figure cap_violations "$OUT/signoff.log")

# detailed-route DRC: the router's final report (empty when clean) and its metric must agree
[ -f "$REP/5_route_drc.rpt" ] || fail "no detailed-route DRC report"
drc_rpt=$(grep -c "violation type" "$REP/5_route_drc.rpt" || true)
drc_metric=$("$PYTHON_EXE" -c "import json, sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" \
  "$LOGS/5_2_route.json") || fail "no DRC count in the router's metrics"
[ "$drc_rpt" = "$drc_metric" ] || fail "DRC report ($drc_rpt) and metric ($drc_metric) differ"

# readout power: the routed netlist on the kit's cell models, its VCD into OpenSTA (tt)
iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_power -o "$OUT/tb_power.vvp" \
  "$CELLS_V/primitives.v" "$CELLS_V/sky130_fd_sc_hd.v" "$RES/6_final.v" "$ROOT/flow/tb_power.sv" \
  > "$OUT/tb_power.log" 2>&1 || { cat "$OUT/tb_power.log" >&2; fail "tb_power does not compile"; }
vvp -n "$OUT/tb_power.vvp" +vcd="$FLOW_VCD" >> "$OUT/tb_power.log" 2>&1 \
  || { cat "$OUT/tb_power.log" >&2; fail "tb_power failed"; }
grep -q "^readout_us = " "$OUT/tb_power.log" || fail "tb_power did not finish its rows"
openroad -no_splash -exit "$ROOT/flow/power.tcl" > "$OUT/power.log" 2>&1 \
  || { tail -n 20 "$OUT/power.log" >&2; fail "power analysis failed, log in build/flow/power.log"; }
p_uw=$(figure p_readout_uw "$OUT/power.log")

# the committed include against this run
p_new=$(awk -v p="$p_uw" 'BEGIN { printf "%.4g", p }')
p_old=""
[ -f "$INCLUDE" ] && p_old=$(sed -n 's/^\.param p_ctrl = \([0-9.eE+-]*\)u$/\1/p' "$INCLUDE")
if [ -n "$p_old" ]; then
  err=$(awk -v a="$p_old" -v b="$p_uw" 'BEGIN { d = a - b; if (d < 0) d = -d; printf "%.3g", 100 * d / b }')
elif [ "$WRITE" = 0 ]; then
  fail "no .param p_ctrl in benches/include/ctrl_power.spice"
fi

route_violations=$((drc_rpt + ant))
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $route_violations"
echo "drc_violations = $drc_rpt"
echo "antenna_violations = $ant"
echo "slew_violations = $slew_v"
echo "cap_violations = $cap_v"
echo "p_readout_uw = $p_new"
[ -n "$p_old" ] && echo "p_include_err_pct = $err"

# make flow: this run's include and layout plot into the repository
if [ "$WRITE" = 1 ]; then
  rev=$(git -C "$ROOT" rev-parse --short HEAD)
  [ -z "$(git -C "$ROOT" status --porcelain -- rtl flow)" ] || rev="$rev with uncommitted changes"
  {
    echo "* ctrl_power.spice: generated by make flow (flow/run.sh --write), run of $(date -u '+%Y-%m-%d %H:%M') UTC on commit $rev; do not edit"
    echo "* the routed ctrl in readout after ready: OpenSTA, tt 25 C 1.8 V, extracted parasitics, activity"
    echo "* from tb_power (10 MHz, rows of 3.7 us with az high for 0.5 us); setup $setup ns, hold $hold ns"
    echo ".param p_ctrl = ${p_new}u"
  } > "$INCLUDE"
  "$PYTHON_EXE" "$ROOT/layout/plot.py" "$RES/6_final.gds" "$ROOT/doc/ctrl_layout.png" ctrl 600 600
fi

#!/usr/bin/env bash
# ============================================================================
# run.sh: controller through ORFS, then one-corner timing
# ============================================================================
# From the project's root. Work under build/flow (emptied first); logs and
# reports copied to $SIGNOFF_DIR when set. Figures on stdout as name = number.
set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
lib=$flow_home/platforms/ihp-sg13g2/lib
work=$root/build/flow
res=$work/results/ihp-sg13g2/lumas_ctrl/base
rep=$work/reports/ihp-sg13g2/lumas_ctrl/base
logs=$work/logs/ihp-sg13g2/lumas_ctrl/base

fail() { echo "flow: $*" >&2; exit 1; }
[ -f flow/config.mk ] || fail "run from the project's root"

rm -rf "$work"
mkdir -p "$work"

# ---- Stock flow, both corners in one session (cwd in build: nothing in /opt)
(cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
   WORK_HOME="$work" finish) > "$work/flow.log" 2>&1 \
   || { tail -n 30 "$work/flow.log" >&2; fail "ORFS failed, see $work/flow.log"; }

# ---- Routed database, one library a session (review D4) --------------------
session() {   # corner liberty
  STA_LIB=$lib/$2 STA_RESULTS=$res STA_SDC=$root/flow/lumas_ctrl.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$1.log" 2>&1 \
    || { tail -n 20 "$work/sta_$1.log" >&2; fail "STA session $1 failed"; }
}
session fast sg13g2_stdcell_fast_1p32V_m40C.lib
session slow sg13g2_stdcell_slow_1p08V_125C.lib

# ---- Figures -----------------------------------------------------------------
num='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
get() {   # file name: the one value printed as "name = value"
  local v
  v=$(sed -n "s/^$2 = //p" "$1")
  [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] && [[ $v =~ $num ]] \
    || fail "no single figure $2 in $1"
  echo "$v"
}
metric() {   # json key: a number from ORFS's metrics
  python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$1" "$2" \
    2>/dev/null | grep -E "$num" || fail "no metric $2 in $1"
}
worst() { printf '%s\n' "$@" | sort -g | head -n 1; }

# (each figure read into its own variable, so that set -e sees a failed read)
s_slow=$(get "$work/sta_slow.log" setup_slack_ns)
s_fast=$(get "$work/sta_fast.log" setup_slack_ns)
s_flow=$(metric "$logs/6_report.json" finish__timing__setup__ws)
h_fast=$(get "$work/sta_fast.log" hold_slack_ns)
h_slow=$(get "$work/sta_slow.log" hold_slack_ns)
h_flow=$(metric "$logs/6_report.json" finish__timing__hold__ws)
setup=$(worst "$s_slow" "$s_fast" "$s_flow")
hold=$(worst "$h_fast" "$h_slow" "$h_flow")
outpn_fast=$(get "$work/sta_fast.log" outpn_min_slack_ns)
outpn_slow=$(get "$work/sta_slow.log" outpn_min_slack_ns)
clkc_slow=$(get "$work/sta_slow.log" clkc_rise_latency_ns)
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)
area=$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)
die=$(metric "$logs/6_report.json" finish__design__die__area)

# DRC left by the detailed router: its report (one "violation type" a
# violation) and its metric must both be there; the larger is taken.
[ -f "$rep/5_route_drc.rpt" ] || fail "no detailed-route DRC report"
drc_rpt=$(grep -c 'violation type' "$rep/5_route_drc.rpt" || true)
drc_log=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
violations=$(( drc_rpt > drc_log ? drc_rpt : drc_log ))

xor=$(get "$work/sta_fast.log" xor_outputs_single)
grep 'xor check' "$work/sta_fast.log" >&2 || true

if [ -n "${SIGNOFF_DIR:-}" ]; then
  mkdir -p "$SIGNOFF_DIR/flow"
  cp "$work"/*.log "$logs"/*.log "$logs"/*.json "$rep"/*.rpt "$rep"/*.log \
     "$res/6_final.sdc" "$SIGNOFF_DIR/flow/"
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "xor_outputs_single = $xor"
echo "setup_slack_flow_ns = $s_flow"
echo "hold_slack_flow_ns = $h_flow"
echo "outpn_hold_slack_fast_ns = $outpn_fast"
echo "outpn_hold_slack_slow_ns = $outpn_slow"
echo "clkc_rise_latency_slow_ns = $clkc_slow"
echo "cells = $cells"
echo "cell_area_um2 = $area"
echo "die_area_um2 = $die"

[ "$xor" = 7 ] || fail "only $xor of the 7 mixed outputs are single xor2/xnor2 cells"

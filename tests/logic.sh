# ============================================================================
# logic.sh: logic bench and reset test in Icarus
# ============================================================================
# From the project's root; build in $SIGNOFF_DIR (signoff) or build/logic.
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
total=0
for tb in logic_tb reset_tb; do
  iverilog -g2012 -I tests -o "$out/$tb.vvp" rtl/lumas_ctrl.sv model/lumas_analog.sv "tests/$tb.sv"
  if ! vvp -n "$out/$tb.vvp" > "$out/$tb.log" 2>&1; then
    echo "$tb: vvp failed, see $out/$tb.log" >&2
    exit 1
  fi
  grep -E '^(FAIL|INFO)' "$out/$tb.log" | sed "s/^/$tb: /" || true
  n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$tb.log" | tail -n 1)
  if [ -z "$n" ]; then
    echo "$tb: no failure count printed, see $out/$tb.log" >&2
    exit 1
  fi
  total=$((total + n))
done
echo "failures = $total"

#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
cd "$root"

flow_cores_max=${FLOW_CORES_MAX:-2}
cores=$(nproc)
cores=$(( cores < flow_cores_max ? cores : flow_cores_max ))

# the analog part in the activity simulation: the real-number model at its nominal parameters
analog_source=model/sar_model.sv

sdc=$root/flow/constraint.sdc
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cell_models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
results=$out/results/sky130hd/sar_logic/base
reports=$out/reports/sky130hd/sar_logic/base
logs=$out/logs/sky130hd/sar_logic/base
judged=$out/judged

fail() {
  echo "flow: $*" >&2
  exit 1
}

# prints NAME = VALUE from a log, failing when the figure is missing or not a number
figure() {
  local line
  line=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?$" "$2" | tail -n 1) || fail "no $1 in $2"
  echo "$line"
}

value() {
  figure "$1" "$2" | awk '{ print $3 }'
}

for tool in make yosys openroad iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$judged"
mkdir -p "$out" "$judged"

flow_make() {
  (cd "$out" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES="$cores" "$@")
}

# stock flow
# TMPDIR stays short, because Yosys's ABC hangs on a long one
flow_make finish > "$out/flow.log" 2>&1 \
  || { tail -n 30 "$out/flow.log" >&2; fail "stock flow failed, see $out/flow.log"; }
for file in 6_final.odb 6_final.v 6_final.spef; do
  [[ -s $results/$file ]] || fail "no $results/$file"
done

# detailed-route violations, from the report and the route metrics
[[ -f $reports/5_route_drc.rpt ]] || fail "no $reports/5_route_drc.rpt"
violations=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
metric=$(grep -oE '"detailedroute__route__drc_errors": *[0-9]+' "$logs/5_2_route.json" | grep -oE '[0-9]+$') \
  || fail "no drc_errors in $logs/5_2_route.json"
(( violations == metric )) || fail "route report lists $violations violations, the route metrics $metric"
echo "route_violations = $violations"

# timing, one corner a session, with the flow's own Liberty of each
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(flow_make -s "print-$variable" | sed -n "s/^$variable: //p")
  [[ -f $liberty ]] || fail "no Liberty for the $corner corner: '$liberty'"
  LIBERTY=$liberty RESULTS=$results SDC=$sdc CORNER=$corner REPORTS=$judged \
    openroad -no_init -exit "$root/flow/timing.tcl" > "$judged/timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see $judged/timing_$corner.log"
  if [[ -s $judged/check_setup_$corner.rpt ]]; then
    fail "check_setup at $corner: see $judged/check_setup_$corner.rpt"
  fi
done
setup_slow=$(value setup_slack_slow_ns "$judged/timing_slow.log")
setup_fast=$(value setup_slack_fast_ns "$judged/timing_fast.log")
hold_slow=$(value hold_slack_slow_ns "$judged/timing_slow.log")
hold_fast=$(value hold_slack_fast_ns "$judged/timing_fast.log")
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", a < b ? a : b }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", a < b ? a : b }'
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"

# switching activity over the conversions
# the routed netlist is simulated, because the RTL's names reach only its registers and ports,
# and its flops get a unit delay, so that the zero-delay clock buffers cannot race the data
iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' "-DVCD_FILE=\"$judged/activity.vcd\"" \
  -o "$judged/activity.vvp" "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" \
  "$results/6_final.v" "$analog_source" flow/activity_tb.sv > "$judged/activity_build.log" 2>&1 \
  || fail "activity testbench did not build, see $judged/activity_build.log"
vvp -n "$judged/activity.vvp" > "$judged/activity.log" 2>&1 \
  || fail "activity simulation failed, see $judged/activity.log"
conversions=$(value conversions "$judged/activity.log")
codes=$(value codes "$judged/activity.log")
unknown=$(value unknown_codes "$judged/activity.log")
(( codes == conversions && unknown == 0 )) || fail "activity simulation: $codes codes, $unknown unknown, of $conversions conversions"
echo "conversions = $conversions"

# power at typical over the conversion window
LIBERTY=$libs/sky130_fd_sc_hd__tt_025C_1v80.lib RESULTS=$results SDC=$sdc REPORTS=$judged \
  SCOPE=activity_tb/dut VCD=$judged/activity.vcd \
  openroad -no_init -exit "$root/flow/power.tcl" > "$judged/power.log" 2>&1 \
  || fail "power analysis failed, see $judged/power.log"
from_vcd=$(value nets_from_vcd "$judged/power.log")
defaulted=$(value nets_defaulted "$judged/power.log")
(( from_vcd > defaulted )) || fail "$defaulted nets defaulted against $from_vcd from the VCD"
echo "nets_from_vcd = $from_vcd"
figure nets_from_clock "$judged/power.log"
echo "nets_defaulted = $defaulted"
for name in cells logic_area_um2 core_area_um2 logic_power_uw; do
  figure "$name" "$judged/power.log"
done

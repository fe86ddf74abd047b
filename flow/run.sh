#!/usr/bin/env bash
# cesint_ctrl through the OpenROAD flow
set -euo pipefail

# folders and tools
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
run=${SIGNOFF_DIR:-$root/build/flow}
work=$run/orfs
results=$work/results/sky130hd/cesint_ctrl/base
logs=$work/logs/sky130hd/cesint_ctrl/base
reports=$work/reports/sky130hd/cesint_ctrl/base
rules=$PDK_ROOT/sky130A/libs.tech/openlane

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || fail "missing tool $tool"
done

# corner Liberty, as the flow's configuration names it
setting() {
  printf 'print:\n\t@echo $(%s)\n' "$1" | make -s -f "$root/flow/config.mk" -f - print
}
declare -A lib=([slow]=$(setting SLOW_LIB_FILES) [fast]=$(setting FAST_LIB_FILES))
declare -A rc=([slow]=max [fast]=min)

for file in "$flow_home/Makefile" "${lib[slow]}" "${lib[fast]}" "$root/rtl/cesint_ctrl.sv" \
  "$rules/rules.openrcx.sky130A.max.calibre" "$rules/rules.openrcx.sky130A.min.calibre"; do
  test -f "$file" || fail "missing $file"
done

# fresh run folder
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# place and route
# Stages run one at a time on two cores; each logs to $work/STAGE.log.
for stage in synth floorplan place cts route; do
  echo "flow: $stage"
  make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 "$stage" >"$work/$stage.log" 2>&1 \
    || { tail -n 20 "$work/$stage.log" >&2; fail "$stage failed, see $work/$stage.log"; }
done
test -s "$results/5_route.odb" || fail "no routed database"
echo "flow: routed in $((SECONDS - start)) s, database sha1 $(sha1sum "$results/5_route.odb" | cut -c1-16)"

# routed rule checks
# The router's last count and its report must agree.
route_log=$logs/5_2_route.log
test -f "$route_log" || fail "no router log"
test -f "$reports/5_route_drc.rpt" || fail "no router DRC report"
drc=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[[ $drc =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
markers=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[[ $markers -eq $drc ]] || fail "router counts $drc violations, its report $markers"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p' "$route_log" | tail -n 1)
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in $route_log"
echo "flow: $drc routing and $antenna antenna violations"

# corner timing
# The slow corner takes the maximum RC rules, the fast one the minimum.
setup=""
hold=""
mkdir -p "$run/timing"
for corner in slow fast; do
  (cd "$run/timing" && CORNER=$corner LIB=${lib[$corner]} RCX_RULES=$rules/rules.openrcx.sky130A.${rc[$corner]}.calibre \
    ODB=$results/5_route.odb SDC=$root/flow/cesint_ctrl.sdc OUT=$run/timing \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl") >"$run/timing/$corner.log" 2>&1 \
    || { tail -n 20 "$run/timing/$corner.log" >&2; fail "timing at $corner failed"; }
  read -r _ name corner_setup corner_hold endpoints < <(grep '^slack ' "$run/timing/$corner.log" || true)
  [[ ${name:-} == "$corner" ]] || fail "no slack line in $run/timing/$corner.log"
  echo "flow: $corner setup $corner_setup ns, hold $corner_hold ns over $endpoints endpoints"
  setup=$(printf '%s\n%s\n' "$setup" "$corner_setup" | sed '/^$/d' | sort -g | head -n 1)
  hold=$(printf '%s\n%s\n' "$hold" "$corner_hold" | sed '/^$/d' | sort -g | head -n 1)
done

# figures
echo "flow: done in $((SECONDS - start)) s"
echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

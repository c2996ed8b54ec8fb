#!/bin/bash
# usage: flow/run.sh [work folder]; the default is flow/ under $SIGNOFF_DIR, or build/flow
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=${work:-build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
lib_dir=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib

# yosys's abc writes its temporary files under TMPDIR
export TMPDIR=/tmp
export PDK_ROOT=$pdk_root

for tool in make yosys openroad sta klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/stepic_frame/base
reports=$work/reports/sky130hd/stepic_frame/base
logs=$work/logs/sky130hd/stepic_frame/base

# place, route and the flow's own DRC deck
for target in finish drc; do
  if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES=2 "$target" >"$work/$target.log" 2>&1; then
    tail -n 30 "$work/$target.log" >&2
    echo "flow: make $target failed, log in $work/$target.log" >&2
    exit 1
  fi
done

# violations
route=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
antenna=$(grep -o 'ANT-0002\] Found [0-9]* net violations' "$logs/5_2_route.log" | tail -n 1 | grep -o ' [0-9]\+ ' | tr -d ' ' || true)
drc=$(cat "$reports/6_drc_count.rpt" 2>/dev/null || true)
if [[ -z $route || -z $antenna || ! $drc =~ ^[0-9]+$ ]] || ! grep -q '</report-database>' "$reports/6_drc.lyrdb"; then
  echo "flow: routing, antenna or DRC report missing or unread" >&2
  exit 1
fi
echo "routing violations $route, antenna violations $antenna, DRC deck violations $drc"

# Timing at both ends of temperature for each corner, because the residue_sample path is
# slower at -40 C than at 100 C on the slow Liberty. Each corner has its own residue_sample budget.
setup=""
hold=""
for corner in slow:ss_100C_1v60:3.2 slow:ss_n40C_1v60:3.2 fast:ff_n40C_1v95:1.5 fast:ff_100C_1v95:1.5; do
  IFS=: read -r name lib budget <<<"$corner"
  log=$work/sta_$lib.log
  if ! FLOW_RESULTS=$results FLOW_SDC=$root/flow/stepic_frame.sdc RESIDUE_BUDGET_NS=$budget \
      CORNER_LIB=$lib_dir/sky130_fd_sc_hd__$lib.lib sta -no_splash -exit "$root/flow/sta.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "flow: timing at $lib failed" >&2
    exit 1
  fi
  if grep -q -E '^(Error|Warning)' "$log"; then
    grep -E '^(Error|Warning)' "$log" >&2
    echo "flow: timing at $lib has errors or warnings, log in $log" >&2
    exit 1
  fi
  corner_setup=$(awk '/^worst setup -?[0-9.]+$/ {print $3}' "$log")
  corner_hold=$(awk '/^worst hold -?[0-9.]+$/ {print $3}' "$log")
  if [[ -z $corner_setup || -z $corner_hold ]]; then
    echo "flow: no slack in $log" >&2
    exit 1
  fi
  echo "$name corner, $lib: setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup+="$corner_setup "
  hold+="$corner_hold "
done

echo "violations = $((route + antenna + drc))"
echo "setup_slack_ns = $(printf '%s\n' $setup | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' $hold | sort -g | head -n 1)"

# cpu of this script and every tool it ran
times > "$work/times.txt"
python3 -m stepic.cputime --times "$work/times.txt"

#!/bin/bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=${SIGNOFF_DIR:-$flow/../build/flow}
update=0
if [[ ${1:-} == --update ]]; then
  update=1
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# STOCK FLOW
# Results go to the run folder only. A stale tree from an earlier run is removed first,
# so that make cannot take an old result for a new one.
rm -rf "$work/orfs"
if ! /usr/bin/time -o "$work/cpu.txt" -f "%U %S" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work/orfs" \
    >"$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, log in $work/flow.log" >&2
  exit 1
fi
read -r user system <"$work/cpu.txt"
echo "* stock flow CPU time $(awk -v u="$user" -v s="$system" 'BEGIN {printf "%.1f", (u + s) / 60}') min"

# REPORTS
results=$work/orfs/results/sky130hd/mrf_seq/base
export MRF_RESULTS=$results
export MRF_SDC=$flow/mrf_seq.sdc
export MRF_ROUTE_METRICS=$work/orfs/logs/sky130hd/mrf_seq/base/5_2_route.json
export MRF_CELLS=$work/mrf_seq_cells.txt
for name in SLOW_LIB_FILES FAST_LIB_FILES; do
  value=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work/orfs" "print-$name" | sed -n "s/^$name: //p")
  [[ -f $value ]] || { echo "flow: no single Liberty file in $name" >&2; exit 1; }
  export "$name=$value"
done
for file in "$results/6_final.odb" "$results/6_final.spef" "$MRF_ROUTE_METRICS"; do
  [[ -s $file ]] || { echo "flow: missing $file" >&2; exit 1; }
done
rm -f "$MRF_CELLS"
if ! openroad -no_init -no_splash -exit "$flow/report.tcl" >"$work/report.log" 2>&1; then
  cat "$work/report.log" >&2
  echo "flow: the report failed" >&2
  exit 1
fi

# Every figure exactly once, with a number
names="route_violations clk_loads slow_setup_ns slow_hold_ns fast_setup_ns fast_hold_ns gate_setup_ns gate_hold_ns"
for name in $names; do
  if [[ $(grep -cE "^$name = -?[0-9]+(\.[0-9]+)?$" "$work/report.log") != 1 ]]; then
    echo "flow: the report has no single figure $name" >&2
    exit 1
  fi
  grep -E "^$name = " "$work/report.log"
done

# CELL LIST
if [[ $update == 1 ]]; then
  cp "$MRF_CELLS" "$flow/mrf_seq_cells.txt"
fi
if ! diff -u "$flow/mrf_seq_cells.txt" "$MRF_CELLS" >&2; then
  echo "flow: the routed cells differ from flow/mrf_seq_cells.txt, run flow/run.sh --update and commit" >&2
  exit 1
fi

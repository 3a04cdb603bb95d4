#!/usr/bin/env bash
# Dobbit logic through the stock OpenROAD flow on sky130hd, then its final figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/flow
cores=${NUM_CORES:-4}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# sources as the logic's own Makefile lists them
sources=$(make -s -C "$root/rtl" --no-print-directory --eval='flow-sources: ; @echo $(SOURCES)' flow-sources)
if [ -z "$sources" ]; then
  echo "flow: no sources from rtl/Makefile" >&2
  exit 1
fi
DOBBIT_SOURCES=""
for source in $sources; do
  DOBBIT_SOURCES="$DOBBIT_SOURCES $root/rtl/$source"
done
export DOBBIT_SOURCES DOBBIT_FLOW="$root/flow"

rm -rf "$build"
mkdir -p "$build"
cd "$build"

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" \
    NUM_CORES="$cores" > "$build/flow.log" 2>&1; then
  tail -n 30 "$build/flow.log" >&2
  echo "flow: the OpenROAD flow failed, log in $build/flow.log" >&2
  exit 1
fi

results=$build/results/sky130hd/dobbit/base
export DOBBIT_RESULTS=$results
if ! openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$build/final.txt" 2>&1; then
  tail -n 30 "$build/final.txt" >&2
  echo "flow: the final report failed, log in $build/final.txt" >&2
  exit 1
fi
echo "flow_minutes = $(( ($(date +%s) - start + 30) / 60 ))"

python3 "$root/flow/read_reports.py" --final "$build/final.txt" \
  --route-log "$build/logs/sky130hd/dobbit/base/5_2_route.log"

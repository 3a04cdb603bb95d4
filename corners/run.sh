#!/usr/bin/env bash
# Block benches at the crossed corners of corners/crossed.toml
#
#   corners/run.sh                          every bench below at every crossed corner
#   BENCHES="txser bias" corners/run.sh     some benches
#   CORNERS="ss_m40c_1v71" corners/run.sh   some corners
#   RUN_DIR=build/corners/X corners/run.sh  into an earlier folder, keeping the runs it holds
#
# Two runs at a time (JOBS=1 for one), each signoff sim with one core and one ngspice thread.
# Results go to build/corners/<UTC time>/: one folder per run, its printout and CPU time in
# logs/, and the figures of every run in table.md.
set -euo pipefail
cd "$(dirname "$0")/.."

config=corners/crossed.toml
corners=(${CORNERS:-ss_m40c_1v71 ff_125c_1v71 ss_125c_1v71_rclow ss_m40c_1v71_rclow
  ff_m40c_1v89_rchigh ff_125c_1v71_rchigh})
benches=(${BENCHES:-txser deser drvleg slicer slicer_mismatch drvleg_iv vrefdac bias
  rxstrobe_threshold dly_outb dly_duty monitor relring zcal dly loop})
samples=${SAMPLES:-20}
jobs=${JOBS:-2}
stamp=$(date -u +%Y%m%dT%H%MZ)
run=${RUN_DIR:-build/corners/$stamp}

# the configuration must list exactly the cells in cells/
listed=$(python3 -c 'import sys, tomllib
print(" ".join(sorted(tomllib.load(open(sys.argv[1], "rb"))["library"]["cells"])))' "$config")
present=$(ls cells/*.spice | sed 's|cells/||; s|\.spice$||' | sort | tr '\n' ' ' | sed 's/ $//')
if [ "$listed" != "$present" ]; then
  echo "cells in $config: $listed" >&2
  echo "cells in cells/:  $present" >&2
  exit 2
fi
signoff validate "$config" > /dev/null

mkdir -p "$run/logs"

# one run: BENCH CORNER
one() {
  local bench=$1 corner=$2 deck=$1 extra="--samples 0"
  if [ "$bench" = slicer_mismatch ]; then
    deck=slicer
    extra="--samples $samples"
  fi
  local log=$run/logs/$bench.$corner
  local rc=0
  if [ -f "$log.rc" ] && [ "$(cat "$log.rc")" -lt 2 ]; then
    echo "$bench $corner: kept from an earlier start"
    return
  fi
  {
    echo "started $(date -u '+%Y-%m-%d %H:%M UTC')"
    echo "commit $(git rev-parse --short HEAD)"
    git status --short -- cells benches
    sha1sum cells/*.spice benches/*.sp
  } > "$log.inputs"
  /usr/bin/time -o "$log.time" -f "%U %S %e" \
    signoff sim "$config" "$deck" --corner "$corner" -j 1 $extra --out "$run/$bench/$corner" \
    > "$log.out" 2>&1 || rc=$?
  echo "$rc" > "$log.rc"
  echo "$bench $corner: exit $rc, $(tail -1 "$log.time" | awk '{printf "%.0f CPU s", $1 + $2}')"
}
export -f one
export run config samples

for bench in "${benches[@]}"; do
  for corner in "${corners[@]}"; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -L 1 bash -c 'one "$0" "$1"'

# figures, one table per bench with a column per corner
# Single runs are read from their run.log, which holds every figure, and mismatch runs from
# the spread that signoff prints. A run that printed no figure has its message in the table.
figures() {
  local bench=$1 corner=$2 deck=${1%_mismatch}
  local out=$run/logs/$bench.$corner.out
  local line
  line=$(grep -E "^[a-z_0-9]+ $corner( mismatch)?: " "$out" | tail -1 || true)
  local folder=$run/$bench/$corner/spec/$deck/$corner
  local printed=$folder/run.log
  [ -f "$printed" ] || printed=$folder/command.log
  if [ "$bench" = "$deck" ] && [ -f "$printed" ]; then
    grep -E '^[A-Za-z_][A-Za-z_0-9]* = [^ ]+$' "$printed" | awk '{print $1 "=" $3}' || true
  elif [ -n "$line" ] && echo "${line#*: }" | grep -qE '^[a-z_0-9]+='; then
    echo "${line#*: }" | sed 's/, /\n/g'
  fi
}

failed=0
table=$run/table.md
first=$(grep -h '^started' "$run"/logs/*.inputs | sort | head -1 | cut -d' ' -f2-)
last=$(grep -h '^started' "$run"/logs/*.inputs | sort | tail -1 | cut -d' ' -f2-)
echo "# Crossed corners, schematic with padmon and bstlatch extracted, corners/run.sh, runs started $first to $last" > "$table"
for bench in "${benches[@]}"; do
  cells=$run/logs/$bench.cells
  : > "$cells"
  for corner in "${corners[@]}"; do
    log=$run/logs/$bench.$corner
    rc=$(cat "$log.rc" 2> /dev/null || echo none)
    cpu=$(tail -1 "$log.time" 2> /dev/null | awk '{printf "%.0f", $1 + $2}')
    echo "$corner|cpu_s|${cpu:--}" >> "$cells"
    echo "$corner|exit|$rc" >> "$cells"
    found=$(figures "$bench" "$corner")
    if [ -z "$found" ]; then
      failed=1
      message=$({ grep -m1 -E "^[a-z_0-9]+ $corner" "$log.out" || head -1 "$log.out"; } 2> /dev/null \
        | cut -d';' -f1 | tr '|' '/' || true)
      echo "$corner|no figures|${message#*: }" >> "$cells"
    else
      echo "$found" | sed "s/^\([^=]*\)=/$corner|\1|/" >> "$cells"
    fi
  done
  {
    echo
    echo "## $bench"
    echo
    awk -F'|' -v list="${corners[*]}" '
      BEGIN { columns = split(list, corner, " ") }
      {
        if (!($2 in seen)) { seen[$2] = 1; order[++names] = $2 }
        value[$1, $2] = $3
      }
      END {
        header = "| figure |"; rule = "|---|"
        for (c = 1; c <= columns; c++) { header = header " " corner[c] " |"; rule = rule "---|" }
        print header; print rule
        for (k = 1; k <= names; k++) {
          row = "| " order[k] " |"
          for (c = 1; c <= columns; c++)
            row = row " " ((corner[c], order[k]) in value ? value[corner[c], order[k]] : "-") " |"
          print row
        }
      }' "$cells"
    grep -h "^row " "$run"/logs/"$bench".*.out 2> /dev/null | sed 's/^/    /' || true
  } >> "$table"
done

echo "figures in $table"
exit $failed

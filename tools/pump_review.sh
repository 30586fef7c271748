#!/usr/bin/env bash
# Pump review runs
# Usage: tools/pump_review.sh RUNDIR DOCFILE
set -u
cd "$(dirname "$0")/.."
out=${1:?run folder}
doc=${2:?results file}
commit="$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- || echo '+changes')"
corners=(tt slow fast)
samples=(1 2 3 4 5 6 7 8)
mkdir -p "$out"

# Run one corner or sample into its own folder
run() {
  local name=$1 corner=$2 seed=${3:-}
  local dir=$out/$name
  rm -rf "$dir"; mkdir -p "$dir"
  echo "== pump-review: $name, started $(date -u +%H:%M:%S)"
  ( source tools/dev_env.sh "$corner" "$dir" $seed && exec build/bin/characterise pump-review ) \
    > "$dir/figures.txt" 2> "$dir/log.txt"
  local status=$?
  echo $status > "$dir/status"
  echo "== pump-review: $name, status $status, ended $(date -u +%H:%M:%S)"
}

# Run two lanes side by side, the corners first
lane_a() { run slow slow; run tt tt; for s in 1 2 3 4; do run sample_$s tt $s; done; }
lane_b() { run fast fast; for s in 5 6 7 8; do run sample_$s tt $s; done; }
lane_a & lane_b & wait

# Read one figure of a run, or a dash
figure() { sed -n "s/^$2 = //p" "$out/$1/figures.txt" 2>/dev/null | head -n 1 | grep . || echo "-"; }
status() { cat "$out/$1/status" 2>/dev/null || echo missing; }
cpu() { awk '/^ngspice .*: [0-9.]+ s CPU$/ { total += $(NF - 2) } END { printf "%.0f", total }' "$out/$1/log.txt"; }
names() { for run in "$@"; do sed -n 's/ = .*//p' "$out/$run/figures.txt" 2>/dev/null; done | awk '!seen[$0]++'; }

# Write the results file
{
  echo "# Pump review figures"
  echo
  echo "These figures come from the schematic (the pump, detector, filter and bias block on transistors, with a"
  echo "behavioural oscillator and divider where a run needs them). They were made by \`make pump-review\` at commit"
  echo "$commit, which runs tools/pump_review.sh and writes this file. The runs are left out of CI because no row of the"
  echo "specification judges them. doc/notes/pump_design.md describes the decks and figures."
  echo
  echo "## Corners"
  echo
  echo "| Figure | tt | slow | fast |"
  echo "|---|---|---|---|"
  names "${corners[@]}" | while read -r name; do
    echo "| $name | $(figure tt "$name") | $(figure slow "$name") | $(figure fast "$name") |"
  done
  echo
  echo "## Mismatch samples at tt"
  echo
  echo "Each sample has the header that signoff writes for its samples (the kit's mismatch libraries and"
  echo "\`.option seed=N\`), and runs the DC currents alone."
  echo
  echo "| Figure | $(for s in "${samples[@]}"; do printf '%s | ' "$s"; done)"
  echo "|---|$(for s in "${samples[@]}"; do printf -- '---|'; done)"
  names $(for s in "${samples[@]}"; do echo sample_$s; done) | while read -r name; do
    echo "| $name | $(for s in "${samples[@]}"; do printf '%s | ' "$(figure sample_$s "$name")"; done)"
  done
  echo
  echo "## Runs"
  echo
  echo "| Run | Exit status | ngspice CPU (s) | Last log line when it failed |"
  echo "|---|---|---|---|"
  for run in "${corners[@]}" $(for s in "${samples[@]}"; do echo sample_$s; done); do
    st=$(status "$run")
    last=""
    [ "$st" = 0 ] || last=$(tail -n 1 "$out/$run/log.txt" 2>/dev/null | sed 's/|/\\|/g')
    echo "| $run | $st | $(cpu "$run") | $last |"
  done
} > "$doc"
echo "== pump-review: wrote $doc"

# Fail when any run failed
failed=0
for run in "${corners[@]}" $(for s in "${samples[@]}"; do echo sample_$s; done); do
  [ "$(status "$run")" = 0 ] || { echo "== pump-review: $run failed" >&2; failed=1; }
done
exit $failed

#!/usr/bin/env bash
# Drift data for the logic bench from a vco_drift log
# Usage: tools/logic_drift_cases.sh DRIFT_LOG CORNER TABLE_TEMPERATURE COMMAND COMMIT > tests/cases/vco_drift_CORNER.txt
set -euo pipefail

log=${1:?usage: logic_drift_cases.sh DRIFT_LOG CORNER TABLE_TEMPERATURE COMMAND COMMIT}
corner=${2:?corner}
table_temperature=${3:?temperature of the corner parameter set}
command=${4:?command that made the log}
commit=${5:?commit it ran at}
[ -s "$log" ] || { echo "logic_drift_cases: no log at $log" >&2; exit 1; }
grep -q '^vco_drift: done$' "$log" || { echo "logic_drift_cases: $log does not end in done" >&2; exit 1; }

echo "# Drift of the search codes over temperature for the logic bench, corner $corner"
echo "#"
echo "# Generator: tools/logic_drift_cases.sh, from the log of: $command"
echo "# Commit: $commit"
echo "# Source: schematic simulation in ngspice of the oscillator at each temperature"
echo "# Each mode's code is the one the drift script picks at 27 C; its frequencies (MHz) at vctrl 0.3, 0.6 and 0.9 V"
echo "# follow for each temperature (C). table_temperature is the temperature of this corner's parameter set."
echo
echo "table_temperature $table_temperature"
for mode in low high; do
  code=$(sed -n "s/^vco_drift: $corner $mode mode at 27 C picks code \([0-9]*\) .*/\1/p" "$log")
  [ -n "$code" ] || { echo "logic_drift_cases: no 27 C pick for the $mode mode" >&2; exit 1; }
  for celsius in -40 27 125; do
    row="drift $mode $code $celsius"
    for vc in 0.3 0.6 0.9; do
      f=$(awk -v c="$corner" -v t="$celsius" -v m="$mode" -v k="$code" -v v="$vc" '
        $1 == "vco_drift:" && $2 == c && $3 == t && $4 == "C" && $5 == m && $6 == "code" && $7 == k &&
        $8 == "vctrl" && $9 == v { f = $11 } END { print f }' "$log")
      [[ "$f" =~ ^[0-9]+\.[0-9]+$ ]] || { echo "logic_drift_cases: no frequency for $mode code $code at $celsius C, $vc V" >&2; exit 1; }
      row+=" $f"
    done
    echo "$row"
  done
done

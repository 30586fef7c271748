#!/usr/bin/env bash
# Lock transient plot
# Usage: tools/plot_lock.sh RUN_DIR OUT.png
set -euo pipefail
dir=${1:?usage: plot_lock.sh RUN_DIR OUT.png}
out=${2:?usage: plot_lock.sh RUN_DIR OUT.png}
data=$dir/loop_settle_filter.txt
[ -s "$data" ] || { echo "plot_lock: $data is missing" >&2; exit 1; }
command -v gnuplot > /dev/null || { echo "plot_lock: gnuplot is missing" >&2; exit 1; }

# Plot vctrl and the pump node against time
echo "plot_lock: $data -> $out"
mkdir -p "$(dirname "$out")"
gnuplot <<GP
set terminal pngcairo size 900,500 font ",10"
set output "$out"
set xlabel "time (us)"
set ylabel "voltage (V)"
set grid
set key top right
set title "Lock transient, N = 27.2 (settling run: transistor pump side, fitted oscillator and divider)"
plot "$data" using (\$1*1e6):2 with lines lw 1 title "vctrl", \
     "$data" using (\$3*1e6):4 with lines lw 1 lc rgb "#b0b0b0" title "pump node"
GP

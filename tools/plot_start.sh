#!/usr/bin/env bash
# Cold-start plot
# Usage: tools/plot_start.sh TRACE_DIR OUT.png
set -euo pipefail
dir=${1:?usage: plot_start.sh TRACE_DIR OUT.png}
out=${2:?usage: plot_start.sh TRACE_DIR OUT.png}
trace=$dir/cold_start_trace.txt
events=$dir/cold_start_events.txt
for file in "$trace" "$events"; do
  [ -s "$file" ] || { echo "plot_start: $file is missing" >&2; exit 1; }
done
command -v gnuplot > /dev/null || { echo "plot_start: gnuplot is missing" >&2; exit 1; }

# Check that the files hold what the plot reads
awk '!/^#/ && (NF != 10 || $1 + 0 != $1) { exit 1 }' "$trace" || { echo "plot_start: $trace is garbled" >&2; exit 1; }
[ "$(grep -vc '^#' "$events")" -eq 5 ] || { echo "plot_start: $events does not hold five events" >&2; exit 1; }

# Plot the whole start-up above and the locked loop below, with the steps marked
echo "plot_start: $trace -> $out"
mkdir -p "$(dirname "$out")"
gnuplot <<GP
set terminal pngcairo size 800,560 font ",9"
set output "$out"
set multiplot layout 2,1
set grid
set xlabel "time after reset release (us)"
set key bottom right
lock = real(system("awk '/\"lock\"/ { print \$1 * 1e6 }' $events"))
stop = real(system("awk '/\"end\"/ { print \$1 * 1e6 }' $events"))

set title "Loop model cold start at 27.2, high mode, spread on"
set ylabel "oscillator frequency (GHz)"
set xrange [0:stop]
set yrange [3.0:3.8]
plot "$trace" using (\$1*1e6):(\$6 > 0 ? \$2*1e-9 : 1/0) with lines lw 1 lc rgb "#4a7ab0" title "each reference period", \
     "$events" using (\$1*1e6):(\$0 < 4 ? 3.0 : 1/0):(0):(0.8) with vectors nohead dt 2 lc rgb "#a04040" notitle, \
     "$events" using (\$1*1e6):(\$0 < 4 ? 3.74 - 0.06*(int(\$0)%2) : 1/0):2 with labels left offset 0.3,0 tc rgb "#a04040" notitle

set title "After lock: one 32 us spread triangle, 64-period mean"
set ylabel "oscillator frequency (MHz)"
set xrange [lock:stop]
set autoscale y
plot "$trace" using (\$1*1e6):(\$1*1e6 >= lock ? \$2*1e-6 : 1/0) with lines lw 1 lc rgb "#b8c8dc" title "each reference period", \
     "$trace" using (\$1*1e6):(\$1*1e6 >= lock && \$3 > 0 ? \$3*1e-6 : 1/0) with lines lw 2 lc rgb "#203a60" title "64-period mean"
unset multiplot
GP

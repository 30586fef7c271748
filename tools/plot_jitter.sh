#!/usr/bin/env bash
# Phase noise by source plot
# Usage: tools/plot_jitter.sh RUN_DIR OUT.png
set -euo pipefail
dir=${1:?usage: plot_jitter.sh RUN_DIR OUT.png}
out=${2:?usage: plot_jitter.sh RUN_DIR OUT.png}
data=$dir/jitter_sources.txt
[ -s "$data" ] || { echo "plot_jitter: $data is missing" >&2; exit 1; }
command -v gnuplot > /dev/null || { echo "plot_jitter: gnuplot is missing" >&2; exit 1; }

# One panel a mode, each source's L(f) at the oscillator and their sum
echo "plot_jitter: $data -> $out"
mkdir -p "$(dirname "$out")"
gnuplot <<GP
set terminal pngcairo size 800,360 font ",8"
set output "$out"
set datafile missing "nan"
set logscale x
set xrange [1e4:6e7]
set yrange [-170:-50]
set format x "10^{%L}"
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid
set key bottom left font ",8"
set multiplot layout 1,2 title "Phase noise by source at typical (model estimate from .noise and the ISF)"
names = "pump filter bias divider oscillator modulator"
do for [mode=0:1] {
  set title (mode == 0 ? "low mode, N = 20.0" : "high mode, N = 27.2")
  plot for [k=1:6] "$data" using 1:(column(1 + 7*mode + k)) with lines lw 1 lc k title word(names, k), \
       "$data" using 1:(column(8 + 7*mode)) with lines lw 2 dt 2 lc rgb "black" title "total"
}
unset multiplot
GP

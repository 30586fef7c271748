# Step ceiling of the loop's runs

## Settling run

The first loop's settling run used trap with reltol 1e-3 and a 1 ns step ceiling, and repeated a run that ngspice
stopped with "timestep too small" at a 0.7 ns and then a 0.4 ns ceiling. None of its sources sets a breakpoint, so
only the truncation test limited the step, and that test accepted 0.7 ns steps straight across the detector's
edges. vctrl then swung from 0.02 to 1.10 V, where the same deck with a 10 ps ceiling stayed within 0.52 to
0.67 V. The lock figures of those runs, the slow corner's included, were numerical and not the circuit's.

The settling run now uses trap with trtol 1 and a 50 ps ceiling, which resolves every reference, divider and
detector edge, and it is never repeated with another setting: a stop on the time step fails the bench.
`make loop-step-check CORNER=tt` runs it again at a 25 ps ceiling and compares the two. The tolerances are in
`tools/bench_loop.cpp` (every reference and divider edge within 10 ps, mean vctrl of the last 64 cycles within
1 mV, mean edge offset of the last 64 cycles within 2 ps). The result is in `doc/loop.md`.

## Transistor run

The ten transistor cycles run at a fixed 5 ps ceiling (59 steps an oscillator cycle at 3.40 GHz).
`make loop-tencycle-check CORNER=tt` runs them again at 2.5 ps, from the oscillator table's lock voltage, and
compares edges (5 ps), correction (2 mV), power (0.5 mW) and the count errors.

A first try at 5.88 ps (50 steps a cycle) stopped with "timestep too small" at 38.05 ns, on the bias block's
start-up sense transistor. That is the end of a falling edge of the reference's pulse source, whose corner is a
breakpoint. The transistor run's reference is now the same smooth source as the settling run's, and the run moves
it at its pause by altering two level sources (its edge time and the time its gate opens) instead of the pulse.

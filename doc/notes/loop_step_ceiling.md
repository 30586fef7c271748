# Step ceiling of the loop's runs

## Settling run

The first loop's settling run used trap with reltol 1e-3 and a 1 ns step ceiling, and repeated a run that ngspice
stopped with "timestep too small" at a 0.7 ns and then a 0.4 ns ceiling. None of its sources sets a breakpoint, so
only the truncation test limited the step, and that test accepted 0.7 ns steps straight across the detector's
edges. In a reproduction of that run at typical, made for the review of the first loop (transistor pump side,
fitted oscillator and divider, schematic), vctrl swung from 0.02 to 1.10 V, where the same deck with a 10 ps ceiling
stayed within 0.52 to 0.67 V. The lock figures of those runs, the slow corner's included, were numerical and not the circuit's.

The settling run now uses trap with trtol 1 and a 50 ps ceiling, which resolves every reference, divider and
detector edge, and it is never repeated with another setting: a stop on the time step fails the bench.
`make loop-step-check CORNER=tt` runs it again at a 25 ps ceiling and compares the two. The tolerances are in
`tools/bench_loop.cpp` (every reference and divider edge within 10 ps, mean vctrl of the last 64 cycles within
1 mV, mean edge offset of the last 64 cycles within 2 ps). The result is in `doc/loop.md`.

## Transistor run

The ten transistor cycles run at a fixed 5 ps ceiling (59 steps an oscillator cycle at 3.40 GHz).
`make loop-tencycle-check CORNER=tt` runs them again at 2.5 ps, from the oscillator table's lock voltage, and
compares edges (5 ps), correction (2 mV), power (0.5 mW) and the count errors.

A first try at 5.88 ps (50 steps a cycle, `make loop-tencycle-check CORNER=tt` at commit b8cdeb5) stopped with "timestep too small" at 38.05 ns, on the bias block's
start-up sense transistor. That is the end of a falling edge of the reference's pulse source, whose corner is a
breakpoint. The transistor run's reference is now the same smooth source as the settling run's, and the run moves
it at its pause by altering two level sources (its edge time and the time its gate opens) instead of the pulse.

The check at commit 6673d31 failed its own tolerances: the eleven edges moved by up to 81.6 ps and the correction
by 13.2 mV (64.8 against 77.9 mV), while the counts (0 and 0) and the power (40.34 against 40.28 mW) agreed. The
cause is trap's frequency error for an oscillator, about (ωh)²/12, which is 950 ppm at 5 ps and 240 ppm at 2.5 ps.
The oscillator runs free for about 55 ns before the release, so the predicted divider edge already differs by 39 ps
between the two runs. It is not fixed: a 2.5 ps ceiling would take about 54 minutes of CPU a corner, and shortening
the run before the release needs the modulator to start past its pipeline fill. The miss stands on the pending list.

On the repaired oscillator, filter and pump the check was run again (`make loop-tencycle-check CORNER=tt` at
commit bbca946, run C5). It failed in the same way: the edges moved by up to 78.9 ps and the correction by 11.3 mV
(71.4 against 82.7 mV), while the counts (0 and 0) and the power (46.33 against 46.27 mW) agreed. The predicted
divider edge differed by 39 ps before the release, as before. The settling run's check on the same commit agreed
(run C4: edges within 6.16 ps, mean vctrl within 0.012 mV, mean edge offset within 0.09 ps).

A third attempt ran the same check one step finer (run C6: `make loop-tencycle-check CORNER=tt` on a copy of
commit bbca946 with `tencycle_ceiling_s` at 2.5 ps, so against 1.25 ps). The edges moved by up to 20.5 ps and the
correction by 2.7 mV (82.7 against 85.3 mV), a quarter of C5's differences, as trap's (ωh)²/12 predicts. The
counts (0 and 0) and the power (46.27 against 46.16 mW) agreed. The two runs took 1715 and 3589 s of CPU. The
check's 5 ps and 2 mV need a ceiling near 1.3 ps for the CI run itself, which is out of CI's reach, so the miss
stays listed with these three attempts.

On the cancellation's pump (0.59 ns qwin, the DAC's sources and sinks switching in every window, held at zero
units) the settling run's check agreed again (run C7, `make loop-step-check CORNER=tt` at commit 8f19e46: edges
within 5.14 ps, mean vctrl within 0.066 mV, mean edge offset within 0.03 ps). The transistor run's check has not
been repeated on that pump.


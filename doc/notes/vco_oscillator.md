# Dual-resonance oscillator

The oscillator is two 1.0 nH centre-tapped coils with k = 0.30 (coil_pi), each tuned by a fixed cap_cmim, a 4-bit
switched bank and AC-coupled MOS varactors in four slices a node (vco_varactor_slices.md). Pair A is cross-coupled on tank 1 and supports both modes. Pair B takes
its bases from tank 2 and drives tank 1 without inversion, so it gives gain only to the odd (high) mode. A 3-bit
tail DAC mirrored from ibias feeds one pair at a time through the steering switches in vco_bank, and a boost leg
adds current to pair B alone in the high mode. Two 0.14 pF
capacitors between like nodes of the tanks lower the high mode against the low mode. You instantiate
the oscillator as `vco` from circuits/levels/vco.sp. The centre taps go to vdd25 inside the level.

## Ports

| Port | Level | Function |
|---|---|---|
| t1p, t1n | tank 1, about 2.5 V common mode | oscillator output (pair collectors), divider input |
| t2p, t2n | tank 2 | second tank, for probing only |
| vctrl | 0.3 to 0.9 V | varactor control; frequency rises with vctrl |
| ibias | sinks into a mirror | 100 uA at 27 °C, PTAT |
| b0..b3 | 2.5 V logic | bank code; a higher code adds capacitance and lowers the frequency |
| ma, mb | 2.5 V logic | steer the tail to pair A (low mode) or pair B (high mode); never both high |
| tail0..tail2 | 2.5 V logic | tail current at 27 °C: 0.6, 1.2 and 1.8 mA for codes 1 to 3, 3.6 mA more with tail2, so 5.4 mA at code 7 in the low mode. With mb, tail2 also switches a 1.5 mA boost into pair B, so 6.9 mA at code 7 in the high mode. Code 0 is no current |
| vdd25, vss | 2.5 V supply | |

The ports differ from the block plan as follows. vco_core has no en_a and en_b, since the steering switches and
tail code 0 already turn the oscillator off, and it gains tail_a, tail_b and tail to reach the steering switches in
vco_bank, and mb for the boost leg. The level `vco` therefore carries ma and mb as its mode and enable inputs.

## Mode start

1. Set tail code 0, then set ma (low mode) or mb (high mode). A mode change always passes through tail code 0.
2. For the high mode, set tail code 7. Pair B cannot sustain the low mode.
3. For the low mode, set tail code 3 (1.8 mA at 27 °C) and wait at least 20 ns, then step the code up to 7.

Scaled from the 15.4 mS that 1.92 mA gave, code 3 puts the pair's small-signal gm/2 near 14 mS at typical, inside the low mode's start-up window from the
reduced second-order network. The merged tank resistance seen by pair A is 101.5 Ω in the low mode and 53.5 Ω in
the high mode (benches/vco_tank.cir), so the window is gm/2 from 9.85 to 18.7 mS. The tail reference mixes the
PTAT ibias with a current from vdd25 (vco_high_swing.md), so by the same scaling gm/2 at code 3 rises to about 17 mS at the
cold fast corner and falls to about 11 mS at the hot slow corner, both inside the window. The start runs below
check it at every corner. Code 4 gives 3.6 mA, twice code 3, because tail2 carries most of the full current.

### Measured starts

bench_vco starts the oscillator at bank code 8 and vctrl 0.6 V, with the reference from a current source of 100 µA
at 27 °C scaled with absolute temperature. Each run is one ngspice process of benches/vco_start.cir.

| Run | Steering, tail code | Start | Length (ns) | Window (ns) |
|---|---|---|---|---|
| low | ma, code 3, code 7 from 20 ns | 1 mA, 150 ps into tank 1 | 45 | last 8 |
| high | mb, code 7 | 1 mA, 150 ps into tank 1 | 25 | last 6 |
| pair A from high | ma, code 7 | 10 mA, 150 ps into both tanks in antiphase | 25 | last 8 |

Each run begins at the operating point of its first tail code. The pass through code 0 is not simulated, because a
tail step is common mode and leaves the tank at rest. ngspice has no noise to start a tank, so the 1 mA pulse into
tank 1 alone stands in for it. It excites both modes equally and favours neither. Without it a start grows from
round-off, and the low mode builds only 2 mV in 20 ns at code 3. The mode is then chosen at code 7, which is the
case the sequence avoids, and pair B needs 45 ns to start. The third run starts pair A at full tail from a state in
the high mode, with the kick of the tuning runs. This is the fast-cold case of finding 8 in doc/design_review.rst.

The mode is told by the tanks' relative phase, never by frequency. The normalized correlation of the tank 1 and
tank 2 differential voltages over whole cycles of the window is above +0.5 in the low mode (tanks in phase) and
below -0.5 in the high mode (tanks opposed). The frequency comes from the rising zero crossings of the tank 1
differential voltage in the window. A start counts as good (`_ok` = 1) when it ends in the wanted mode with more
than 0.1 V peak-to-peak differential swing. A run with no oscillation, an unclear phase, or periods that differ by
more than 10% in the window gives 0 and no frequency figure. A failed ngspice run stops the bench.

The figures come from `characterise blocks` on the schematic at commit 6c237f9 (run folders build/blocks_tt,
blocks_slow and blocks_fast).

| Figure | tt | slow | fast |
|---|---|---|---|
| vco_start_low_mhz | 2489.0 | 2383.7 | 2612.5 |
| vco_start_low_ok | 1 | 1 | 1 |
| vco_start_high_mhz | 3362.0 | 3222.3 | 3528.8 |
| vco_start_high_ok | 1 | 1 | 1 |
| vco_start_pair_a_from_high_mhz | 2489.0 | 2383.6 | 2612.5 |

Pair A at code 7 ends in the low mode at every corner.

## Measured tuning

bench_vco tunes every bank code of both modes at vctrl 0.3, 0.6 and 0.9 V from a 10 mA, 150 ps kick in the wanted
mode's phase (benches/vco_tune.cir). Low-mode points run 8 ns at a 6.8 ps ceiling and are measured over the last
4 ns, high-mode points 7 ns at 5 ps over the last 3.5 ns. These agree with 12 ns and 10 ns runs within 0.3 MHz at
typical. A point that is not a settled oscillation in the wanted mode (by the phase test above) counts as missing,
and a missing point fails every coverage figure of its mode.

The search code of each mode is the code whose 0.6 V frequency is nearest 2.50 GHz x 0.9975 (low) or
3.40 GHz x 0.9975 (high). It is tuned from 0.3 to 0.9 V every 0.05 V, and the local Kvco is the slope of each
0.05 V segment. The spread is the larger distance of the least or largest local Kvco from the mean
(f(0.9 V) - f(0.3 V)) / 0.6 V, in percent of the mean, and must stay within 30%. The least swing is the smallest
tank 1 differential peak-to-peak over every code and vctrl point the bench runs in that mode.

The figures come from the same runs as the starts (schematic, commit 6c237f9).

| Figure | tt | slow | fast |
|---|---|---|---|
| low mode, lowest / highest frequency (MHz) | 2308.0 / 2750.6 | 2210.7 / 2631.5 | 2421.7 / 2889.3 |
| high mode, lowest / highest frequency (MHz) | 3126.3 / 3699.0 | 2998.6 / 3538.3 | 3279.2 / 3886.2 |
| least overlap of adjacent codes (% of step), vco_overlap_min_pct | 146 | 122 | 180 |
| varactor span, least over codes (steps), low / high | 2.47 / 2.62 | 2.22 / 2.45 | 2.80 / 2.94 |
| local Kvco at the search code, low mode, least / largest (MHz/V) | 93.6 / 108.1 | 77.7 / 107.8 | 100.0 / 115.4 |
| the same, mean (MHz/V) and spread (%) | 101.3 / 7.6 | 99.3 / 21.7 | 104.2 / 10.7 |
| local Kvco at the search code, high mode, least / largest (MHz/V) | 126.1 / 153.8 | 124.6 / 149.9 | 118.2 / 167.9 |
| the same, mean (MHz/V) and spread (%) | 142.0 / 11.2 | 141.9 / 12.2 | 145.2 / 18.6 |
| Kvco over 0.3 to 0.9 V near 2.50 / 3.40 GHz (MHz/V) | 101.3 / 142.0 | 102.5 / 141.9 | 104.2 / 145.2 |
| least tank 1 swing, low / high (V), vco_swing_min_* | 0.710 / 0.446 | 0.677 / 0.389 | 0.713 / 0.461 |
| tank 1 swing at the search code, high mode, over 0.3 to 0.9 V (V) | 0.498 to 0.512 | 0.514 to 0.527 | 0.474 to 0.487 |
| search code, low / high | 8 / 7 | 4 / 3 | 13 / 12 |
| vctrl capacitance at 0.6 V (pF) | 2.13 | 2.05 | 2.15 |
| power at code 8, vctrl 0.6 V, high mode (mW), vco_power_mw | 17.3 | 17.7 | 16.7 |
| power at code 8, vctrl 0.6 V, low mode (mW) | 13.7 | 14.0 | 13.2 |
| pair A Vce in the low mode, least (V) | 0.41 | 0.33 | 0.47 |
| largest HBT Vce (V) | 0.99 | 0.92 | 1.04 |

Every coverage limit is met with at least 0.87 bank step to spare at every corner. The tightest end is the bottom
of the low mode at fast (18.3 MHz below 2440 MHz, 0.87 steps of 21.1 MHz), then the bottom of the high mode at fast
(40.8 MHz, 1.48 steps of 27.6 MHz) and the top of the high mode at slow (58.3 MHz above 3480 MHz, 1.55 steps of
37.6 MHz), with the step taken between the two codes at that end of the bank from the bench's tuning files. The least high-mode swing is at code 15 and vctrl 0.3 V at every corner, and it is 3.0 to 3.5
times the divider's 0.13 V. The low-mode power and pair A's least Vce are read from the same tuning files.

The bench feeds ibias from an ideal PTAT source, 132.6 µA at the slow corner, while the bias block gives 118.5 µA
there (bias_ivco_ua). A hand run of benches/vco_tune.cir at slow, code 15 and vctrl 0.3 V in the high mode, with
tc = 82.4 so that the source gives 118.5 µA, swung tank 1 by 0.352 V.

The vctrl capacitance is a small-signal .ac at 1 MHz on the biased core without oscillation
(benches/vco_cvctrl.cir), so it is the same in both modes. In oscillation the tank swing spreads the varactor's
C-V edges further.

## Benches

| Deck | What it shows |
|---|---|
| benches/vco_coil.cir | coil Q and inductance (.ac); Q = 11.00 at 2.5 and 3.4 GHz, L = 1.02 nH |
| benches/vco_tank.cir | merged tank resistance in both modes, for the start-up window |
| benches/vco_tune.cir | tuning points over a range of codes and vctrl from a kick, with both tanks, the supply current and the Vce of pairs A and B |
| benches/vco_start.cir | start from rest with the low-mode sequence or pair B, and pair A from a high-mode state |
| benches/vco_cvctrl.cir | small-signal capacitance at vctrl over a range of vctrl |

bench_vco only sets deck parameters and measures. Each tuning process runs the 16 codes of one mode and vctrl
point with a `reset` between points (see vco_ngspice_state.md). The rows, then the search-code tables, the start
and the capacitance runs are independent, so the bench runs them on three threads. You can set
THUDRA_VCO_THREADS to 1 or 2 to share the machine with other benches.

The figures were made with `source tools/dev_env.sh CORNER build/osc_CORNER` and `build/bin/characterise blocks`,
all three corners at once, each with THUDRA_VCO_THREADS=1, so that at most three ngspice processes ran.

| Corner | Oscillator part, ngspice CPU (s) | Oscillator part, wall (s) | characterise blocks, wall (s) | characterise blocks, CPU (s) |
|---|---|---|---|---|
| tt | 526 | 611 | 1186 | 1043 |
| slow | 557 | 644 | 1188 | 1055 |
| fast | 575 | 668 | 1385 | 1241 |

In the runs at commit 6c237f9 (tt and slow side by side, then fast, on a shared machine) the oscillator part took
263, 272 and 283 s of ngspice CPU at tt, slow and fast, and the whole blocks bench 1246, 817 and 818 s of wall time.

The split varactor doubled the cost of a tuning point (about 6.5 s of CPU for a 12 ns low-mode point), so the
first version of the bench took 802 s of CPU at typical. The fit-only points at 0 and 1.2 V are gone and the runs
are shorter, which brought it to about 550 s. That is still above the 430 s of the former bench, but the three
threads bring the wall time of the oscillator part to about 3 minutes. With one thread on a shared machine, as in
the runs above, it takes 10 to 11 minutes.

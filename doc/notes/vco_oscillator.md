# Dual-resonance oscillator

The oscillator is two 1.0 nH centre-tapped coils with k = 0.30 (coil_pi), each tuned by a fixed cap_cmim, a 4-bit
switched bank and AC-coupled MOS varactors in four slices a node (vco_varactor_slices.md). Pair A is cross-coupled on tank 1 and supports both modes. Pair B takes
its bases from tank 2 and drives tank 1 without inversion, so it gives gain only to the odd (high) mode. A 3-bit
tail DAC mirrored from ibias feeds one pair at a time through the steering switches in vco_bank. Two 0.14 pF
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
| tail0..tail2 | 2.5 V logic | tail current at 27 °C: 0.6, 1.2 and 1.8 mA for codes 1 to 3, 10.2 mA more with tail2, 12 mA at code 7; code 0 is no current |
| vdd25, vss | 2.5 V supply | |

The ports differ from the block plan as follows. vco_core has no en_a and en_b, since the steering switches and
tail code 0 already turn the oscillator off, and it gains tail_a, tail_b and tail to reach the steering switches in
vco_bank. The level `vco` therefore carries ma and mb as its mode and enable inputs.

## Mode start

1. Set tail code 0, then set ma (low mode) or mb (high mode). A mode change always passes through tail code 0.
2. For the high mode, set tail code 7. Pair B cannot sustain the low mode.
3. For the low mode, set tail code 3 (1.8 mA at 27 °C) and wait at least 20 ns, then step the code up to 7.

Scaled from the 15.4 mS that 1.92 mA gave, code 3 puts the pair's small-signal gm/2 near 14 mS at typical, inside the low mode's start-up window from the
reduced second-order network. The merged tank resistance seen by pair A is 101.5 Ω in the low mode and 53.5 Ω in
the high mode (benches/vco_tank.cir), so the window is gm/2 from 9.85 to 18.7 mS. The tail reference mixes the
PTAT ibias with a current from vdd25 (vco_high_swing.md), so by the same scaling gm/2 at code 3 rises to about 17 mS at the
cold fast corner and falls to about 11 mS at the hot slow corner, both inside the window. The start runs below
check it at every corner. The code 3 to 4 step is large,
because tail2 carries most of the full current.

### Measured starts

bench_vco starts the oscillator at bank code 8 and vctrl 0.6 V, with the reference from a current source of 100 uA
at 27 °C scaled with absolute temperature. The three runs share one ngspice process with a `reset` between them.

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

The frequency comes from the rising zero crossings of the tank 1 differential voltage in the window, about 20
cycles. A start counts as good (`_ok` = 1) when it ends between 2.0 and 2.9 GHz in the low mode or between 2.95 and
4.1 GHz in the high mode, with more than 0.1 V peak-to-peak differential swing. A run with no oscillation, or with
periods that differ by more than 10% in the window, gives 0 and no frequency figure. A failed ngspice run stops the
bench.

The figures come from bench_vco on the schematic. The swings are taken from the bench's log.

| Figure | tt | slow | fast |
|---|---|---|---|
| vco_start_low_mhz | 2433.2 | 2338.0 | 2535.2 |
| vco_start_low_ok | 1 | 1 | 1 |
| vco_start_high_mhz | 3360.3 | 3230.8 | 3513.9 |
| vco_start_high_ok | 1 | 1 | 1 |
| vco_start_pair_a_from_high_mhz | 2433.1 | 2338.0 | 2535.2 |
| swing, low / high / pair A from high (V) | 0.61 / 0.27 / 0.60 | 0.71 / 0.29 / 0.70 | 0.48 / 0.23 / 0.48 |

Pair A at full tail ends in the low mode at every corner. At the fast corner (-40 °C) it leaves the high mode within
5 ns of the kick.

## Measured tuning

Figures come from tools/bench_vco.cpp on the schematic, with a 10 mA, 150 ps current kick in the wanted mode and
the frequency taken from crossings of the tank 1 differential voltage over the last 20 cycles or so.

| Figure | tt | slow | fast |
|---|---|---|---|
| low mode, lowest and highest frequency over codes, vctrl 0.3 to 0.9 V (MHz) | 2264.9 to 2704.1 | 2169.2 to 2583.9 | 2376.9 to 2841.3 |
| high mode (MHz) | 3139.8 to 3730.4 | 3006.1 to 3563.3 | 3296.8 to 3921.5 |
| least overlap of adjacent codes (% of step) | 110 | 96 | 126 |
| varactor span, least over codes (steps), low / high | 2.56 / 2.12 | 2.26 / 1.97 | 2.93 / 2.29 |
| Kvco near 2.50 GHz / 3.40 GHz (MHz/V) | 124 / 132 | 116 / 131 | 128 / 132 |
| vctrl capacitance at 0.3 / 0.6 / 0.9 V (pF) | 3.19 / 2.26 / 0.70 | 3.13 / 1.77 / 0.72 | 3.23 / 2.83 / 0.69 |
| power at code 8, vctrl 0.6 V (mW) | 11.4 | 13.4 | 9.6 |
| largest HBT Vce (V) | 0.92 | 0.87 | 0.95 |

The vctrl capacitance is a small-signal .ac at 1 MHz on the biased core without oscillation, so it is the same in
both modes. In oscillation the tank swing spreads the varactor's C-V edge, and the loop will see a smoother curve
than the table.

The varactor's C-V edge moves with the corner, mostly with vdd25 (the gate bias is a divider) and the hv
threshold. At the fast corner nearly all of the tuning lies between 0.6 and 0.9 V: at code 8 in the low mode Kvco is
27 MHz/V from 0.3 to 0.6 V and 236 MHz/V from 0.6 to 0.9 V. At slow the edge sits lower and the two halves are
96 and 97 MHz/V. The Kvco in the table is the average over 0.3 to 0.9 V, so take the local slope at the lock point
from the fitted curves when you set up the loop.

The tank 1 swing is about 0.6 V peak-to-peak differential in the low mode and 0.28 V in the high mode at typical.
The high-mode swing is limited by the 53.5 Ω merged tank resistance and falls to about 0.23 V at the fast corner.

## Benches

| Deck | What it shows |
|---|---|
| benches/vco_coil.cir | coil Q and inductance (.ac); Q = 11.00 at 2.5 and 3.4 GHz, L = 1.02 nH |
| benches/vco_tank.cir | merged tank resistance in both modes, for the start-up window |
| benches/vco_tune.cir | one tuning point from a kick, for quick checks |
| benches/vco_start.cir | start from rest with the low-mode sequence or pair B, and pair A from a high-mode state |

bench_vco takes about 3.3 minutes of one core a corner, of which the start runs take 12 s. Each tuning process
runs the 16 codes of one mode and vctrl point with a `reset` between codes (see vco_ngspice_state.md).

# Bias

The bias block is a current-mode bandgap on the 1.2 V supply. An amplifier holds two nodes at the same voltage
(node a on four Nx=1 npn13G2 junctions, node b on R0 in series with 32 such junctions), and one PMOS gate line
(vg) drives every mirror branch. Each branch then carries

    I = Vbe / R1 + Vt ln(8) / R0 = 23.3 uA (typical)

where the first term falls with temperature and the second rises. R1/R0 is set so that V_BG = I x R3 is flat
from -40 to 125 °C, and R3 is split into three equal segments whose taps give the filter's three preset
levels (bias_preset_levels.md). All resistors are rppd, so
I = V_BG / R3 moves with the rppd sheet resistance, and Icp x R2 (R2 being an rppd in the loop filter) depends on
V_BG alone. The current through the junctions of node a is Vt ln(8) / R0, which is PTAT, and the oscillator's
reference is copied from those junctions.

The block is built from repeated unit cells:

| Unit | Current | Gate | Use |
|---|---|---|---|
| bias_source | 11.7 uA from vdd | vg | core branches, two a branch |
| bias_sink | 11.9 uA into vss | nref | reference diode, amplifier tail, ibias_cp |
| bias_sink25 | 12.5 uA into vss, sg13_hv cascode with its gate at vdd | nref | 2.5 V reference of ibias_cml and ibias_out |
| bias_ptat25 | 25 uA PTAT (six Nx=2 copies of a Q1 junction), sg13_hv cascode with its gate at vdd | node a | 2.5 V reference of ibias_vco |
| bias_source25 | 25 uA from vdd25, sg13_hv PMOS with an sg13_hv PMOS cascode | pgn or pgv | the three 2.5 V outputs and their reference diodes |

The currents are at typical. A sink unit whose drain sits above the reference diode (0.37 V) carries more, so
the four ibias_cp units give 12.5 uA each at 0.6 V, and the core current was set for 50.0 uA there.

Each 2.5 V output is a mirror from vdd25. Two bias_sink25 units draw 25 uA through a diode-connected
bias_source25 (gate line pgn), and bias_ptat25 draws the PTAT 25 uA through a second one (pgv). An rppd resistor
in each reference branch, between the diode's drain and the cascode gate line (pcn or pcv), drops about 0.5 V,
which leaves about 0.4 V across every mirror device. Because the reference and output units are the same device
at the same gate voltages, their drain voltages are equal, and each output stays within 2% of its value from
0.2 V up to 1.9 V at every corner. The drop is the unit current times an rppd, so it follows V_BG rather than
the sheet resistance.

The ibias_vco units take their gate from pgf, which is pgv through a 1 MΩ, 10 pF low-pass (about 17 kHz), with a
switch that shorts the resistor for 1.3 to 2 µs after en. The oscillator's frequency follows this current, and
the filter keeps the PTAT reference's noise off it above the loop bandwidth (vco_bias_filter.md).

## Ports

| Port | Domain | Function |
|---|---|---|
| vdd | 1.2 V | supply of the core, the start-up and the 1.2 V output |
| vdd25 | 2.5 V | supply of the 2.5 V reference branches and outputs (sg13_hv devices only) |
| vss | | ground and substrate |
| en | 1.2 V CMOS | high enables the block; low gives the off state below; also sources the start-up pull-up |
| ibias_cp | 1.2 V | sinks 50 uA from the pump's PMOS input diode |
| ibias_vco | 2.5 V | sources a PTAT current, 100 uA at typical, into the oscillator's NMOS input diode |
| ibias_cml | 2.5 V | sources 600 uA into the divider's six NMOS input diodes |
| ibias_out | 2.5 V | sources 100 uA into the output buffer's NMOS input diode |
| vpreset | 1.2 V | the selected R3 tap (0.30, 0.60 or 0.90 V), an 8.6 to 38 kOhm source, so it must drive a gate only |
| preset_low | 1.2 V CMOS | high selects the low tap |
| preset_high | 1.2 V CMOS | high selects the high tap (V_BG itself); with both selects low vpreset is the middle tap |

To add a 2.5 V output, add a port and repeat bias_source25 on pgn and pcn (or on pgv and pcv for a PTAT
current) as often as the current needs, in 25 uA steps and never with `m=`. A unit on pgv is unfiltered, and one
on pgf adds its gate capacitance to the filter. To add a 1.2 V sink, repeat bias_sink on nref. No sg13_lv
device may connect to a 2.5 V node, which the cascodes of bias_sink25 and bias_ptat25 ensure for the reference
branches.

## Start-up and off state

At start-up, a weak PMOS (0.16 to 0.48 uA) pulls node st high and an NMOS on st pulls vg down until a copy of one
Q1 junction (XQs) carries more than the pull-up. The release senses the junction current rather than V_BG, because
the core also balances at about a third of its current with both junctions off (see bias_false_balance.md). The
pull-up takes its source from en and its gate from vss, so with en high and the core off st always sits at en and
the kick acts at DC. The on state is then the only operating point with en high, and an operating point that
starts from the off state, from the false balance or from vg at 0 V, 0.6 V or vdd converges to it
(bias_operating_point.md).

With en low, vg is pulled to vdd, nref and st to vss, and the pull-up has no supply. The 2.5 V reference branches
then carry no current, and the outputs pass only the leakage of their PMOS units (see the table below).

## Results

The figures below are from the schematic with estimated wire loads, made by `bench_bias` (decks bias_dc,
bias_pins and bias_start) at each corner, before R3 was lengthened for the high preset level. V_BG is now about
0.90 V and the middle tap 0.60 V (bias_preset_levels.md has the new figures). Every output is loaded by a copy of its user's input diode, so each
current is measured at the voltage that its user gives it. Start-up ramps both supplies from zero in 1 us with
en tied to vdd, and the start time runs from the beginning of the ramp until V_BG, vpreset and every output
current stay within 1% of their final values. Power counts the block's own supply current. The output currents
belong to their users' power (800 uA at 2.5 V, 2.0 mW at typical, and 50 uA at 1.2 V, 0.06 mW).

| Figure | tt | slow | fast |
|---|---|---|---|
| bias_vbg_v | 0.8019 | 0.8043 | 0.7998 |
| bias_icp_ua | 50.20 | 44.02 | 57.86 |
| bias_ivco_ua | 100.3 | 118.5 | 87.0 |
| bias_icml_ua | 602.3 | 530.2 | 692.6 |
| bias_iout_ua | 100.4 | 88.4 | 115.4 |
| bias_vpreset_v | 0.6015 | 0.6034 | 0.5999 |
| bias_start_us | 1.04 | 1.20 | 1.07 |
| bias_power_mw | 0.253 | 0.231 | 0.283 |
| largest HBT Vce in the start-up run (V) | 0.83 | 0.89 | 0.79 |

The spread of ibias_cp, ibias_cml and ibias_out across corners (-12% to +15%) is the rppd sheet resistance and is
intended. The users' diode voltages and the range over which each output stays within 2% of its value there
(bias_pins) are:

| Output | Diode voltage tt / slow / fast (V) | Within 2% at tt (V) | Within 2% at slow (V) | Within 2% at fast (V) |
|---|---|---|---|---|
| ibias_cp | 0.603 / 0.538 / 0.691 | 0.51 to 0.70 | 0.44 to 0.65 | 0.60 to 0.79 |
| ibias_vco | 1.036 / 1.156 / 0.943 | 0.20 to 2.14 | 0.20 to 1.91 | 0.20 to 2.20 |
| ibias_cml | 0.682 / 0.745 / 0.636 | 0.20 to 2.14 | 0.20 to 1.96 | 0.20 to 2.20 |
| ibias_out | 0.682 / 0.745 / 0.636 | 0.20 to 2.14 | 0.20 to 1.96 | 0.20 to 2.20 |

The PTAT current at typical runs from 78.1 uA at -40 °C through 99.6 uA at 25 °C to 132.0 uA at 125 °C
(bias_temp.cir), a ratio of 1.69 where absolute temperature gives 1.71, because the rppd resistance rises by
170 ppm/K. V_BG stays within 1.9 mV from -40 to 125 °C at typical.

Other runs, each on the schematic:

| Run | Result |
|---|---|
| 100 us supply ramp, bias_ramp.cir | starts at vdd 0.53 V (tt), 0.66 V (slow), 0.50 V (fast); the sg13_lv drains below the 2.5 V cascodes stay under 0.48 V |
| en low, bias_enable.cir | own supply current 8 nA (tt), 113 nA (slow), 1.4 nA (fast); largest output leakage ibias_cml, 0.14 uA (tt), 1.7 uA (slow), 0.02 uA (fast) |
| en falling, bias_enable.cir, 4 to 5 us after the edge | ibias_cml still 0.54 uA (tt), 1.9 uA (slow), 0.37 uA (fast), because pgn rises only by its own diode's current |
| en rising with supplies up, bias_enable.cir | V_BG reaches 0.792 V 98 ns (tt), 169 ns (slow) and 60 ns (fast) after the edge |
| 50 mV, 1 ns step on vdd, bias_step.cir (tt) | V_BG peaks 12.7 mV above its final value and is within 1 mV of it after 109 ns; the static shift is 0.8 mV |
| 50 mV step on vdd25, bias_step.cir (tt) | ibias_cml moves 0.02% |
| crossings, bench_bias | V_BG 0.8031 (ss, wcs, 1.14 V, -40 °C), 0.7989 (ff, bcs, 1.14 V, 125 °C), 0.7968 (ss MOS, bcs passives, 125 °C), 0.8048 (ff MOS, wcs passives, -40 °C); every one starts within 1.17 us, with Vce at most 0.92 V |
| source stepping alone, and the loop deck with the phase detector | see bias_operating_point.md |

In 40 mismatch samples at typical (seeds 1 to 40, the kit's mismatch libraries, bias_op.cir), V_BG has a sigma of
10.5 mV (1.31%) and a range of 0.783 to 0.823 V. The output sigmas are 1.30% (ibias_cp), 1.58% (ibias_cml),
1.67% (ibias_out) and 9.4% (ibias_vco). The PTAT output copies the core's four Q1 instances into six, and the kit
varies HBT area by 10% once a device instance, so its spread stays wide (see bias_junction_mismatch.md).
No AC loop-gain run was made; the stability of the core is judged from the supply-step response only.

## Running the benches

`bench_bias` runs four ngspice processes one after another in the run folder (about 12 s a corner): bias_dc
(operating point into copies of the users' input diodes), bias_pins (each pin swept with a source in place of its
diode), bias_hbts (a device listing for the Vce check) and bias_start (the ramp). It fails if an HBT passes
1.4 V, an output has not settled by the end of the 10 us run, or an output leaves 2% of its value within 50 mV
of its user's diode voltage.

The development decks in benches/ include header.spice and cells.spice from the folder they run in. Run
`source tools/dev_env.sh CORNER DIR`, copy the kit's `libs.tech/ngspice/.spiceinit` into DIR, and run
`ngspice -b` on the deck from DIR with PDK=ihp-sg13g2 set. For a mismatch sample, replace the corner sections of
DIR/header.spice by their `_mismatch` forms (for example `mos_tt_mismatch`, `res_typ_mismatch` and
`hbt_typ_mismatch`), change the seed in `.option seed`, and run bias_op.cir.

The npn13G2 instances have `selft=0` (see bias_hbt_thermal_node.md). Each dissipates under 20 uW, so
self-heating would raise it by under 0.2 K.

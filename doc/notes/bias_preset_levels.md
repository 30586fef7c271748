# Preset levels

The bias block gives the filter three preset levels, so the band search can count each code at a low and a high
control voltage and place the target in the middle of the code's range. R3 is split into three equal rppd
segments of 100.3 µm between V_BG and ground, and the core's 23.3 µA through them sets V_BG at about 0.90 V with
taps at 0.60 V and 0.30 V. Equal segments match, so the low and high levels lie symmetric about the middle at
every corner whatever the sheet resistance. vpreset is one of the three taps, chosen by two 1.2 V logic inputs:

| preset_low | preset_high | vpreset |
|---|---|---|
| low | low | middle tap, about 0.60 V |
| high | low | low tap, about 0.30 V |
| low | high | high tap (V_BG), about 0.90 V |

The logic must never raise both inputs. Each tap reaches vpreset through a transmission gate of minimum devices
(1 µm NMOS, 2 µm PMOS), and a NOR of the two inputs selects the middle tap. No DC current flows into vpreset,
which drives only the pump's buffer gates, so the switch resistance sets no error. The Thevenin resistance is
8.6 kΩ at the two lower taps and 38.7 kΩ at V_BG, which the mirror drives as a current source.

Raising V_BG from 0.80 V to 0.90 V leaves the PMOS sources of the output branch 0.24 V of drain voltage at slow
(vdd 1.14 V). V_BG at slow then sits 2.7 mV below typical, where it sat 2.4 mV above before, which is the
sources' channel-length modulation. The junctions and the core branches are unchanged.

Every deck in benches/ that instantiates the bias block ties both inputs to ground, and so does the pll level
(circuits/levels/pll.sp). The control logic's preset_low and preset_high outputs are not yet wired to the pll
level, whose ports are unchanged.

## Levels through the pump

The pump bench runs benches/pfdcp_preset_levels.cir at each corner: the bias block and the pump at code 20 with
the detector idle and preset high, into the filter of circuits/lf.sp and a 2.26 pF varactor stand-in. The
operating point is found at the low level, the level steps to high at 50 ns and back to the middle at 3.55 µs,
and the run ends at 4.55 µs. Each level is vctrl's mean over the last 40 ns before the level changes, and
preset_settle_us is the time from the low-to-high step until vctrl stays within 2 mV of the high level.

| Figure | tt | slow | fast |
|---|---|---|---|
| preset_low_v (tap) | 0.2976 (0.3006) | 0.2969 (0.2994) | 0.2965 (0.3003) |
| preset_mid_v (tap) | 0.5995 (0.6012) | 0.5943 (0.5989) | 0.5975 (0.6005) |
| preset_high_v (tap) | 0.9014 (0.9017) | 0.9085 (0.8981) | 0.8989 (0.9008) |
| preset_level_error_mv, largest vctrl minus tap | −3.00 | +10.39 | −3.77 |
| preset_settle_us | 1.721 | 3.077 | 0.790 |

These come from `source tools/dev_env.sh CORNER DIR; build/bin/characterise pfdcp` on commit e684e7d (schematic,
estimated wire loads). The levels hold within 5 mV of their taps at tt and fast. At slow the high level was still
falling when it was read, because the trim had not recovered after 3.5 µs, so its +10.39 mV is settling rather than
a static error, and the middle level read 1 µs later carries the same tail (−4.6 mV). The settling misses the 0.5 µs
aim at every corner. The run costs 8.7 to 11.9 s of CPU a corner at an 8 ns step ceiling. Checked once at tt against
a run at a 4 ns ceiling (characterise pfdcp-step-check, commit 6d7df81, whose pump had the 2.5 pF trim of the table
below), the levels agreed within 0.002 mV and the settling within 0.3 ns. The check was not repeated on the landed
pump.

The blocks bench at tt (commit e6fa248, the final bias block with the 2.5 pF trim in the pump) gives V_BG 0.9018 V
and bias_vpreset_v 0.6012 V, with ibias_cp 50.20 µA, ibias_vco 100.3 µA and ibias_cml 602.3 µA as before. Every
output settles within 1.36 µs of the supply ramp, ibias_vco behind its filter being the slowest as before. The bias
lines' share of the jitter estimate is 0.548 ps (low mode) and 0.511 ps (high mode).

## Why the step settles slowly

The buffer (cp_ota_buffer, 200 µA tails) must charge C2 through R2 as well as C1, about 380 µA at the start of
a 0.6 V step, and it slews. While it slews the dummy node lags bin by several hundred mV, and the dummy-node
trim, which integrates dmy − bin, winds its line (vbd) down to its lower limit (0.25 V at slow against about
0.40 V in balance). Once the buffer has caught up, the trim leg sources the excess into the dummy node, vctrl
overshoots by 20 to 27 mV, and the trim takes its own slow time to return. At slow the trim leg's gain is low at
that vbd, so the return takes microseconds.

Hand runs of the same deck at tt (2 ns ceiling, high level held 1.5 µs) with the circuit changed in copies of the
cell file:

| Change | Low to high within 2 mV (µs) | Peak vctrl (V) |
|---|---|---|
| none (10 pF trim capacitor, 1 µm bin gates) | 1.27 | 0.921 |
| buffer devices twice as wide, same current density | 1.26 | 0.919 |
| buffer devices four times as wide | 1.24 | 0.909 |
| trim capacitor 5 pF | 1.15 | 0.927 |
| buffer four times as wide, trim capacitor 5 pF | 1.12 | 0.907 |
| trim referred to out instead of bin | fails: vctrl 0.43 V at 1.5 µs against a 0.90 V level | |
| trim capacitor 2.5 pF, bin gates four times as wide (tried for the dummy node and taken back, pump_dummy_modulated.md) | 0.96 | 0.928 |

A wider buffer does not help, because its larger input gates slow vpreset (38.7 kΩ at the high tap) and the
trim still winds up. At slow, with the high level held 3.5 µs, the landed pump took 3.08 µs and the pump with
the 2.5 pF trim 2.69 µs. Holding the step near 0.5 µs needs the trim kept from winding up while the buffer
slews (a clamp on vbd near its balanced range, or a buffer that can drive the filter's 380 µA), which was not
tried. The loop model takes the measured preset_settle.

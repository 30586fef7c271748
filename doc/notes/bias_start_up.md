# Bias and oscillator start-up from the supplies

## Ladder reference start-up

The oscillator's ladder reference (XMN1, XMN2, XRREF, XMP1, XMP2 in `circuits/vco_core.sp`) is a threshold
reference with a second state at zero current. It used to be held out of that state by two injections into
vref: 1.4 to 1.8 uA mirrored from the tail reference, and 0.5 to 1.5 uA from a long PMOS (XMPK) with its gate at
vss, which was always on. With the bias block off, XMPK alone started the reference, so the reference and ladder
drew about 63 uA from vdd25.

The new start-up acts only while the reference is at zero:

| Device | Size | Job |
|---|---|---|
| XMM | hv NMOS 0.5/12 um | copies about 1 uA (1/130) of the tail reference |
| XMPD, XMPS | hv PMOS 0.5/2 um | mirror that current into node kick as its pull-up |
| XMK | hv NMOS 2/1 um, gate on vref | pulls kick to vss once vref is a threshold up |
| XMST | hv NMOS 0.5/4 um, gate on kick | pulls pref down while kick is high, which starts the loop |

Once the reference runs, kick sits within 5 mV of vss, so XMST passes only leakage and the reference carries no
start-up current. The sense chain keeps about 2 uA while ibias carries current. Because MN1 no longer takes the
injected current on top of its mirrored one, XRREF was shortened from 69.25 to 68.3 um to keep the ladder current.

The taps from a hand operating point of the former tail-start circuit (bias block with the oscillator core and
bank, solved with that deck's seed on vbg) before (commit 951a796) and after (commit 8d7458e), run U4, schematic:

| Tap (V) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| vb1 | 1.0412 | 1.0413 | 1.0139 | 1.0126 | 1.0235 | 1.0237 |
| vb2 | 1.2774 | 1.2776 | 1.2388 | 1.2367 | 1.2586 | 1.2590 |
| vb3 | 1.4827 | 1.4830 | 1.4342 | 1.4314 | 1.4631 | 1.4637 |
| vb4 | 1.6997 | 1.7001 | 1.6408 | 1.6372 | 1.6792 | 1.6799 |

At slow the taps sit up to 3.6 mV lower, because the old injection was largest there. The oscillator bench
(`bench_vco` alone, the tuning part of the blocks bench) at tt before (run U3, commit 951a796, 316 s of ngspice
CPU) and after (run U12, commit 8d7458e, 334 s), schematic:

| Figure | Before | After |
|---|---|---|
| vco_low_fmin_mhz / vco_low_fmax_mhz | 2307.98 / 2750.60 | 2307.97 / 2750.57 |
| vco_high_fmin_mhz / vco_high_fmax_mhz | 3126.27 / 3698.96 | 3126.26 / 3698.91 |
| vco_span_low_steps / vco_span_high_steps | 2.4678 / 2.6219 | 2.4675 / 2.6210 |
| vco_kvco_local_low_mean_mhz_per_v (min to max) | 101.255 (93.55 to 108.09) | 101.234 (93.52 to 108.12) |
| vco_kvco_local_high_mean_mhz_per_v (min to max) | 141.975 (126.13 to 153.79) | 141.929 (126.03 to 153.78) |
| vco_kvco_local_low_spread_pct / high | 7.609 / 11.160 | 7.618 / 11.204 |
| vco_cvctrl_high_pf | 2.1302 | 2.1309 |
| vco_power_mw | 17.325 | 17.309 |

## Off current still set by the tail reference

With en low the start bench reads 129.9, 108.8 and 153.8 uA from vdd25 at tt, slow and fast. The cause is XRR,
the 22.5 kOhm from vdd25 into the oscillator's tail reference, which conducts whether the bias block runs or not.
It keeps ibias near 60 uA with the bias block off, so the new start-up still sees a tail reference and starts the
ladder. Hand runs of the start deck at tt with XRR taken out of the netlist (vdd first, 10 us ramps, en raised
after the ramps) show what the ladder reference itself does:

| Run | Ladder start-up | vdd25 current with en low |
|---|---|---|
| U22 (commit 4c23728, XRR removed) | new | 0.31 uA |
| U23 (commit 951a796, XRR removed) | always-on PMOS | 63.35 uA |

In U22 the reference stays off (vref 0.055 V) until en rises, then starts from the bias block's current within
0.3 us, and the taps settle to the values above. The off current of the oscillator therefore falls to leakage
only when XRR is switched off with the bias block as well, which is not part of this change.

## Seeds removed

`benches/bias_tail_start.cir` seeded vbg with a `.nodeset`. Without it, its operating point with en high fails at
slow in gmin stepping, source stepping and the transient operating point (run U1 at commit 951a796, and run U5
with the new ladder start-up). Its job, the tail current's settling after en, is now done by the start bench's
cases that raise en after the ramps, so the deck was removed and `bias_tail_settle_us` comes from there (worst
of four cases). The other bias decks (bias_op, bias_temp, bias_enable, bias_step, bias_ramp) carry no seed and
run at tt, slow and fast (run U13).

The start bench needs its own operating point as the reference. A plain op of that circuit fails at slow as
above, and a DC sweep of vdd25 alone failed at tt and fast (hand runs U16). The deck therefore sweeps vdd from
zero at DC with vdd25 following it in proportion (a controlled source in series with the vdd25 supply, active
only in that mode) and en and the codes high. The last point of the sweep is the operating point, found with no
seed at all three corners.

## Start bench

`benches/bias_start.cir` holds the bias block with its users as loads: the oscillator core and bank on ibias_vco
(high mode, code 7, band 8, the tanks held at vdd25 through ammeters so nothing oscillates), the pump's input
diode on ibias_cp, the six bias mirror inputs of the divider on ibias_cml and the output buffer's on ibias_out.
Both supplies rise from zero one after the other, in either order, in 10 us or 100 ns each. With en tied to vdd
the codes follow vdd25. With en raised, en and the codes stay low for 2 us after the ramps, the supply currents
are read over the last 1 us of that hold, and then both rise. `bench_bias` runs the operating point and the eight
cases and compares the mean over the last 0.5 us of each case with the operating point.

| Figure | tt | slow | fast |
|---|---|---|---|
| start_vbg_v (worst case) | 0.90177 | 0.89812 | 0.90081 |
| start_vbg_error_pct | 0.012 | 0.000 | 0.017 |
| start_tail_error_pct | 0.310 | 0.358 | 0.238 |
| start_bias_error_pct | 0.524 | 0.596 | 0.461 |
| start_off_ua_vdd | 0.0147 | 0.195 | 0.0034 |
| start_off_ua_vdd25 | 129.9 | 108.8 | 153.8 |
| bias_tail_settle_us | 0.618 | 0.806 | 0.520 |
| ngspice CPU (s) | 74.0 | 73.8 | 86.5 |

The runs are U20 (tt), U18 (slow) and U19 (fast), commit 4c23728, schematic, each made by a scratch program
that calls `bench_bias_start` alone. The whole blocks bench at tt on the same commit (run U24, 2076 s of CPU)
printed the same start figures, and its oscillator figures match U12. The operating points are vbg 0.9019,
0.8981 and 0.9010 V with tails of 6.694, 6.728 and 6.482 mA. At tt and slow the worst tail and bias errors come
from the 10 us vdd-first ramp with en tied (ibias_vco 0.52 and 0.60% low at its end), and the other cases end
with ibias_vco 0.01 to 0.29% low. At fast every case ends with ibias_vco 0.43 to 0.46% low and the tail 0.22 to
0.24% low. The operating point is solved to ngspice's default reltol of 1e-3, which allows about 1.6 mV on the
1 MOhm filter node of ibias_vco. The same sweep at reltol 1e-4 at fast (hand run U16) moved ibias_vco by 0.1%
towards the ramps' value, so departures below about 0.5% are at the solver's tolerance.

The 10 us ramps with en tied settle slowly. The filter's fast start on ibias_vco shorts the 1 MOhm resistor for
1.3 to 2 us once en is high and the 2.5 V reference runs, which is while a supply is still ramping, and ibias_vco
then settles through the 10 us filter. In hand runs (U14 at tt, U15 at slow) the tail came within 1% of its final
value 32 and 33 us after the ramps had ended with vdd first, and 3 us after them at slow with vdd25 first, so
both cases run 50 us after the ramps. The same holds in the product whenever en rises before both supplies have
settled.

The bench uses gear, because trap stopped on an oscillator HBT's thermal node in the vdd25-first ramp at tt. At
slow the bias core's start after en stopped ngspice with timestep too small at a Q1 junction with 10 and 20 ns
ceilings, so a source that drives only its own 1 kOhm load puts time points every 2 ns for 400 ns after en. A
200 ns ceiling stopped the en-tied ramps at slow and fast, so the ceiling is 50 ns. A run at half the ceiling and
half the point spacing at tt (run U21, 121 s) agrees with U20: bias_tail_settle_us 0.626 against 0.618 us, the
error figures within 0.0001 points and the off currents within 0.01 uA.

At 74 to 87 s of ngspice CPU a corner, the bench is above the 60 s it was meant to cost. The op sweep takes 8 to
12 s at tt and fast, where its first point at zero supply falls back to ngspice's transient operating point, and
each case that raises en spends most of its 8 to 13 s in the bias core's start. The removed tail-start deck took
22 s at tt (run U27, commit 951a796), so each call of `bench_bias` costs about 55 to 65 s more than before. The
blocks bench and the loop bench's agreement run both call it.

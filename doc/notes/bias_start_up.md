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

The reference stays off with no current in ibias only until it first starts. Once running, it holds itself even
with ibias at zero, so after en has been high, taking en low leaves the reference and the ladder on and drawing
from vdd25. The off currents in this note hold before en first rises.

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

## Tail reference off with the codes

XRR, the 22.5 kOhm from vdd25 into the oscillator's tail reference (ibias), used to conduct whether the bias
block ran or not. With en low it kept ibias near 60 uA, so the ladder start-up still saw a tail reference and
started the ladder, and the start bench read 129.9, 108.8 and 153.8 uA from vdd25 at tt, slow and fast (runs U20,
U18 and U19, commit 4c23728). Hand runs of the start deck at tt with XRR taken out of the netlist (vdd first,
10 us ramps, en raised after the ramps) showed what the ladder reference itself does:

| Run | Ladder start-up | vdd25 current with en low |
|---|---|---|
| U22 (commit 4c23728, XRR removed) | new | 0.31 uA |
| U23 (commit 951a796, XRR removed) | always-on PMOS | 63.35 uA |

In U22 the reference stays off (vref 0.055 V) until en rises, then starts from the bias block's current within
0.3 us.

XRR now reaches ibias through an hv PMOS switch at its vdd25 end, driven by a NOR of the three tail codes. The
sequencer holds the codes at zero whenever en is low, so the switch opens with the bias block, and vco_core keeps
its ports. At code zero the tail is off, so the tail reference is not needed there.

| Device | Size | Job |
|---|---|---|
| XMRS | hv PMOS 80/0.45 um, 16 fingers | switch, 80 Ohm at typical, 120 at slow, 57 at fast (Vsg = vdd25) |
| XMRN0 to XMRN2, XMRP0 to XMRP2 | hv NMOS 0.5/0.45 um, hv PMOS 1/0.45 um | NOR of tail0, tail1 and tail2 onto the switch's gate |
| XRR | rppd 0.5/42.65 um | 42.8 um before, shortened by the switch's resistance at typical |

In the sequencer's zero-tail holds with en high (before each mode start, and after a failed calibration) ibias
carries the bias block's 100 uA alone, which is enough to start the ladder reference. When the codes leave zero,
ibias takes the extra 55 uA within a few ns, which is far shorter than the oscillator's start.

Note that the IP's off current now depends on the codes being low with en. With vdd down and vdd25 up, the code
level shifters and so the switch are undefined, as before.

The tail current of vco_core and bank alone (ideal PTAT source of 100 uA at 27 C into ibias, code 7, tanks held,
each corner's supplies) before (commit 87d305f) and after (commit df81fce), run U30, schematic:

| Corner, temperature | Tail before (mA) | Tail after (mA) | Change |
|---|---|---|---|
| tt, -40 C | 5.4363 | 5.4368 | +0.010% |
| tt, 27 C | 6.6777 | 6.6772 | -0.006% |
| tt, 125 C | 7.9158 | 7.9144 | -0.017% |
| slow, -40 C | 4.8802 | 4.8797 | -0.010% |
| slow, 27 C | 6.0786 | 6.0774 | -0.020% |
| slow, 125 C | 7.2031 | 7.2015 | -0.023% |
| fast, -40 C | 6.1164 | 6.1181 | +0.027% |
| fast, 27 C | 7.3915 | 7.3920 | +0.006% |
| fast, 125 C | 8.6842 | 8.6832 | -0.012% |

The changes stay below the 0.1% that ngspice's reltol allows, and the ladder taps vb1 and vb4 agree to 1 uV in
every row. The taps at the start bench's operating point (bias block and users) before (commit 87d305f) and
after (commit b633fd2), run U56, agree within 0.1 mV at tt, slow and fast, and equal the "after" columns of the
first table. In triode the switch's channel noise is that of its 80 Ohm, and XRR was shortened by as much, so the
branch's thermal noise stays that of 22.5 kOhm to first order. That is an estimate; no .noise run was made for
this change.

The oscillator bench (`bench_vco` alone) at tt before (run U12, commit 8d7458e, 334 s of ngspice CPU) and after
(run U32, commit df81fce, 380 s), schematic:

| Figure | Before | After |
|---|---|---|
| vco_low_fmin_mhz / vco_low_fmax_mhz | 2307.97 / 2750.57 | 2307.97 / 2750.57 |
| vco_high_fmin_mhz / vco_high_fmax_mhz | 3126.26 / 3698.91 | 3126.26 / 3698.91 |
| vco_span_low_steps / vco_span_high_steps | 2.4675 / 2.6210 | 2.4675 / 2.6210 |
| vco_kvco_local_low_mean_mhz_per_v (min to max) | 101.234 (93.52 to 108.12) | 101.234 (93.52 to 108.12) |
| vco_kvco_local_high_mean_mhz_per_v (min to max) | 141.929 (126.03 to 153.78) | 141.929 (126.02 to 153.79) |
| vco_kvco_local_low_spread_pct / high | 7.618 / 11.204 | 7.616 / 11.207 |
| vco_cvctrl_high_pf | 2.1309 | 2.1309 |
| vco_power_mw | 17.309 | 17.308 |

Run U64 (commit 47c11cc, with the vref sink of "Off state at slow over a long hold", 387 s) printed the same
figures as U32 to the digits shown, and the same start figures (vco_start_low_mhz 2488.96, vco_start_high_mhz
3362.02, both starts in the wanted mode).

## Seeds removed

`benches/bias_tail_start.cir` seeded vbg with a `.nodeset`. Without it, its operating point with en high fails at
slow in gmin stepping, source stepping and the transient operating point (run U1 at commit 951a796, and run U5
with the new ladder start-up). Its job, the tail current's settling after en, is now done by the start bench's
cases that raise en after the ramps, so the deck was removed and `bias_tail_settle_us` comes from there (worst
of four cases). The other bias decks (bias_op, bias_temp, bias_enable, bias_step, bias_ramp) carry no seed and
run at tt, slow and fast (run U13).

The start bench needs its own operating point as the reference. A plain op of that circuit fails at slow as
above, and a DC sweep of vdd25 alone failed at tt and fast (hand runs U16). The deck therefore sweeps vdd from
zero at DC with vdd25 and the codes following it in proportion (controlled sources in series with the vdd25
supply and the code source, active only in that mode) and en high. The last point of the sweep is the operating
point, found with no seed at all three corners. The codes used to sit at full vdd25 from the first point of the
sweep. With XRR's switch in place that sweep stopped at fast at 0.04 V of vdd, with timestep too small at a Q1
junction of the bias core (run U31, commit df81fce), and with the codes following vdd25 it converged (run U34).

## Start bench

`benches/bias_start.cir` holds the bias block with its users as loads: the oscillator core and bank on ibias_vco
(high mode, code 7, band 8, the tanks held at vdd25 through ammeters so nothing oscillates), the pump's input
diode on ibias_cp, the six bias mirror inputs of the divider on ibias_cml and the output buffer's on ibias_out.
Both supplies rise from zero one after the other, in either order, in 10 us or 100 ns each. With en tied to vdd
the codes follow vdd25. With en raised, en and the codes stay low for 2 us after the ramps, the supply currents
are read over the last 1 us of that hold, and then both rise. `bench_bias` runs the operating point and the eight
cases and compares the mean over the last 0.5 us of each case with the operating point.

The two en-tied 10 us cases run 50 us after the ramps and the others 6 us. The table gives the figures before the
changes below (runs U20, U18 and U19, commit 4c23728) and with them (run U62 at tt, slow and fast, commit
47c11cc), schematic. U62 is made of whole `bench_bias` runs, by a scratch program that calls it alone.

| Figure | tt before | tt now | slow before | slow now | fast before | fast now |
|---|---|---|---|---|---|---|
| start_vbg_v (worst case) | 0.90177 | 0.90177 | 0.89812 | 0.89812 | 0.90081 | 0.90081 |
| start_vbg_error_pct | 0.012 | 0.000 | 0.000 | 0.000 | 0.017 | 0.005 |
| start_tail_error_pct | 0.310 | 0.126 | 0.358 | 0.087 | 0.238 | 0.177 |
| start_bias_error_pct | 0.524 | 0.214 | 0.596 | 0.146 | 0.461 | 0.343 |
| start_off_ua_vdd | 0.0147 | 0.0147 | 0.195 | 0.195 | 0.0034 | 0.0034 |
| start_off_ua_vdd25 | 129.9 | 0.98 | 108.8 | 2.58 | 153.8 | 0.65 |
| bias_tail_settle_us | 0.618 | 0.553 | 0.806 | 0.676 | 0.520 | 0.484 |
| ngspice CPU of the start bench (s) | 74.0 | 94.2 | 73.8 | 96.5 | 86.5 | 117.0 |

The operating points are vbg 0.9018, 0.8981 and 0.9009 V with tails of 6.688, 6.726 and 6.479 mA. With en low
the vdd25 current is still falling over the 1 us in which the bench reads it, which is why it differs from case
to case (0.04 to 0.98 uA at tt, 1.1 to 2.6 uA at slow, 0.02 to 0.65 uA at fast). How it goes on over a long hold
is described under "Off state at slow over a long hold". The other bias figures of the same runs (operating
point, compliance, power) are unchanged to within 0.01% against runs U39 to U41 (commit bf04be1, before the
fast-start change), except for the 1 us supply ramp, where bias_start_us moved from 1.355 to 1.246 us at tt,
1.627 to 1.465 us at slow and 1.160 to 1.227 us at fast. Runs U36 to U38 (commit b633fd2, before the off-state
fix) gave the same figures as U62 within 0.02 points, except start_tail_error_pct and start_bias_error_pct at
fast (0.218 and 0.422).

The CPU times were taken with the machine's load near 10, and the en-tied cases now carry the 2 ns time points
as well (below), so they are not comparable with the earlier ones. No run was made to separate the two.

## Bench changes for the switched XRR

Two changes to the deck came with XRR's switch:

- The codes follow vdd25 in the operating point sweep (see "Seeds removed").
- The time points every 2 ns for 400 ns, which the en-raised cases place after en, are placed after vdd starts
  in the en-tied cases. Without them the 100 ns vdd25-first ramp with en tied stopped at slow with timestep too
  small at x1.a, 357 ns into the run (run U31, commit df81fce).

The bench uses gear, because trap stopped on an oscillator HBT's thermal node in the vdd25-first ramp at tt. At
slow the bias core's start after en stopped ngspice with timestep too small at a Q1 junction with 10 and 20 ns
ceilings, which is what the 2 ns points carry it through. A 200 ns ceiling stopped the en-tied ramps at slow and
fast, so the ceiling is 50 ns. A run at half the ceiling and half the point spacing at tt (run U45, commit
b633fd2, 142.6 s) agrees with U36: bias_tail_settle_us 0.555 against 0.554 us, the error figures within 0.001
points and the off currents within 0.01 uA.

## Fast start with a late supply

The filter's fast start on ibias_vco shorts the 1 MOhm resistor with XMf for 1.3 to 2 us, timed by a 1/64 copy of
the 2.5 V reference charging 0.5 pF. With en tied to vdd and vdd up first, the 2.5 V reference runs from about
1.3 V of vdd25, so the window ended while vdd25 was still ramping, and ibias_vco then settled through the 10 us
filter. In hand runs (U14 at tt, U15 at slow, commit 4c23728) the tail came within 1% of its final value 32 and
33 us after 10 us ramps.

Two faults were behind it, and each fix alone is not enough. Hand runs of that case at slow (vdd first, 10 us
ramps, en tied, 50 us after the ramps, XRR switched):

| Run | Change | vdd25 at the window's end | pgf - pgv at 18 us | Tail within 1% |
|---|---|---|---|---|
| U46 | timer supply XMt0 alone (bf04be1 with XMt0) | 1.99 V | 77 mV | 22.2 us after the ramps |
| U48 | XMf's well on pgv alone (bf04be1 with the well moved) | 1.34 V | 166 mV | 34.2 us after the ramps |
| U47 | both (the circuits of commit b633fd2) | 1.99 V | 2 mV | at the end of the ramps |

- XMt0, an hv PMOS of 4/0.45 um with its gate at vdd, now supplies the timer, so the window only counts once
  vdd25 is about a PMOS threshold above vdd. At the smallest difference that the supplies' 5% allow (2.375 V
  against 1.26 V) it still has 1.1 V of Vsg, so the window always ends.
- XMf's well moved from vdd25 to pgv. The switch's Vsg is only pgv, about 0.9 V at 1.9 V of vdd25, and with its
  well at vdd25 the body effect kept it nearly off through the ramp, so pgf lagged pgv by up to 0.4 V however
  long the window was. When the switch is off, both its junctions sit at zero bias across the 1 MOhm, and the
  well's leakage goes into pgv, which the reference diode holds.

With vdd25 first, the window still ends while vdd is ramping, because XMt0 is on throughout. At tt that case
(hand runs U49 at commit bf04be1 and U50 at commit b633fd2) came within 1% 13.1 and 12.2 us after the ramps.
With vdd first at tt, bench run U42 (aborted after five cases, commit 53db6d9) read the tail 0.86% and ibias_vco
1.4% high 6 us after the ramps, so a part of the settling through the filter remains there as well. Both en-tied
10 us cases therefore still run 50 us. A window that waits for vdd as well would need a vdd detector on the 2.5 V
side, which was not designed.

## Off state at slow over a long hold

The start bench reads the off current only 1 to 2 us after the ramps. Hand runs of the start deck at slow (vdd
first, 10 us ramps, en held low for 300 us) showed that the ladder reference did not stay off. At commit b633fd2
(run U51) vdd25 drew 2.08 uA from 25 us after the ramps, while ibias crept from 0.12 to 0.28 V on about 2 nA from
the bias block's idle ibias_vco output, kick sat near 0.2 V and vref rose from 0.07 to 0.2 V. After 150 to 190 us
the ladder reference started by itself and vdd25 drew 55.4 uA. At 125 C the reference's own leakage loop has no
stable zero-current state, and the creeping ibias feeds its start-up as well. Each fix alone failed:

| Run | Change on top of commit b633fd2 | vdd25 after 300 us with en low |
|---|---|---|
| U51 | none | 55.4 uA, started at 150 to 190 us |
| U53 | XRR behind two series switches with a shunt to vss between them | 55.4 uA |
| U57 ii | leakage sink of 20/0.45 um (gate at vss) on vref | 55.4 uA |
| U57 iii | that and a 2/0.45 um sink on kick | 55.4 uA |
| U58 a | ibias_vco clamped to vss while en is low | 55.4 uA |
| U58 b | the clamp and the kick sink | 55.4 uA |
| U59 c | sink of 200/0.45 um on vref | 55.4 uA, started by 150 us |
| U59 d | that sink and the clamp (commit 47c11cc) | 2.08 uA, vref falling to 8 mV |

Commit 47c11cc therefore adds both:

| Device | Block | Size | Job |
|---|---|---|---|
| XMVL | vco_core | hv NMOS 200/0.45 um, 40 fingers, gate at vss | leakage on vref beats XMP2's at zero current |
| XMvo | bias | hv NMOS 0.5/0.45 um, gate at enb | holds ibias_vco at vss while en is low |

With the reference running, XMVL takes a few nA from vref. The start bench raises the codes with en, so the
sequencer's zero-tail hold, where the ladder reference must start on the bias block's 100 uA alone against the
sink, was run by hand at slow and fast (run U65, commit 47c11cc, the en-raised vdd-first 10 us case with the
codes held low). vref ran 0.5 and 0.3 us after en, and vb4 reached its operating point (1.6372 and 1.6799 V)
within 4 us. In the vco_core check of run U30 repeated on commit
47c11cc (run U60) the tail is unchanged and the taps move by at most 0.12 mV (vb4 at fast and 125 C), and the taps
at the start bench's operating point (run U61) equal those of U56 at every corner. XMvo is off with en high.

The same 300 us hold on commit 47c11cc (run U63, 37 to 40 s of CPU each):

| Corner | vdd25 at 25 us | vdd25 at 300 us | vref at 300 us | Trend of vref |
|---|---|---|---|---|
| tt | 0.081 uA | 0.168 uA | 51 mV | rising, 33 to 51 mV |
| slow | 2.20 uA | 2.08 uA | 8 mV | falling |
| fast | 0.052 uA | 0.0014 uA | 45 mV | rising, 34 to 45 mV |

At slow the reference now stays off. At tt and fast vref still creeps up, more slowly than at slow before the fix
(at tt it went from 54 to 89 mV over the same time at commit b633fd2, run U54), so whether they stay off for
milliseconds was not simulated. The 2.08 uA at slow and 0.17 uA at tt were not broken down by device. At tt the
vdd25 current rises from 0.02 uA at 50 us to 0.17 uA at 200 us, as it did before the fix.

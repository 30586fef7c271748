# Phase-error timer and dn hold

The detector flags a phase error on perr and stops the pump when the reference misses an edge. Both work from two
timers, one on up and one on dn. Each timer times only the part of its own pulse that the other output does not
share (a nor2 of up with dnb, and of dn with upb), so it starts from the first edge and stops at the second. A
pulse trips its timer when its unshared part outlasts T_s, so the pulse width that trips it is T_pe = T_s plus the
overlap. T_pe follows the overlap at every corner by construction, and only T_s has to be sized.

T_s is an RC: 20 kΩ of rppd into about 45 fF of cap_cmim, with an NMOS on the other output's complement that
empties the capacitor as soon as the pulse ends. A Schmitt inverter (six devices, rising threshold near 0.73 V at
typical) turns the ramp into an edge. The flag and the hold are latches of nand gates:

| Signal | Set by | Cleared by |
|---|---|---|
| perr | either timer | the second reference edge after it rose (two dfrbp flops count the edges), or later while a timer is still tripped |
| hold | the dn timer | the next reference edge, through a dfrbp release flop that the hold frees |

While the hold is high an NMOS of the least width pulls the reset line low beside the reset nand2, and a PMOS
opens the nand2's supply. The release flop lets the hold go one clock-to-Q delay and two gates after the reference
edge, about 0.4 ns in a hand run at typical, so the up flop's master has closed on that edge before its reset ends, and the edge starts no up pulse. A
divider edge in the same 0.4 ns is lost too. The release and count flops take ref from a buffer of their own, and
div carries a second dummy buffer so that both inputs keep the same load. Neither latch has a seed. Either
can power up set, and it clears on the first (hold) or second (flag) reference edge (see "Start of the
detector's latches").

An up pulse is never cut, since only the dn timer sets the hold.

## Sizing

T_s has to clear the 0.82 ns of lag at the low mode's bottom (two oscillator periods at 2.44 GHz) with margin at
every corner. The RC and the gates spread by about ±20% over the corners, so fast sets the size, and typical and
slow carry more margin than they need. The margin is taken as the widest pulse that left perr low, less 0.82 ns and
the corner's overlap.

## Figures

Schematic simulation in ngspice, `source tools/dev_env.sh CORNER DIR; build/bin/characterise pfdcp` at commit
3ee622c. T_pe is the midpoint between the widest case of a sweep that left perr low and the narrowest that raised
it, the sweeps stepping by 50 ps (see below). The figures of both directions are the lower one.

| Figure | tt | slow | fast |
|---|---|---|---|
| T_pe, up / dn (ns) | 1.674 / 1.709 | 2.144 / 2.196 | 1.303 / 1.335 |
| Widest pulse that left perr low (ns) | 1.649 | 2.118 | 1.278 |
| Overlap (ps) | 423 | 609 | 311 |
| Margin over 0.82 ns and the overlap (ns) | 0.406 | 0.689 | 0.148 |
| Lag that trips a timer (T_pe less the overlap, ns) | 1.25 | 1.54 | 0.99 |
| perr in the three lock runs, highest (V) | 0.00002 | 0.00003 | 0.00002 |
| Reference stop: dn ends after the missing edge (ps / divider periods) | 2725 / 0.341 | 3600 / 0.450 | 2080 / 0.260 |
| Reference stop: vctrl 200 ns later / largest move (mV) | −28.0 / −290 | −30.0 / −314 | −25.4 / −252 |
| Reference stop: pump node's lowest (V), pulses after the stop | 0.097, 0 | 0.084, 0 | 0.136, 0 |
| ngspice CPU of the four new runs (s) | 82.7 | 109.1 | 81.8 |

The pump stops within half a divider period of the missing edge at every corner, and the hold keeps up and dn low
for the 200 ns after it. vctrl then sits 25 to 30 mV low, above the 20 mV aimed at. Of the 2.7 ns at typical, about
0.45 ns passes before the divider's edge shows as dn, 1.25 ns is T_s, and about 1 ns is the Schmitt's swing on the
slow ramp, the latch, the reset and the driver. The 2.5 mA of code 25 takes the pump node from 0.6 V to about 0.1 V
in that time, and C1 then shares the charge with C2 through R2, which makes the largest move on vctrl about ten
times the final one. Meeting 20 mV at code 25 needs about 3.2 pC, so about 1.3 ns of dn, which a timer that must
clear 0.82 ns at fast and spreads by ±20% over the corners does not leave for the response. The CPU figures come
from runs beside two other benches' runs on the machine, where the rest of the pump bench took 455 to 549 s against
the 260 to 320 s of its earlier records, so the four runs would take about 50 to 65 s a corner on an idle machine.

Against the pump bench's figures of run S8 (commit e403f48, same bench, detector without the timers):

| Figure | tt | slow | fast |
|---|---|---|---|
| static_phase_error_ps, S8 / now | 24.7 / 23.5 | 16.1 / 12.7 | 40.4 / 39.9 |
| ref_spur_dbc, S8 / now | −76.6 / −77.8 | −73.5 / −73.7 | −80.9 / −79.9 |
| pfd_overlap_ps, S8 / now | 421 / 423 | 605 / 609 | 309 / 311 |
| pfd_qwin_ps, S8 / now | 592 / 593 | 833 / 828 | 431 / 431 |

The overlap grew by 2 to 4 ps (the hold's pull-down and supply switch on the reset nand2), and the static phase
error moved by up to 3.4 ps at slow, more than the bench's 1 ps step tolerance. A likely part of that is the timers'
load on the pump's drives: upb, which switches up into out, carries a nor2 input and the emptying NMOS's gate,
while dn, which switches down into out, carries a nor2 input only. A dummy NMOS gate on dn and on up would even
them out. That has not been tried.

## Benches

The threshold runs (benches/pfdcp_perr.cir) have the detector alone at a 4 ns reference period. Each of the
pump's drive inputs is replaced by its pass gate's junctions (50 fF) and 40 Ω into 250 fF of switch gates, since
the pump costs about three times the detector's simulation time. A probe run times perr from the start of a dn
pulse and of an up pulse whose partner edge comes 2.6 ns later. Each direction is then swept in order of width
from 25 ps below the probe's delay to 225 ps above it in 50 ps steps. Only the cases up to the first that raised
perr are read, because perr stays up for two reference edges and the hold can take the next case's edges. The
threshold lies 37 to 89 ps above the probe's delay at typical and fast, and about 150 ps above it at slow, where
the overlap is the longest.

The reference-stop run (benches/pfdcp_refstop.cir) is the integer lock of the pump bench with the real filter and
the pump at code 25, the logic's trim at N = 27.2 from its reset bases. After three reference edges in lock the
source holds ref low, and the run goes on for 200 ns past the first missing edge. The step guide covers every edge
in lock, the divider edge at the missing edge, and the end of the dn pulse, placed from the probe's dn delay. The
step ceiling is 800 ps, eight times the bench's, since after the stop only the held detector's inputs and the
filter move. The run prints when the dn pulse ends after the missing edge, in divider periods, vctrl's move 200 ns
later and its largest move in between, and counts the up and dn pulses after the stop (0 means the hold held).

`characterise pfdcp-step-check` repeats the four runs at half their guide spacing and step ceiling (run at tt on
commit 3ee622c). The reference stop agrees: the dn pulse ends 0.13 ps apart (5 ps allowed), vctrl's shift and
largest move agree within 0.041 and 0.17 mV (0.5 and 1 mV), and neither run has a pulse after the stop. The
threshold check fails as written. It compares the widths of the two brackets case by case (3 ps allowed), but each
sweep is placed from its own probe, and the probe's delays moved by 10 ps (up) and 19 ps (dn) at half the step, so
the cases themselves differ by up to 30.6 ps. The brackets do overlap (up: 1649 to 1699 ps against 1659 to 1709 ps,
dn: 1685 to 1733 ps against 1655 to 1704 ps), and T_pe moved by 10 and 30 ps, inside the sweeps' 50 ps step. A check
that the brackets overlap and that the probes agree within a stated tolerance would fit the runs. It has not been
written. In the same run the charge run differed by 0.342% of full scale against 0.2% (0.50% at commit fa2ecd6),
the overlap by 0.19 ps and the lock offset by 0.10 ps.

## Failures on the way

- With a plain inv_1 on the timer's ramp (and a 7 × 7 µm capacitor), a hand run at typical showed the inverter
  taking about 0.4 ns to swing after the ramp passed half the supply, and the hold as long again to follow, with
  2.3 ns of dn after a missing reference edge. The Schmitt inverter with a wide NMOS pair swings in about 0.12 ns on
  such a ramp in a test of the cell alone. The response from the timer's decision to the end of dn is still about
  1 ns (see the figures).
- The first hold used an a21oi in place of the reset nand2 (B1 for the hold). Its series PMOS node added 13 ps of
  overlap at typical. The nand2 is back, with the hold's NMOS beside it and a PMOS in its supply. At 0.74 µm the
  NMOS's drain added 2 ps, at 0.15 µm about 1 ps.
- Taking the release and the edge count from qwin (a copy through one inv_1) started the window 10 ps later and
  widened it by 8 ps, and the DAC's charge a unit rose by 1.2 to 1.4%. The flops now take their own buffer of ref.
- The two latches came out of the operating point set at typical in one run (hold high at t = 0, so the first
  reference and divider edges were lost). The `.ic` fixes the start.
- In the first 4 ns sweep the divider source stayed high for half a period, so a wide case's falling edge came
  after the next case's rising edge and the source folded back. The divider is now high for 0.6 ns.
- A sweep window fixed at the probe's delay less 50 ps to plus 150 ps missed the slow threshold (no case raised
  perr). The window was moved to −25 to +225 ps.

## Not covered

The mismatch samples leave the threshold and reference-stop runs out. The crossings, the loop bench and the blocks
bench (whose model now takes T_pe from a threshold measurement of its own) were not run on this detector. A single
missing reference edge with the reference coming back was not simulated on the final circuit.

## Operating point of the loop's first guess

This section describes the former netlist, whose detector seeded both latches.

On the merged tree the loop bench's first-guess deck (loop_guess, an `op` of the whole loop less its divider at
27 °C with the slow models) found no operating point, where it had converged in 6 s in run S8, so the bench went
on without a guess after about 300 s of CPU. The detector's two new latches are left free in an op analysis,
since op ignores `.ic`. With `.nodeset v(hold)=0 v(perrq)=0` in the detector the same deck converged (hand run on
a copy of the V1 run folder at slow with the circuits of commit ae51d72). Swapping in the former detector or the
former oscillator core also made it converge, so the op was near its edge, and the nodeset takes it off that edge.

# Start of the ten-cycle transistor run

The ten-cycle run (`benches/loop_tencycle.cir`) starts the whole transistor loop from an operating point in which
the divider's nodes are held at a state taken from a short run of the divider alone. The loop then runs
under preset until the modulator sends its sequence, pauses, moves the reference and the preset release to a
predicted divider edge, and resumes for the ten reference cycles. The start-up is simulated once, in one
ngspice run.

## Start sequence

| Deck | Contents | Result |
|---|---|---|
| loop_divider_state | divider alone, supplies ramped over 0.5 ns with `uic`, tank drive at 3.4 GHz for 6 ns, then balanced | node voltages at 10 ns |
| loop_guess | whole loop from a copy of the pll level without its divider line (loop_pll_nodiv.sp in the run folder), `op` | node voltages as a first guess |
| loop_tencycle | whole loop, `.ic` on the divider's nodes, `.nodeset` on the rest, transient without `uic` | the ten-cycle run |

The detector's two latches (hold and the phase-error flag) carry no `.ic` or `.nodeset` in the detector's netlist
any more. The ten-cycle deck holds both clear with an `.ic` of its own, and the guess deck seeds them with a
`.nodeset`, so that this bench starts as it did before. Without them the guess at slow found no operating point
(run K3, "Transient op failed" after 320 s of CPU), and at typical the loop's operating point went through
dynamic and then true gmin stepping and had not converged when runs K2 and K21 were stopped, after 8 and 4
minutes. The ten-cycle deck and the stand-in fit solve with KLU, except on fast transistors, and the divider's
ckbias is left out of the `.ic` lines, because KLU refuses an initial condition on a node that only resistors
reach.

The `.ic` values hold the divider's nodes only while ngspice solves the operating point. The transient
therefore starts from a solution of the whole circuit, device-internal nodes included, and no element is added
to the IP. At typical the bias starts at its operating point (vbg 0.802 V), the oscillator swings from the first
nanosecond after the tank kick, and vctrl stays between 0.617 and 0.623 V under preset.

The inner nodes of the divider's two coupling capacitors (XCC1, XCC2) are not held. They sit on the tank, whose
common mode in the loop (1.87 V at typical) differs from the drive in the divider run. When they were held, the
operating point put a DC current through the coil, and the tank jumped to 8 V within the first picosecond.

The guess deck holds the missing divider's output (div) low, so that no gate floats, and is solved at 27 C at
every corner, because at 125 C its own operating point fails. The guess only has to be near the solution, and
the loop's operating point is then solved at the corner's temperature. Without a first guess the operating
point still converges at typical, but only after dynamic and true gmin stepping have failed, and it then takes
about 3 minutes of CPU instead of 12 s. At slow it does not converge at all. When the guess itself fails, the
bench goes on without it.

## Placing the reference

The modulator holds P at 0 (divide by 16) for the first 8 divider edges while its pipeline fills, so at typical
the first period with a modulus from the sequence starts at about 40 ns in the high mode. The run pauses at 46.5 ns
in the high mode and 62.5 ns in the low mode (the rule is in `doc/loop.md`), while a reference pulse is low. From the last divider edge, the edge before it, and the moduli present before
these edges and at the pause, the control block predicts the time of the divider edge two edges on. It then
alters the reference (the two level sources that set its edge time and gate) so that its edge reaches the phase detector 0.5 ns after that divider edge, with
one reference edge a period earlier, and alters the preset source to release 3 ns after that earlier edge. A
second pause ends the run 11 reference periods after the predicted edge.

You find the predicted edge, the release and the first moved reference edge in loop_tencycle_place.txt in the run
folder. When the last divider edge before the pause is too close to read its modulus, or the moved reference
would start before the pause, ngspice quits and the bench stops with a message. The start error
(tencycle_start_error_ps) shows how well the prediction held.

## Starts that failed

| Start | Result |
|---|---|
| whole-loop operating point | gmin stepping, source stepping and the transient operating point fail |
| operating point without the divider, `.ic` on every node, `uic` | stops at the first time point, "temperature limiting function received NaN" |
| power-up from zero, supplies ramped over 1 ns, `uic` | runs, but needs more than 200 ns before the loop can be released |
| KLU with the `.ic` holds | refuses `.ic` on a node that only resistors reach (the divider's ckbias), so ckbias is not held |

The divider has no stable DC state. With the tank at rest, the capacitive coupling gives both clock inputs the
same bias, and the CML stages then oscillate on their own. The divider run shows this after its drive stops.

With `uic`, every node without an `.ic` starts at zero, and so do the internal nodes of the HBT and PSP models.
The first time point then sees junctions forward biased by volts.

## Starts without seeds

The aim was a start with no `.nodeset`, no divider `.ic` and no `rshunt`, either from the supplies (a ramp from
zero, where the first point needs no operating point) or from en after an all-off operating point. Every trial
below used the stand-in fit's deck and parameters of run K1 at typical (code 7, vpre 0.6474 V), the detector
without its latch seeds, and no `rshunt`. None of them reached a state that the ten-cycle run could start from, so
the bench still starts from the held operating point above. A start without seeds needs the start-ups of the
bias block and of the detector's latches, and the operating point must then be shown at typical, slow and fast
again.

| Run | Start | Result | CPU (s) |
|---|---|---|---|
| K7 | operating point, no seed | dynamic and true gmin stepping, source stepping and the transient operating point fail | 55 |
| K14 | the same with KLU | the same, with singular matrices at a cascode node of the bias block's 2.5 V mirrors (xcml23.mid) and in the detector's count flops | 37 |
| K13 | operating point with en low, en rising at 1 ns | the same three methods fail | 68 |
| K12 | ngspice's transient operating point (`optran 0 0 0 1n 3u 1u`, supplies ramped over 1 µs) | "Transient op failed, timestep too small" | 21 |
| K8 | supplies ramped from zero over 1 ns with `uic`, oscillator tails off, quiet ceiling 6.4 ns | stops at 148.8 ns, "Timestep too small" at the output buffer's cascode HBT (xout.xq6) | 38 |
| K9 | as K8, quiet ceiling 400 ps | stops at 148.9 ns at the same HBT | 48 |
| K10 | as K8, Gear for the quiet part | stops at 148.4 ns at the same HBT | 46 |
| K11 | as K8, every npn13G2 with `selft=0` (a trial only) | stops at 148.8 ns at the bias block's xq1a, without the NaN message | 49 |

In K8 to K11 the quiet part is cheap (268 time points for the first 149 ns). The bias block stays off until about
90 ns, as its weak start-up intends, and vbg then rises to 1.08 to 1.11 V within 15 ns. Meanwhile vctrl falls from
1.16 V to 0.05 V, because the preset buffer has no current, and it is still moving (0.39 V at 137 ns, then falling)
when the run stops. The divider's output stays high, so the divider does not oscillate on its own while its bias
comes up. The stop at 148 to 149 ns did not move with the ceiling, the integration method or the HBTs'
self-heating, so it comes from the circuit's own start and not from the step. Its cause was not found. Even
without the stop, the bias block's fast start keeps its filter shorted for 1.3 to 2 µs, and vctrl must settle
at the preset again, so the start would have to run well past 300 ns.

## Changing the step ceiling during a run

A transient without its own tmax takes (tstop − tstart)/50 as its ceiling when the variable nostepsizelimit is
set, and tstep when it is not. ngspice repeats this rule each time a paused run resumes, so a run can start at a
large ceiling and go on at tstep:

    set nostepsizelimit
    stop when time > 5n
    tran 5p 10n
    unset nostepsizelimit
    delete all
    resume

Run K18 (a 1 GHz RLC deck) shows it. Before the pause the steps grew to 162 ps (ceiling 200 ps), and after it
every step but the first (13.3 ps) stayed at or under 5 ps, 999 steps over the last 5 ns. The quiet ceiling then
follows the run's length and cannot be set on its own (for the ten-cycle run it would be 3 ns or more). A
snapshot (`snsave`, then `snload` of a deck with another tmax) does not help, because the resumed run keeps the
saved ceiling (run K19: 141 ps steps after the load where 5 ps was asked), and snsave does not handle XSPICE
devices such as the modulator, by ngspice's own warning text. The switch was not needed in the end, because no
start without seeds got past 149 ns.

In a power-up from zero the bias block starts slowly by design. Its start-up pull-up carries 0.2 to 0.5 uA,
and its kick must pull the mirror gates against the 40 um by 40 um compensation capacitor. The block was off
for 80 to 100 ns, and vbg overshot to 1.05 V and was still at 0.72 V at 220 ns. While the bias is off, ibias_cp
is zero, so the pump's dummy-node buffer, which drives the filter during preset, has no current. The preset
switches tie the filter to that buffer's output, and vctrl fell from 0.62 V to 0.05 V although preset was
high. The oscillator started at about 140 ns.

## Run time and results

At typical the whole bench step takes 595 s of CPU: 16 s for the divider run, 18 s for the guess, 2 s for the
HBT listing and 559 s for the ten-cycle run (12 s of it for the operating point, and about 3.8 s for each
nanosecond of the transient). At fast the transient costs about 5.2 s a nanosecond, and the step takes 788 s.
The power-up start with a separate probe run took about 30 minutes at typical.

The runs below came from an earlier form of the bench, with a pulse reference and an oscillator table 0.3 V apart,
on a busier or quieter machine than later runs. The current figures and run times are in `doc/loop.md`. Results
with the corner's high-mode table from the oscillator fit and the table's lock voltage as vpreset:

| Corner | Code | vpreset (V) | tencycle_count_errors | tencycle_correction_mv | tencycle_start_error_ps | power_mw | hbt_vce_max_v | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typical | 7 | 0.6169 | 0 | 70.8 | −526 | 40.34 | 1.186 | 595 |
| fast | 12 | 0.6535 | 0 | 79.9 | −526 | 46.30 | 1.213 | 788 |
| slow | 3 | 0.5849 | 0 | 27.9 | −526 | 35.90 | 1.055 | 574 |

The fast row was run with the guess solved at −40 C, before the guess was moved to 27 C.

Every counted divider period holds the modulus sent to within 0.025 oscillator cycles at every corner. The moduli of
the ten periods are 27, 29, 25, 28, 27, 27, 29, 25, 28 and 27. vctrl falls from 0.617 V at the release to
0.546 V over the ten cycles, which slows the oscillator whose divider edge leads the reference by 0.53 ns.

## Runs with KLU and without the detector's own seeds

The runs below are `characterise loop` at each corner, limited to its transistor part (the fits, the preparation
and the ten-cycle run) by a copy of the bench that left out the settling run and the model comparison and was not
committed. In every run but K1 that copy also made the bench's side runs one after another, so that each run held
one ngspice process. They ran on the schematic while other benches kept the machine at a load average of 8 to
11 on its 8 cores, so their CPU times are longer than on an idle machine. K1 is commit 951a796, before these
changes. K22 is commit 721a110, whose deck and parameters at typical are those of the current commit. K3 is
commit 90b46b1: KLU, but without the latch hold and seed, where the guess at slow failed and the bench went on
without it.

| Figure | K1, typical, before | K22, typical | K3, slow, commit 90b46b1 |
|---|---|---|---|
| loop_band_code | 7 | 7 | 2 |
| loop_lock_table_v (V) | 0.689154 | 0.689154 | 0.521951 |
| loaded oscillator under preset, 6 to 14 ns | 3393.534 MHz at 0.6449 V | 3393.535 MHz at 0.6449 V | 3393.761 MHz at 0.7144 V |
| loop_standin_scale_ppm | −1800.97 | −1800.98 | −1754.41 |
| standin_error_pct | 0.00258265 | 0.00258259 | 0.00100653 |
| tencycle_count_errors | 0 | 0 | 0 |
| tencycle_correction_mv | 104.403 | 104.404 | 97.4976 |
| tencycle_start_error_ps | −525.927 | −525.929 | −526.109 |
| power_mw | 53.0834 | 53.0834 | 45.6374 |
| hbt_vce_max_v | 1.18497 | 1.18496 | 1.0556 |
| stand-in fit, CPU (s) | 299.1 | 144.0 | 203.4 |
| divider state, guess, HBT listing, CPU (s) | 27.6, 12.4, 3.9 | 26.3, 11.0, 5.1 | 25.3, 320.4 (failed), 4.9 |
| ten-cycle deck, CPU (s) | 1642.3 | 1403.0 | 1378.5 |

At typical every figure agrees to its fifth or sixth digit, so KLU and the moved latch hold leave the run where it
was. Both operating points of K22 were solved directly, where K1 needed dynamic gmin stepping in each. The
ten-cycle deck took 239 s (15%) less CPU and the stand-in fit 155 s (52%) less. The step ceiling did not change,
so the check at half the ceiling was not repeated. In K3 both operating points needed dynamic gmin stepping, and
it took no latch hold, so its slow row stands for the transient and not for the current start.

At fast, KLU lost the stand-in fit's operating point once more (run K23 on commit 721a110: dynamic gmin stepping
failed with a singular matrix at the oscillator's tail_b, and true gmin stepping had not converged when the run was
stopped), as it had before the latch hold. The deck therefore takes the default solver on fast transistors (commit
11ee8dd).

Runs K24 and K25 are `characterise loop-fits` at slow and fast on commit 11ee8dd, the same copy of the bench
making its side runs one after another. They show the current start at both corners up to the stand-in fit. The
guess converged with the latch seed, and the stand-in fit's operating point needed dynamic gmin stepping at both
corners (KLU at slow, the default solver at fast). The ten-cycle run itself was not run at slow or fast on the
current commit, for lack of time.

| Figure | K24, slow | K25, fast |
|---|---|---|
| loop_band_code | 2 | 12 |
| loop_lock_table_v (V) | 0.521951 | 0.616868 |
| loaded oscillator under preset, 6 to 14 ns | 3393.761 MHz at 0.7144 V | 3392.751 MHz at 0.5661 V |
| loop_standin_scale_ppm | −1754.41 | −1996.33 |
| stand-in fit, CPU (s) | 218.7 | 309.7 |
| divider state, guess, HBT listing, CPU (s) | 26.5, 8.4, 4.2 | 32.4, 9.4, 4.2 |

Runs K26 and K27 are the same at slow and fast on commit 951a796, before these changes. Their loaded oscillators
agree with K24 and K25 to the last printed digit (3393.761 MHz at 0.7144 V and 3392.751 MHz at 0.5661 V), and
their stand-in fits took 276.5 s and 303.8 s of CPU. At slow KLU therefore saved 58 s (21%) of the fit, and at
fast, with the same solver, the two runs differ by 2%, within the spread of the machine's load. At slow the loaded
oscillator is also the same as in K3, so the latch hold and the guess do not move the stand-in.

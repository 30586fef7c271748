* Tri-state phase-frequency detector

.subckt pfd ref div up upb dn dnb qwin early perr vdd vss

* input buffers
Xbref refc ref vdd vss sg13g2_buf_1
Xbdiv divc div vdd vss sg13g2_buf_1
Xbaux refa ref vdd vss sg13g2_buf_1
Xbrel relc ref vdd vss sg13g2_buf_1
* dummy buffers give div the same input load as ref
Xbdum divx div vdd vss sg13g2_buf_1
Xbdm2 divy div vdd vss sg13g2_buf_1

* detector flops
Xfup qu qub refc vdd rstb vdd vss sg13g2_dfrbp_1
Xfdn qd qdb divc vdd rstb vdd vss sg13g2_dfrbp_1

* reset path
* The nand2 drives the flops' resets directly. Their reset-to-Q delay and the drivers alone
* keep both outputs high for about 0.4 ns, long enough for the pump switches to turn fully
* on, so narrow phase errors still reach the filter as charge. A delay cell here added
* 0.08 ns, and a dfrbp_2 pair gave no shorter overlap.
Xrn rstb qu qd vddr vss sg13g2_nand2_1
* The hold pulls the reset low beside the nand2 and opens its supply, so the nand2's pull-down,
* which sets the overlap, keeps its load. An a21oi in its place added 13 ps of overlap. The
* pull-down is at the least width, since at 0.74 um its drain alone added 2 ps.
XNH rstb hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPH vddr hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pump drivers
* buf_8 for short edges, since the static offset grows with the edge time (each is four
* multi-finger devices, so a smaller cell would not save simulation time)
Xdu up qu vdd vss sg13g2_buf_8
Xdub upb qub vdd vss sg13g2_buf_8
Xdd dn qd vdd vss sg13g2_buf_8
Xddb dnb qdb vdd vss sg13g2_buf_8

* early flag
* Clocked by the up flop and sampling the down flop, so both paths carry one clock-to-Q delay.
* High when the divider edge came first. The extra buf_1 on the clock covers part of the
* flop's setup time, which would otherwise move the decision 0.1 to 0.2 ns towards a leading
* divider. It must stay shorter than the reset path, which holds dn past the sampling edge
* and so gives the flop its hold time. A delay cell here no longer fits inside that path.
Xse dsamp qd vdd vss sg13g2_buf_1
Xsu usamp qu vdd vss sg13g2_buf_1
Xsd uclk usamp vdd vss sg13g2_buf_1
Xfe early earlyb uclk dsamp vdd vdd vss sg13g2_dfrbp_1

* cancellation window
* A self-resetting flop started by ref, so the width does not depend on the reference duty cycle.
* The width comes from an RC instead of a gate chain, because the kit's resistor and capacitor
* corners spread less than gate delays and the RC costs a fraction of the simulation time.
* Q_N empties the capacitor as soon as the window ends, so every edge finds it discharged.
Xfw qwin qwb refa vdd wrstb vdd vss sg13g2_dfrbp_1
* 10 squares of rppd, about 2.6 kohm at typical, for 0.59 ns with the flop's delays (0.43 ns fast,
* 0.83 ns slow). The window must close before the divider output falls, which it does no sooner
* than 1.7 ns after the reference edge, since the DAC code changes on that edge.
XRW qwin wrc vss rppd w=0.5u l=5u
* about 25 fF
XCW wrc vss cap_cmim w=4u l=4u
* empties the capacitor well within the window's own width
XNW wrc qwb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Square the slow RC edge before the reset gate, so the flop's reset loop never idles half-way; with the
* ramp on the gate directly, ngspice stopped the loop runs with "timestep too small" as the window ended
Xwb wrcb wrc vdd vss sg13g2_buf_1
Xwr wrstb wrcb qwin vdd vss sg13g2_nand2_1

* phase-error timers
* Each times the part of its own pulse that the other output does not share, so a pulse
* trips its timer when it outlasts T_s plus the overlap, and T_pe follows the overlap at
* every corner. The nor2 and the emptying NMOS load up, upb, dn and dnb alike.
Xtmu su upb dn vdd vss sg13g2_nor2_1
Xtmd sd dnb up vdd vss sg13g2_nor2_1
* T_s has to clear the 0.82 ns of lag at the low mode's bottom and the static phase error at
* every corner, and fast sets it. 77 squares of rppd (20 kohm, +-10% over the corners) into
* about 45 fF of cap_cmim trip on about 0.95 ns of lag at fast, 1.25 ns at typical and 1.55 ns
* at slow. An RC spreads less over the corners than a gate chain and costs less simulation time.
XRTU su tuc vss rppd w=0.5u l=38.5u
XCTU tuc vss cap_cmim w=5u l=5u
XRTD sd tdc vss rppd w=0.5u l=38.5u
XCTD tdc vss cap_cmim w=5u l=5u
* empties the capacitor as soon as the pulse ends, so every pulse starts from zero
XNTU tuc upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNTD tdc dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Schmitt inverters on the ramps. A plain inv_1 on the ramp took about 0.4 ns to swing and the
* hold as long again to follow, which a missing reference edge pays for in dn.
Xthu tub tuc vdd vss pfd_schmitt
Xthd tdb tdc vdd vss pfd_schmitt

* dn hold
* A latch set by the dn timer holds both flops in reset. The release flop, freed by the hold,
* clears it on the next reference edge through its clock-to-Q delay, so the up flop's master
* has closed on that edge before its reset lets go, and the edge starts no up pulse. A divider
* edge in the same 0.4 ns is lost too. The release and count flops take ref from a buffer of
* their own, because a gate on qwin or on the window flop's clock moved the window by 10 ps.
Xhs hold tdb holdq vdd vss sg13g2_nand2_1
Xhr holdq hold relb vdd vss sg13g2_nand2_1
Xfr relq relb relc vdd hold vdd vss sg13g2_dfrbp_1

* phase-error flag
* A latch set by either timer and cleared by the second reference edge after it rose, which
* reaches the second count flop. The count flops sit in reset while the flag is low. A timer
* still tripped holds the flag up until its pulse ends.
Xps perrq tub tdb perrqb vdd vss sg13g2_nand3_1
Xpr perrqb perrq clrb vdd vss sg13g2_nand2_1
Xc1 cnt1 cnt1b relc vdd perrq vdd vss sg13g2_dfrbp_1
Xc2 cnt2 clrb relc cnt1 perrq vdd vss sg13g2_dfrbp_1
Xpb perr perrq vdd vss sg13g2_buf_1

* estimated wire loads
Cw1 refc vss 5f
Cw2 divc vss 5f
Cw3 rstb vss 5f
Cw4 up vss 15f
Cw5 upb vss 15f
Cw6 dn vss 15f
Cw7 dnb vss 15f
Cw8 qwin vss 15f
Cw9 early vss 5f
Cw10 wrc vss 5f
Cw11 relc vss 5f
Cw12 hold vss 5f
Cw13 perr vss 5f

.ends pfd

* Inverting Schmitt trigger
* The wide NMOS pair puts the rising threshold near 0.73 V, where the RC still climbs at about
* 0.4 V/ns, and the feedback pair swings the output in about 0.12 ns at typical.
.subckt pfd_schmitt y a vdd vss
XP1 np a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XP2 y a np vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XP3 np y vss vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 nn a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN2 y a nn vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN3 nn y vdd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_schmitt

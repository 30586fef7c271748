* Tri-state phase-frequency detector

.subckt pfd ref div up upb dn dnb qwin early vdd vss

* input buffers
Xbref refc ref vdd vss sg13g2_buf_1
Xbdiv divc div vdd vss sg13g2_buf_1
Xbaux refa ref vdd vss sg13g2_buf_1
* dummy buffer gives div the same input load as ref
Xbdum divx div vdd vss sg13g2_buf_1

* detector flops
Xfup qu qub refc vdd rstb vdd vss sg13g2_dfrbp_1
Xfdn qd qdb divc vdd rstb vdd vss sg13g2_dfrbp_1

* reset path
* The nand2 drives the flops' resets directly. Their reset-to-Q delay and the drivers alone
* keep both outputs high for about 0.4 ns, long enough for the pump switches to turn fully
* on, so narrow phase errors still reach the filter as charge. A delay cell here added
* 0.08 ns, and a dfrbp_2 pair gave no shorter overlap.
Xrn rstb qu qd vdd vss sg13g2_nand2_1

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

.ends pfd

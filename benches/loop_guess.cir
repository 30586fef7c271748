* First guess for the loop's operating point, the loop without its divider
* Without it ngspice needs gmin and source stepping and about three minutes for the operating point at typical,
* and at slow it finds none. The bench writes loop_pll_nodiv.sp, the pll level without its divider line.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include levels/vco.sp
.include loop_pll_nodiv.sp

.param fref=125e6 tref=2e-9 trelease=1e-6 vpre=0.617 bandcode=7 pumpcode=20 lowmode=0
.include inc/loop_stimulus.cir
.include inc/mash_cosim.cir
Xmash div rstn p0 p1 p2 p3 vbench 0 mash_cosim

* Whole loop less its divider: the mode of lowmode, full tail, preset codes
Xpll ref div p0 p1 p2 p3 bc0 bc1 bc2 bc3 modea modeb vdd vdd vdd pc0 pc1 pc2 pc3 pc4 0 0 0 0 0 0 0 0 0 0 0 0
+ preset 0 0 vpreset vpreset_ref vdd perr clk_outp clk_outn vctrl t1p t1n t2p t2n vdd vdd25 0 pll_nodiv

* Hold the missing divider's output low, so that no gate floats
Vguess div 0 0

* Start the detector's two latches clear, because at slow this operating point is not found with both left free
.nodeset v(xpll.xpfd.hold)=0 v(xpll.xpfd.perrq)=0

* Solve the guess at tguess, 27 C unless the bench asks for the corner's own temperature, because at 125 C its own
* operating point fails
.param tguess=27
.csparam tguess={tguess}

.control
set num_threads=1
option temp=$&tguess
op
set filetype=ascii
write loop_guess.raw
.endc
.end

* Pump output noise current in one switch state
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

* The pump runs at code with up, dn and qwin held at upon, dnon and win (1 on, 0 off) and the DAC at res
* (sign-magnitude, 64 and up to sink). out is held at vout through a 100 ohm sense resistor that adds no noise,
* so the output noise current is 1/100 of the noise voltage at out. The bias current comes from iref, the
* noise input, so the input-referred noise gives the transfer from the bias line to out.
.param code=20 res=0 upon=1 dnon=1 win=0 vout=0.6
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)}
.param rbit0={res-2*floor(res/2)} rbit1={floor(res/2)-2*floor(res/4)} rbit2={floor(res/4)-2*floor(res/8)}
.param rbit3={floor(res/8)-2*floor(res/16)} rbit4={floor(res/16)-2*floor(res/32)} rbit5={floor(res/32)-2*floor(res/64)}
.param rbit6={floor(res/64)}

* supplies and bias
vdd vdd 0 {vdd}
vpr vpre 0 0.6
iref ib 0 dc 50u ac 1

* switch states and codes
vup up 0 {vdd*upon}
vupb upb 0 {vdd*(1-upon)}
vdn dn 0 {vdd*dnon}
vdnb dnb 0 {vdd*(1-dnon)}
vwin qwin 0 {vdd*win}
vc0 c0 0 {vdd*bit0}
vc1 c1 0 {vdd*bit1}
vc2 c2 0 {vdd*bit2}
vc3 c3 0 {vdd*bit3}
vc4 c4 0 {vdd*bit4}
vr0 r0 0 {vdd*rbit0}
vr1 r1 0 {vdd*rbit1}
vr2 r2 0 {vdd*rbit2}
vr3 r3 0 {vdd*rbit3}
vr4 r4 0 {vdd*rbit4}
vr5 r5 0 {vdd*rbit5}
vr6 r6 0 {vdd*rbit6}

* pump, out held through the sense resistor
xcp up upb dn dnb qwin out c0 c1 c2 c3 c4 r0 r1 r2 r3 r4 r5 r6 0 vpre ib vdd 0 cp
rsense out hold 100 noisy=0
vhold hold 0 {vout}

.control
set num_threads=1
noise v(out,hold) iref dec 10 1k 1g
setplot previous
wrdata noise_pump.txt onoise_spectrum inoise_spectrum
.endc
.end

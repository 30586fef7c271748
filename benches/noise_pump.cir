* Pump output noise current in one switch state
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice

* The pump runs at code with up, dn and qwin held at upon, dnon and win (1 on, 0 off) and the DAC at src
* source and snk sink units. out is held at vout through a 100 ohm sense resistor that adds no noise,
* so the output noise current is 1/100 of the noise voltage at out. The bias current comes from iref, the
* noise input, so the input-referred noise gives the transfer from the bias line to out.
.param code=20 src=0 snk=0 upon=1 dnon=1 win=0 vout=0.6
.param sbit0={src-2*floor(src/2)} sbit1={floor(src/2)-2*floor(src/4)} sbit2={floor(src/4)-2*floor(src/8)}
.param sbit3={floor(src/8)-2*floor(src/16)} sbit4={floor(src/16)-2*floor(src/32)} sbit5={floor(src/32)-2*floor(src/64)}
.param kbit0={snk-2*floor(snk/2)} kbit1={floor(snk/2)-2*floor(snk/4)} kbit2={floor(snk/4)-2*floor(snk/8)}
.param kbit3={floor(snk/8)-2*floor(snk/16)} kbit4={floor(snk/16)-2*floor(snk/32)} kbit5={floor(snk/32)-2*floor(snk/64)}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)}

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
vs0 s0 0 {vdd*sbit0}
vs1 s1 0 {vdd*sbit1}
vs2 s2 0 {vdd*sbit2}
vs3 s3 0 {vdd*sbit3}
vs4 s4 0 {vdd*sbit4}
vs5 s5 0 {vdd*sbit5}
vk0 k0 0 {vdd*kbit0}
vk1 k1 0 {vdd*kbit1}
vk2 k2 0 {vdd*kbit2}
vk3 k3 0 {vdd*kbit3}
vk4 k4 0 {vdd*kbit4}
vk5 k5 0 {vdd*kbit5}

* pump, out held through the sense resistor
xcp up upb dn dnb qwin out c0 c1 c2 c3 c4 s0 s1 s2 s3 s4 s5 k0 k1 k2 k3 k4 k5 0 vpre ib vdd 0 cp
rsense out hold 100 noisy=0
vhold hold 0 {vout}

.control
set num_threads=1
noise v(out,hold) iref dec 10 1k 1g
setplot previous
wrdata noise_pump.txt onoise_spectrum inoise_spectrum
.endc
.end

* CML output driver

.subckt outbuf inp inn outp outn ibias vdd25 vss
* Bias mirror, 100 uA into ibias
XM0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Couple the tank in on 150 fF
XCC1 inp ip cap_cmim w=10u l=10u
XCC2 inn in cap_cmim w=10u l=10u
* Bases biased at 0.94 vdd25 through 10 kOhm, since the tank's own common mode sits at vdd25 and lifts the lv drains
XRB1 vb ip vss rppd w=0.5u l=19u
XRB2 vb in vss rppd w=0.5u l=19u
XRT vdd25 vb vss rppd w=1u l=11.6u
XRD vb vss vss rppd w=0.5u l=90u
XC1 vb vss cap_cmim w=15u l=15u

* Followers shift the input one Vbe down
XQ1 vdd25 ip bp vss npn13G2 Nx=1
XQ2 vdd25 in bn vss npn13G2 Nx=1
* 300 uA sinks behind 2.4 kOhm keep the lv drains near 1 V with the tank at full swing
XR3 bp dp vss rppd w=1u l=9.2u
XR4 bn dn vss rppd w=1u l=9.2u
XM1 dp ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=1.14p ad=1.14p ps=9.14u pd=9.14u
XM2 dn ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=1.14p ad=1.14p ps=9.14u pd=9.14u

* Cascode base 0.3 V below vdd25, so neither the pair nor the cascode sees more than about 1.3 V
XR0 vdd25 vcas vss rppd w=1u l=11.4u
* 13 kOhm takes 1.3 V off the lv sink's drain
XR5 vcas d3 vss rppd w=0.5u l=25u
XM3 d3 ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC0 vcas vss cap_cmim w=15u l=15u

* Switching pair and cascode, Nx=4 for the 2.7 mA tail
XQ3 cn bp e vss npn13G2 Nx=4
XQ4 cp bn e vss npn13G2 Nx=4
XQ5 outn vcas cn vss npn13G2 Nx=4
XQ6 outp vcas cp vss npn13G2 Nx=4
* 2.7 mA tail, 27x the reference
XM4 e ibias vss vss sg13_lv_nmos w=54u l=0.5u ng=9 as=10.3p ad=10.3p ps=66.1u pd=66.1u

* 150 Ohm loads keep the time constant near 25 ps with 150 fF
XR1 vdd25 outp vss rppd w=4u l=2.2u
XR2 vdd25 outn vss rppd w=4u l=2.2u

* estimated wire load
C1 outp vss 10f
* estimated wire load
C2 outn vss 10f
.ends outbuf

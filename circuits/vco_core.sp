* Oscillator core, pairs A and B
.subckt vco_core t1p t1n t2p t2n vctrl ibias tail0 tail1 tail2 tail_a tail_b tail vdd25 vss

* Pair A, cross-coupled on tank 1
* Nx=8 because the emitter and base resistances of a smaller device cut gm below half of Ic/Vt.
XQA1 t1p t1n tail_a vss npn13G2 Nx=8
XQA2 t1n t1p tail_a vss npn13G2 Nx=8

* Pair B, tank 2 into tank 1 without inversion
* The uncrossed sense gives gain only to the odd (high) mode.
XQB1 t1p t2p tail_b vss npn13G2 Nx=8
XQB2 t1n t2n tail_b vss npn13G2 Nx=8

* Off-pair emitter hold, 100 kOhm (8 uA leak when on)
* A weak pull-up defines the emitters of the unselected pair, so they never float low.
XRHA tail_a vdd25 vss rppd w=0.5u l=190u
XRHB tail_b vdd25 vss rppd w=0.5u l=190u

* Fixed tank capacitance, differential
* Sized with the bank, varactor and device loads for f0 = 2.85 GHz at the middle code. Tank 2 is smaller
* because pair B's bases load it less than the collectors load tank 1.
XCF1 t1p t1n cap_cmim w=40.4u l=40.4u
XCF2 t2p t2n cap_cmim w=38.9u l=38.9u

* Varactors, four slices a tank node, AC-coupled, source and drain on vctrl
* Each slice has its own gate bias, so the four C-V edges lie about 0.15 V apart in vctrl and their sum tunes
* evenly over 0.3 to 0.9 V. 41.6 um x 1 um a slice (166 um a node in all) and a 0.5 pF coupler each keep the
* old varactor's capacitance at mid-range.
XCC1p1 t1p g1p1 cap_cmim w=18.25u l=18.25u
XCC1p2 t1p g1p2 cap_cmim w=18.25u l=18.25u
XCC1p3 t1p g1p3 cap_cmim w=18.25u l=18.25u
XCC1p4 t1p g1p4 cap_cmim w=18.25u l=18.25u
XMV1p1 vctrl g1p1 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV1p2 vctrl g1p2 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV1p3 vctrl g1p3 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV1p4 vctrl g1p4 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XCC1n1 t1n g1n1 cap_cmim w=18.25u l=18.25u
XCC1n2 t1n g1n2 cap_cmim w=18.25u l=18.25u
XCC1n3 t1n g1n3 cap_cmim w=18.25u l=18.25u
XCC1n4 t1n g1n4 cap_cmim w=18.25u l=18.25u
XMV1n1 vctrl g1n1 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV1n2 vctrl g1n2 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV1n3 vctrl g1n3 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV1n4 vctrl g1n4 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XCC2p1 t2p g2p1 cap_cmim w=18.25u l=18.25u
XCC2p2 t2p g2p2 cap_cmim w=18.25u l=18.25u
XCC2p3 t2p g2p3 cap_cmim w=18.25u l=18.25u
XCC2p4 t2p g2p4 cap_cmim w=18.25u l=18.25u
XMV2p1 vctrl g2p1 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV2p2 vctrl g2p2 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV2p3 vctrl g2p3 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV2p4 vctrl g2p4 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XCC2n1 t2n g2n1 cap_cmim w=18.25u l=18.25u
XCC2n2 t2n g2n2 cap_cmim w=18.25u l=18.25u
XCC2n3 t2n g2n3 cap_cmim w=18.25u l=18.25u
XCC2n4 t2n g2n4 cap_cmim w=18.25u l=18.25u
XMV2n1 vctrl g2n1 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV2n2 vctrl g2n2 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV2n3 vctrl g2n3 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u
XMV2n4 vctrl g2n4 vctrl vss sg13_hv_nmos w=41.6u l=1u ng=8 as=14.1p ad=14.1p ps=50.5u pd=50.5u

* Slice gate biases, a diode-connected hv device under an rppd ladder
* The diode puts the ladder on the hv threshold, so the C-V edges stay put in vctrl over process and
* temperature. The ladder current, about 20 uA, is set by the ratio of like resistors, so the steps hold
* with the sheet resistance.
XRBF vdd25 vb4 vss rppd w=0.5u l=79.8u
XRB43 vb4 vb3 vss rppd w=0.5u l=19u
XRB32 vb3 vb2 vss rppd w=0.5u l=19u
XRB21 vb2 vb1 vss rppd w=0.5u l=19u
XRB10 vb1 vdiode vss rppd w=0.5u l=30.4u
XMD vdiode vdiode vss vss sg13_hv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=26.8u pd=26.8u
XCB1 vb1 vss cap_cmim w=20u l=20u
XCB2 vb2 vss cap_cmim w=20u l=20u
XCB3 vb3 vss cap_cmim w=20u l=20u
XCB4 vb4 vss cap_cmim w=20u l=20u

* 20 kOhm gate feeds, far above the 0.5 pF coupler's reactance
XRG1p1 g1p1 vb1 vss rppd w=0.5u l=38u
XRG1p2 g1p2 vb2 vss rppd w=0.5u l=38u
XRG1p3 g1p3 vb3 vss rppd w=0.5u l=38u
XRG1p4 g1p4 vb4 vss rppd w=0.5u l=38u
XRG1n1 g1n1 vb1 vss rppd w=0.5u l=38u
XRG1n2 g1n2 vb2 vss rppd w=0.5u l=38u
XRG1n3 g1n3 vb3 vss rppd w=0.5u l=38u
XRG1n4 g1n4 vb4 vss rppd w=0.5u l=38u
XRG2p1 g2p1 vb1 vss rppd w=0.5u l=38u
XRG2p2 g2p2 vb2 vss rppd w=0.5u l=38u
XRG2p3 g2p3 vb3 vss rppd w=0.5u l=38u
XRG2p4 g2p4 vb4 vss rppd w=0.5u l=38u
XRG2n1 g2n1 vb1 vss rppd w=0.5u l=38u
XRG2n2 g2n2 vb2 vss rppd w=0.5u l=38u
XRG2n3 g2n3 vb3 vss rppd w=0.5u l=38u
XRG2n4 g2n4 vb4 vss rppd w=0.5u l=38u

* Tail mirror reference, about 150 uA at 27 C, L = 1 um for output resistance
* 22.5 kOhm from vdd25 adds about 55 uA that rises when cold. The hot slow corner needs the most current for
* its tank loss and the cold fast corner the least, so the mix of PTAT and resistor current gives the tail
* about the same margin on swing at both.
XMR ibias ibias vss vss sg13_hv_nmos w=5.7u l=1u ng=4 as=1.9p ad=1.9p ps=11.1u pd=11.1u
XRR vdd25 ibias vss rppd w=0.5u l=42.8u
XCR ibias vss cap_cmim w=20u l=20u

* Tail legs, 1.65 mA per unit (ratio 11.2), binary weighted
* Full code gives 11.5 mA, the least that swings tank 1 by 0.8 V in the high mode, whose tank 1 impedance is
* half the low mode's. Leg switches keep Vds above 0.2 V at full current.
XML0 n0 ibias vss vss sg13_hv_nmos w=64u l=1u ng=32 as=21.8p ad=21.8p ps=86u pd=86u
XMS0 tail tail0 n0 vss sg13_hv_nmos w=25u l=0.45u ng=5 as=8.5p ad=8.5p ps=33.4u pd=33.4u
XML1a n1 ibias vss vss sg13_hv_nmos w=64u l=1u ng=32 as=21.8p ad=21.8p ps=86u pd=86u
XML1b n1 ibias vss vss sg13_hv_nmos w=64u l=1u ng=32 as=21.8p ad=21.8p ps=86u pd=86u
XMS1 tail tail1 n1 vss sg13_hv_nmos w=50u l=0.45u ng=10 as=17p ad=17p ps=66.8u pd=66.8u
XML2a n2 ibias vss vss sg13_hv_nmos w=64u l=1u ng=32 as=21.8p ad=21.8p ps=86u pd=86u
XML2b n2 ibias vss vss sg13_hv_nmos w=64u l=1u ng=32 as=21.8p ad=21.8p ps=86u pd=86u
XML2c n2 ibias vss vss sg13_hv_nmos w=64u l=1u ng=32 as=21.8p ad=21.8p ps=86u pd=86u
XML2d n2 ibias vss vss sg13_hv_nmos w=64u l=1u ng=32 as=21.8p ad=21.8p ps=86u pd=86u
XMS2 tail tail2 n2 vss sg13_hv_nmos w=100u l=0.45u ng=20 as=34p ad=34p ps=133.6u pd=133.6u

* Estimated wire loads
CW1p t1p vss 20f
CW1n t1n vss 20f
CW2p t2p vss 20f
CW2n t2n vss 20f
CWa tail_a vss 10f
CWb tail_b vss 10f
CWt tail vss 10f
.ends vco_core

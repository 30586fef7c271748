* Oscillator core, pairs A and B
.subckt vco_core t1p t1n t2p t2n vctrl ibias tail0 tail1 tail2 mb tail_a tail_b tail vdd25 vss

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
XCF1 t1p t1n cap_cmim w=39.25u l=39.25u
XCF2 t2p t2n cap_cmim w=37.78u l=37.78u

* Mode split trim, 0.14 pF between like tank nodes
* The tanks swing in phase in the low mode, so these carry current only in the high mode. They pull the high mode
* down by 2.2% against the low mode, which the coverage at the slow and fast corners needs.
XCM1 t1p t2p cap_cmim w=9.5u l=9.5u
XCM2 t1n t2n cap_cmim w=9.5u l=9.5u

* Varactors, four slices a tank node, AC-coupled, source and drain on vctrl
* Each slice has its own gate bias, so the C-V edges are spread over vctrl and their sum tunes evenly from 0.3
* to 0.9 V. The outer slices are slightly larger (48.4 um against 42.2 um, L = 1 um) because the swing spreads part
* of their edge outside that range. Each coupler (0.58 or 0.50 pF) is six times its slice's gate capacitance.
XCC1p1 t1p g1p1 cap_cmim w=19.75u l=19.75u
XCC1p2 t1p g1p2 cap_cmim w=18.3u l=18.3u
XCC1p3 t1p g1p3 cap_cmim w=18.3u l=18.3u
XCC1p4 t1p g1p4 cap_cmim w=19.75u l=19.75u
XMV1p1 vctrl g1p1 vctrl vss sg13_hv_nmos w=48.4u l=1u ng=9 as=16.5p ad=16.5p ps=58.5u pd=58.5u
XMV1p2 vctrl g1p2 vctrl vss sg13_hv_nmos w=42.2u l=1u ng=8 as=14.4p ad=14.4p ps=51u pd=51u
XMV1p3 vctrl g1p3 vctrl vss sg13_hv_nmos w=42.2u l=1u ng=8 as=14.4p ad=14.4p ps=51u pd=51u
XMV1p4 vctrl g1p4 vctrl vss sg13_hv_nmos w=48.4u l=1u ng=9 as=16.5p ad=16.5p ps=58.5u pd=58.5u
XCC1n1 t1n g1n1 cap_cmim w=19.75u l=19.75u
XCC1n2 t1n g1n2 cap_cmim w=18.3u l=18.3u
XCC1n3 t1n g1n3 cap_cmim w=18.3u l=18.3u
XCC1n4 t1n g1n4 cap_cmim w=19.75u l=19.75u
XMV1n1 vctrl g1n1 vctrl vss sg13_hv_nmos w=48.4u l=1u ng=9 as=16.5p ad=16.5p ps=58.5u pd=58.5u
XMV1n2 vctrl g1n2 vctrl vss sg13_hv_nmos w=42.2u l=1u ng=8 as=14.4p ad=14.4p ps=51u pd=51u
XMV1n3 vctrl g1n3 vctrl vss sg13_hv_nmos w=42.2u l=1u ng=8 as=14.4p ad=14.4p ps=51u pd=51u
XMV1n4 vctrl g1n4 vctrl vss sg13_hv_nmos w=48.4u l=1u ng=9 as=16.5p ad=16.5p ps=58.5u pd=58.5u
XCC2p1 t2p g2p1 cap_cmim w=19.75u l=19.75u
XCC2p2 t2p g2p2 cap_cmim w=18.3u l=18.3u
XCC2p3 t2p g2p3 cap_cmim w=18.3u l=18.3u
XCC2p4 t2p g2p4 cap_cmim w=19.75u l=19.75u
XMV2p1 vctrl g2p1 vctrl vss sg13_hv_nmos w=48.4u l=1u ng=9 as=16.5p ad=16.5p ps=58.5u pd=58.5u
XMV2p2 vctrl g2p2 vctrl vss sg13_hv_nmos w=42.2u l=1u ng=8 as=14.4p ad=14.4p ps=51u pd=51u
XMV2p3 vctrl g2p3 vctrl vss sg13_hv_nmos w=42.2u l=1u ng=8 as=14.4p ad=14.4p ps=51u pd=51u
XMV2p4 vctrl g2p4 vctrl vss sg13_hv_nmos w=48.4u l=1u ng=9 as=16.5p ad=16.5p ps=58.5u pd=58.5u
XCC2n1 t2n g2n1 cap_cmim w=19.75u l=19.75u
XCC2n2 t2n g2n2 cap_cmim w=18.3u l=18.3u
XCC2n3 t2n g2n3 cap_cmim w=18.3u l=18.3u
XCC2n4 t2n g2n4 cap_cmim w=19.75u l=19.75u
XMV2n1 vctrl g2n1 vctrl vss sg13_hv_nmos w=48.4u l=1u ng=9 as=16.5p ad=16.5p ps=58.5u pd=58.5u
XMV2n2 vctrl g2n2 vctrl vss sg13_hv_nmos w=42.2u l=1u ng=8 as=14.4p ad=14.4p ps=51u pd=51u
XMV2n3 vctrl g2n3 vctrl vss sg13_hv_nmos w=42.2u l=1u ng=8 as=14.4p ad=14.4p ps=51u pd=51u
XMV2n4 vctrl g2n4 vctrl vss sg13_hv_nmos w=48.4u l=1u ng=9 as=16.5p ad=16.5p ps=58.5u pd=58.5u

* Ladder current, an hv threshold over rppd
* The tap steps then follow the hv threshold and not rppd or the tail reference. A ladder current mirrored from
* the tail reference grew the steps by 12% at the slow corner, which put the top slice's edge above 0.9 V.
XMN1 vref xref vss vss sg13_hv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=26.8u pd=26.8u
XMN2 pref vref xref vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 68.3 um rather than 69.25 um, because MN1 no longer carries a start-up current on top of the mirrored one
XRREF xref vss vss rppd w=0.5u l=68.3u
XMP1 pref pref vdd25 vdd25 sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP2 vref pref vdd25 vdd25 sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPL vb4 pref vdd25 vdd25 sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCREF vref vss cap_cmim w=10u l=10u
* vref leakage sink, gate at vss, so the zero-current state holds with the bias block off
* At slow (125 C) the loop's own leakage raised vref until the reference started by itself some 150 us after en
* fell. Wide so that its leakage beats XMP2's at zero current; with the reference running it takes a few nA.
XMVL vref vss vss vss sg13_hv_nmos w=200u l=0.45u ng=40 as=68p ad=68p ps=280u pd=280u

* Start-up, released once the reference runs
* The loop also holds at zero current. A copy of the tail reference pulls kick up while vref is low, and kick
* pulls pref down until vref turns XMK on. Once the reference runs, kick sits at vss and nothing is injected,
* so the reference carries no start-up current. With no current in ibias the reference and ladder stay off only
* until they first start. Once running, the loop holds itself, so en low after an enable leaves them on.
* long, about 1 uA from the tail reference (1/130 of XMR)
XMM su ibias vss vss sg13_hv_nmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD su su vdd25 vdd25 sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS kick su vdd25 vdd25 sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sense, sinks far more than the pull-up once vref is a threshold up
XMK kick vref vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* kick, long so that it only tips the loop out of zero
XMST pref kick vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Slice gate biases, an rppd ladder on a diode-connected hv device
* Taps are 0.21, 0.24, 0.21 and 0.22 V apart from the diode up. At its density the diode's drop moves with the
* varactors' C-V edge, 17 mV down at the slow and fast corners against 13 mV.
XRB43 vb4 vb3 vss rppd w=0.5u l=20.1u
XRB32 vb3 vb2 vss rppd w=0.5u l=19u
XRB21 vb2 vb1 vss rppd w=0.5u l=21.9u
XRB10 vb1 vdiode vss rppd w=0.5u l=19u
XMD vdiode vdiode vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=10.7u pd=10.7u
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

* Tail mirror reference, about 155 uA at 27 C, L = 1 um for output resistance
* 22.5 kOhm from vdd25 adds about 55 uA at typical, more at the fast corner and less at the slow one. The PTAT
* input alone would leave the cold fast corner 22% short of current, and the mix gives the tail about the same
* margin on swing at every corner.
XMR ibias ibias vss vss sg13_hv_nmos w=5.5u l=1u ng=4 as=1.9p ad=1.9p ps=10.9u pd=10.9u
* 42.65 um rather than 42.8 um, to take up the switch's 80 Ohm at typical
XRR rtop ibias vss rppd w=0.5u l=42.65u
XCR ibias vss cap_cmim w=20u l=20u

* XRR switch, off while every tail code is low
* The sequencer holds the codes at zero whenever en is low, so XRR stops with the bias block and the tail
* reference carries no current. Wide for 80 Ohm at typical (120 at slow, 57 at fast),
* so the spread in its on-resistance moves the tail by less than 0.1%.
XMRS rtop rr_off vdd25 vdd25 sg13_hv_pmos w=80u l=0.45u ng=16 as=27.2p ad=27.2p ps=106.9u pd=106.9u
* code NOR, minimum devices, since only the switch's gate hangs on it
XMRN0 rr_off tail0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN1 rr_off tail1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN2 rr_off tail2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP0 rr_p1 tail0 vdd25 vdd25 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP1 rr_p2 tail1 rr_p1 vdd25 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP2 rr_off tail2 rr_p2 vdd25 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tail legs: tail0 and tail1 binary, tail2 the full-current leg
* Codes 1 to 3 give 0.6, 1.2 and 1.8 mA at 27 C, so the low mode still starts at code 3 inside its gm window.
* tail2 adds 3.6 mA, so the low mode ends at 5.4 mA at code 7. Pair A's Vce then stays above 0.3 V at the
* slow corner, where 6.9 mA took it down to 0.24 V in every cycle.
XML0 n0 ibias vss vss sg13_hv_nmos w=22.4u l=1u ng=7 as=7.6p ad=7.6p ps=30.8u pd=30.8u
XMS0 tail tail0 n0 vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=3.4p ps=13.4u pd=13.4u
XML1 n1 ibias vss vss sg13_hv_nmos w=44.8u l=1u ng=14 as=15.2p ad=15.2p ps=60.6u pd=60.6u
XMS1 tail tail1 n1 vss sg13_hv_nmos w=20u l=0.45u ng=4 as=6.8p ad=6.8p ps=26.8u pd=26.8u
XML2a n2 ibias vss vss sg13_hv_nmos w=64u l=1u ng=32 as=21.8p ad=21.8p ps=86u pd=86u
XML2b n2 ibias vss vss sg13_hv_nmos w=64u l=1u ng=32 as=21.8p ad=21.8p ps=86u pd=86u
XML2c n2 ibias vss vss sg13_hv_nmos w=8u l=1u ng=4 as=2.7p ad=2.7p ps=10.7u pd=10.7u
XMS2 tail tail2 n2 vss sg13_hv_nmos w=80u l=0.45u ng=16 as=27.2p ad=27.2p ps=106.9u pd=106.9u

* High-mode boost, 1.5 mA straight into pair B's emitters with tail2 and mb
* Pair B sees half the low mode's tank resistance, so the high mode gets 6.9 mA at code 7 for its swing while
* the low mode keeps 5.4 mA. Code 0 still turns both off.
XML3 n3 ibias vss vss sg13_hv_nmos w=56u l=1u ng=28 as=19p ad=19p ps=75.3u pd=75.3u
XMS3 n3b tail2 n3 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=13.6p ad=13.6p ps=53.4u pd=53.4u
XMS4 tail_b mb n3b vss sg13_hv_nmos w=40u l=0.45u ng=8 as=13.6p ad=13.6p ps=53.4u pd=53.4u

* Estimated wire loads
CW1p t1p vss 20f
CW1n t1n vss 20f
CW2p t2p vss 20f
CW2n t2n vss 20f
CWa tail_a vss 10f
CWb tail_b vss 10f
CWt tail vss 10f
CW3 n3b vss 5f
.ends vco_core

* Current-steering charge pump

* Rail-to-rail input transconductor with 5 uA tails and mirrored output
.subckt cp_ota_servo inp inm o vbp vbn vdd vss
* NMOS pair, works with inputs above about 0.5 V
* Both pairs are 16 times the area of their first size at the same W/L, for about a quarter of the
* input offset. The servo's offset sets the up current near the top of the out range, and the
* trim's offset the charge shared at every switch change, so together they moved a mismatch
* sample's static phase error by about 13 ps.
XT1 tn vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1 da inp tn vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN2 dd inm tn vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS pair, works with inputs below about 0.6 V
XT2 tp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 db inp tp vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XP2 dc inm tp vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* fold the inverting halves across
* NMOS mirrors four times their first area, kept small because their gates load the
* amplifier's internal nodes
XDC dc dc vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC da dc vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS loads four times wide, so their drop leaves the NMOS pair in saturation with the inputs at
* 0.9 V and vdd at 1.14 V. At 2 um the pair fell into triode there, and the servo let the replica
* midpoint sit 18 mV above out.
XDD dd dd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMD db dd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* output mirrors, so o swings clear of the input common mode
XDA da da vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XOP o da vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDB db db vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XON o db vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cp_ota_servo

* The same with 200 uA tails, for the dummy-node buffer
.subckt cp_ota_buffer inp inm o vbp vbn vdd vss
* NMOS pair, works with inputs above about 0.5 V
XT1 tn vbn vss vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XN1 da inp tn vss sg13_lv_nmos w=80u l=0.5u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u
XN2 dd inm tn vss sg13_lv_nmos w=80u l=0.5u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u
* PMOS pair, works with inputs below about 0.6 V
XT2 tp vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u
XP1 db inp tp vdd sg13_lv_pmos w=160u l=0.5u ng=1 as=54.4p ad=54.4p ps=320.7u pd=320.7u
XP2 dc inm tp vdd sg13_lv_pmos w=160u l=0.5u ng=1 as=54.4p ad=54.4p ps=320.7u pd=320.7u
* fold the inverting halves across
XDC dc dc vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMC da dc vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XDD dd dd vdd vdd sg13_lv_pmos w=80u l=2u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u
XMD db dd vdd vdd sg13_lv_pmos w=80u l=2u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u
* output mirrors, so o swings clear of the input common mode
XDA da da vdd vdd sg13_lv_pmos w=80u l=2u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u
XOP o da vdd vdd sg13_lv_pmos w=80u l=2u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u
XDB db db vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XON o db vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
.ends cp_ota_buffer

.subckt cp up upb dn dnb qwin out code0 code1 code2 code3 code4 src0 src1 src2 src3 src4 src5
+ snk0 snk1 snk2 snk3 snk4 snk5
+ preset vpreset ibias vdd vss
* ibias: 50 uA sunk by the bias block through the PMOS diode below

* bias
* reference diode, 50 uA
XB1 ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XB2 vbn ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* half an NMOS unit, so a unit sinks 100 uA
XB3 vbn vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u

* up sources, 100 uA a unit, binary groups
* Wide and long for about 0.1 V of saturation, since out = 0.9 V leaves 0.24 V at slow
XP0 p0 gp0 vdd vdd sg13_lv_pmos w=80u l=1u ng=4 as=27.2p ad=27.2p ps=162.7u pd=162.7u
XP1 p1 gp1 vdd vdd sg13_lv_pmos w=160u l=1u ng=8 as=54.4p ad=54.4p ps=325.4u pd=325.4u
XP2 p2 gp2 vdd vdd sg13_lv_pmos w=320u l=1u ng=16 as=108.8p ad=108.8p ps=650.9u pd=650.9u
XP3 p3 gp3 vdd vdd sg13_lv_pmos w=640u l=1u ng=32 as=217.6p ad=217.6p ps=1302u pd=1302u
XP4 p4 gp4 vdd vdd sg13_lv_pmos w=1280u l=1u ng=64 as=435.2p ad=435.2p ps=2604u pd=2604u
* down sinks, 100 uA a unit
XN0 n0 gn0 vss vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XN1 n1 gn1 vss vss sg13_lv_nmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XN2 n2 gn2 vss vss sg13_lv_nmos w=80u l=1u ng=16 as=27.2p ad=27.2p ps=170.9u pd=170.9u
XN3 n3 gn3 vss vss sg13_lv_nmos w=160u l=1u ng=32 as=54.4p ad=54.4p ps=341.8u pd=341.8u
XN4 n4 gn4 vss vss sg13_lv_nmos w=320u l=1u ng=64 as=108.8p ad=108.8p ps=683.5u pd=683.5u

* switch drives, opened by preset
* Preset opens each drive and clamps the switch side to the idle state (up and dn low), so
* every group stays on and runs into the dummy node, which preset ties to out. The groups and
* their bias lines then need no recharge at release. The four paths are alike so that the
* up and down edges keep their relative delay. Each pass gate is about 40 ohm into some 0.3 pF
* of switch gates, 12 ps, and its NMOS half is half the PMOS width for an even on-resistance.
* inv_4, since presetb drives 64 um of pass gates as well as the preset switch
Xpb presetb preset vdd vss sg13g2_inv_4
XDUN up presetb upg vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XDUP up preset upg vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
XDUBN upb presetb upbg vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XDUBP upb preset upbg vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
XDDN dn presetb dng vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XDDP dn preset dng vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
XDDBN dnb presetb dnbg vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XDDBP dnb preset dnbg vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
* idle clamps, minimum size since they only hold the opened drives against leakage
XCLU upg preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLUB upbg presetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLD dng preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLDB dnbg presetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* steering switches, one pair a group
* The PMOS switch (4 um a unit) drops 97 mV at slow with out at 0.9 V, which leaves the up
* source 0.14 V. Wider switches help that corner's mismatch but move the PMOS and NMOS
* turn-on points apart and raise the static phase error.
* Scaled with the group, so every code runs its switches at the replica's current density.
* Short channel keeps the injected charge small.
XSPO0 out upbg p0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSPD0 dmy upg p0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNO0 out dng n0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSND0 dmy dnbg n0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSPO1 out upbg p1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XSPD1 dmy upg p1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XSNO1 out dng n1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XSND1 dmy dnbg n1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XSPO2 out upbg p2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XSPD2 dmy upg p2 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XSNO2 out dng n2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XSND2 dmy dnbg n2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XSPO3 out upbg p3 vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
XSPD3 dmy upg p3 vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
XSNO3 out dng n3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XSND3 dmy dnbg n3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XSPO4 out upbg p4 vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u
XSPD4 dmy upg p4 vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u
XSNO4 out dng n4 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u
XSND4 dmy dnbg n4 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u

* code gating
* Each group's gate is switched between its bias line and the rail, so no series switch
* eats headroom. Preset leaves the gates alone, because parked gates pulled vbn from 0.41 to
* 0.17 V and vgp up by 0.12 V when they were reconnected.
Xen0 en0 code0 vdd vss sg13g2_buf_1
Xeb0 enb0 en0 vdd vss sg13g2_inv_1
XGPN0 vgp en0 gp0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGPP0 vgp enb0 gp0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPU0 gp0 en0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGNN0 vbn en0 gn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNP0 vbn enb0 gn0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGND0 gn0 enb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xen1 en1 code1 vdd vss sg13g2_buf_1
Xeb1 enb1 en1 vdd vss sg13g2_inv_1
XGPN1 vgp en1 gp1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGPP1 vgp enb1 gp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPU1 gp1 en1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGNN1 vbn en1 gn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNP1 vbn enb1 gn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGND1 gn1 enb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xen2 en2 code2 vdd vss sg13g2_buf_1
Xeb2 enb2 en2 vdd vss sg13g2_inv_1
XGPN2 vgp en2 gp2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGPP2 vgp enb2 gp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPU2 gp2 en2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGNN2 vbn en2 gn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNP2 vbn enb2 gn2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGND2 gn2 enb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xen3 en3 code3 vdd vss sg13g2_buf_1
Xeb3 enb3 en3 vdd vss sg13g2_inv_1
XGPN3 vgp en3 gp3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGPP3 vgp enb3 gp3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPU3 gp3 en3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGNN3 vbn en3 gn3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNP3 vbn enb3 gn3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGND3 gn3 enb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xen4 en4 code4 vdd vss sg13g2_buf_1
Xeb4 enb4 en4 vdd vss sg13g2_inv_1
XGPN4 vgp en4 gp4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGPP4 vgp enb4 gp4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPU4 gp4 en4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGNN4 vbn en4 gn4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNP4 vbn enb4 gn4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGND4 gn4 enb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica branch, one unit with its switches on
XRP rp vgp vdd vdd sg13_lv_pmos w=80u l=1u ng=4 as=27.2p ad=27.2p ps=162.7u pd=162.7u
* Same as a unit's switch, so the replica source sees the group sources' drain voltage as long
* as the servo holds rm within a few mV of out. Near the top of the out range the up sources
* have 0.14 V, and 5 mV there moves the up current by about 2%.
XRSP rm vss rp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRSN rm vdd rn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN rn vbn vss vss sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
* The load to out lowers the replica node's gain to about 20, so the servo
* stays stable with its capacitor, and carries no current once the servo has settled.
XRL rm out vss rppd w=1u l=38u

* mismatch servo
* Integrates the replica's midpoint error against out onto the up-source gate line,
* so up and down currents match at the drain voltage the output sees. It takes out through
* bin, which is vpreset during preset. Referred to out itself, a preset started with out
* near the rail drove vgp to ground, the DAC sources then held dmy and out at the rail,
* and the operating point had that false state as a second solution.
Xservo rm bin vgp ibias vbn vdd vss cp_ota_servo
* integrating capacitor, 2 x 5 pF
XCS1 vgp vdd cap_cmim w=57.7u l=57.7u
XCS2 vgp vdd cap_cmim w=57.7u l=57.7u

* dummy-node trim
* Integrates the dummy node's error against out onto its own sink leg, so the buffer carries
* no DC current and the dummy node sits at out. Charge sharing at every switch change would
* otherwise turn a 20 mV buffer error into tens of ps of static phase error. The leg takes
* the pump's own up/down error, which must not reach the DAC's sinks and unbalance the DAC.
* Like the servo it takes out through bin, so it keeps working while preset ties dmy to out.
Xtrim dmy bin vbd ibias vbn vdd vss cp_ota_servo
XCT1 vbd vss cap_cmim w=57.7u l=57.7u
XCT2 vbd vss cap_cmim w=57.7u l=57.7u
* trim leg, 1 mA fixed source against a sink of 0 to about 2 mA, for +-1 mA of imbalance
* Every DAC unit that is not in its window runs into the dummy node, so the leg also takes the
* DAC's source and sink difference, about 4% of its 4.7 mA at typical.
XTLP dmy ibias vdd vdd sg13_lv_pmos w=400u l=1u ng=40 as=136p ad=136p ps=827.2u pd=827.2u
XTLN dmy vbd vss vss sg13_lv_nmos w=200u l=1u ng=40 as=68p ad=68p ps=427.2u pd=427.2u

* dummy-node buffer, also the preset driver
XIN1 bin presetb out vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP1 bin preset out vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN2 bin preset vpreset vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 bin presetb vpreset vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbuf bin dmy dmy ibias vbn vdd vss cp_ota_buffer
* ties out to the buffer while preset is high
XPRN out preset dmy vss sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u
XPRP out presetb dmy vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
* dummy-node capacitor, 2 x 5 pF, holds the node through a 1 ns single-sided pulse
XCD1 dmy vss cap_cmim w=57.7u l=57.7u
XCD2 dmy vss cap_cmim w=57.7u l=57.7u

* cancellation DAC, 75 uA a unit
* A unit carries half the charge of the 25 uA, 3.5 ns DAC that came before (44 fC by design in the
* 0.59 ns window), since its rounding error limited the cancellation. The current lags qwin, so a
* unit gives 23 to 30 fC, and codes up to 62 still cover the low mode's gain of about 27 units a
* period with the residue's largest swing.
* Every source is built from the replica's own fingers (20 um PMOS, 5 um NMOS) because
* the PSP models scale current with finger width, not total width alone.
XDP0 dp0 vgp vdd vdd sg13_lv_pmos w=60u l=1u ng=3 as=20.4p ad=20.4p ps=122u pd=122u
XDP1 dp1 vgp vdd vdd sg13_lv_pmos w=120u l=1u ng=6 as=40.8p ad=40.8p ps=244.1u pd=244.1u
XDP2 dp2 vgp vdd vdd sg13_lv_pmos w=240u l=1u ng=12 as=81.6p ad=81.6p ps=488.2u pd=488.2u
XDP3 dp3 vgp vdd vdd sg13_lv_pmos w=480u l=1u ng=24 as=163.2p ad=163.2p ps=976.3u pd=976.3u
XDP4 dp4 vgp vdd vdd sg13_lv_pmos w=960u l=1u ng=48 as=326.4p ad=326.4p ps=1953u pd=1953u
XDP5 dp5 vgp vdd vdd sg13_lv_pmos w=1920u l=1u ng=96 as=652.8p ad=652.8p ps=3905u pd=3905u
XDN0 dn0 vbn vss vss sg13_lv_nmos w=15u l=1u ng=3 as=5.1p ad=5.1p ps=32.04u pd=32.04u
XDN1 dn1 vbn vss vss sg13_lv_nmos w=30u l=1u ng=6 as=10.2p ad=10.2p ps=64.08u pd=64.08u
XDN2 dn2 vbn vss vss sg13_lv_nmos w=60u l=1u ng=12 as=20.4p ad=20.4p ps=128.2u pd=128.2u
XDN3 dn3 vbn vss vss sg13_lv_nmos w=120u l=1u ng=24 as=40.8p ad=40.8p ps=256.3u pd=256.3u
XDN4 dn4 vbn vss vss sg13_lv_nmos w=240u l=1u ng=48 as=81.6p ad=81.6p ps=512.6u pd=512.6u
XDN5 dn5 vbn vss vss sg13_lv_nmos w=480u l=1u ng=96 as=163.2p ad=163.2p ps=1025u pd=1025u
* bit steering, src0..src5 for the sources and snk0..snk5 for the sinks
* A DAC unit passes two switches, so each bit switch runs at half a pump switch's current
* density, which brings its sources and sinks closer to the replica's drain voltage. Each bit is
* buffered in the pump, so the logic's outputs see one cell input whatever the bit's size.
Xrs0 rs0 src0 vdd vss sg13g2_buf_1
Xis0 is0 rs0 vdd vss sg13g2_inv_1
Xrk0 rk0 snk0 vdd vss sg13g2_buf_1
Xik0 ik0 rk0 vdd vss sg13g2_inv_1
XBPA0 ap is0 dp0 vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XBPD0 dmy rs0 dp0 vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XBNA0 an rk0 dn0 vss sg13_lv_nmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u
XBND0 dmy ik0 dn0 vss sg13_lv_nmos w=3u l=0.13u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u
Xrs1 rs1 src1 vdd vss sg13g2_buf_1
Xis1 is1 rs1 vdd vss sg13g2_inv_1
Xrk1 rk1 snk1 vdd vss sg13g2_buf_1
Xik1 ik1 rk1 vdd vss sg13g2_inv_1
XBPA1 ap is1 dp1 vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u
XBPD1 dmy rs1 dp1 vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u
XBNA1 an rk1 dn1 vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=2.04p ps=16.08u pd=16.08u
XBND1 dmy ik1 dn1 vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=2.04p ps=16.08u pd=16.08u
Xrs2 rs2 src2 vdd vss sg13g2_buf_1
Xis2 is2 rs2 vdd vss sg13g2_inv_1
Xrk2 rk2 snk2 vdd vss sg13g2_buf_1
Xik2 ik2 rk2 vdd vss sg13g2_inv_1
XBPA2 ap is2 dp2 vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
XBPD2 dmy rs2 dp2 vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
XBNA2 an rk2 dn2 vss sg13_lv_nmos w=12u l=0.13u ng=12 as=4.08p ad=4.08p ps=32.16u pd=32.16u
XBND2 dmy ik2 dn2 vss sg13_lv_nmos w=12u l=0.13u ng=12 as=4.08p ad=4.08p ps=32.16u pd=32.16u
Xrs3 rs3 src3 vdd vss sg13g2_buf_1
Xis3 is3 rs3 vdd vss sg13g2_inv_1
Xrk3 rk3 snk3 vdd vss sg13g2_buf_1
Xik3 ik3 rk3 vdd vss sg13g2_inv_1
XBPA3 ap is3 dp3 vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=16.32p ad=16.32p ps=112.3u pd=112.3u
XBPD3 dmy rs3 dp3 vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=16.32p ad=16.32p ps=112.3u pd=112.3u
XBNA3 an rk3 dn3 vss sg13_lv_nmos w=24u l=0.13u ng=24 as=8.16p ad=8.16p ps=64.32u pd=64.32u
XBND3 dmy ik3 dn3 vss sg13_lv_nmos w=24u l=0.13u ng=24 as=8.16p ad=8.16p ps=64.32u pd=64.32u
Xrs4 rs4 src4 vdd vss sg13g2_buf_4
Xis4 is4 rs4 vdd vss sg13g2_inv_4
Xrk4 rk4 snk4 vdd vss sg13g2_buf_4
Xik4 ik4 rk4 vdd vss sg13g2_inv_4
XBPA4 ap is4 dp4 vdd sg13_lv_pmos w=96u l=0.13u ng=48 as=32.64p ad=32.64p ps=224.6u pd=224.6u
XBPD4 dmy rs4 dp4 vdd sg13_lv_pmos w=96u l=0.13u ng=48 as=32.64p ad=32.64p ps=224.6u pd=224.6u
XBNA4 an rk4 dn4 vss sg13_lv_nmos w=48u l=0.13u ng=48 as=16.32p ad=16.32p ps=128.6u pd=128.6u
XBND4 dmy ik4 dn4 vss sg13_lv_nmos w=48u l=0.13u ng=48 as=16.32p ad=16.32p ps=128.6u pd=128.6u
Xrs5 rs5 src5 vdd vss sg13g2_buf_4
Xis5 is5 rs5 vdd vss sg13g2_inv_4
Xrk5 rk5 snk5 vdd vss sg13g2_buf_4
Xik5 ik5 rk5 vdd vss sg13g2_inv_4
XBPA5 ap is5 dp5 vdd sg13_lv_pmos w=192u l=0.13u ng=96 as=65.28p ad=65.28p ps=449.3u pd=449.3u
XBPD5 dmy rs5 dp5 vdd sg13_lv_pmos w=192u l=0.13u ng=96 as=65.28p ad=65.28p ps=449.3u pd=449.3u
XBNA5 an rk5 dn5 vss sg13_lv_nmos w=96u l=0.13u ng=96 as=32.64p ad=32.64p ps=257.3u pd=257.3u
XBND5 dmy ik5 dn5 vss sg13_lv_nmos w=96u l=0.13u ng=96 as=32.64p ad=32.64p ps=257.3u pd=257.3u
* window steering
* Sources and sinks both reach out in every window, src and snk differing by the code, so a
* source stronger than the sink adds a fixed charge, which the loop's static phase takes up,
* rather than one in proportion to the code's magnitude. The same nand2_2 and inv_8 chain drives
* each side. The switches carry up to 4.7 mA. With both toggling in every window the static
* phase error at fast rose from 22 to 40 ps, against 50 ps.
Xwpa wpa qwin vdd vdd vss sg13g2_nand2_2
Xwp wp wpa vdd vss sg13g2_inv_8
Xwpb wpb wp vdd vss sg13g2_inv_8
Xwna wna qwin vdd vdd vss sg13g2_nand2_2
Xwn wn wna vdd vss sg13g2_inv_8
Xwnb wnb wn vdd vss sg13g2_inv_8
XWPO out wpb ap vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=32.64p ad=32.64p ps=208.3u pd=208.3u
XWPD dmy wp ap vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=32.64p ad=32.64p ps=208.3u pd=208.3u
XWNO out wn an vss sg13_lv_nmos w=48u l=0.13u ng=12 as=16.32p ad=16.32p ps=104.2u pd=104.2u
XWND dmy wnb an vss sg13_lv_nmos w=48u l=0.13u ng=12 as=16.32p ad=16.32p ps=104.2u pd=104.2u

* gate-load dummies
* The PMOS switches hold twice the NMOS gate area, so dng and dnbg carry the difference as
* dummy NMOS gates. They sit behind the pass gates with the switches, so every drive path has
* the same RC. The dummy on dng is lighter than the difference (36 instead of 62 um), because
* the up switch to out is driven from the flop's Q_N, whose pulse is about 48 ps wider than Q's.
* With equal loads the zero-charge phase sat at -27 ps at vctrl 0.9 V, and the lighter dummy
* moves it by about +10 ps at every vctrl.
XLDN vss dng vss vss sg13_lv_nmos w=36u l=0.13u ng=18 as=12.24p ad=12.24p ps=84.25u pd=84.25u
XLDNB vss dnbg vss vss sg13_lv_nmos w=62u l=0.13u ng=31 as=21.08p ad=21.08p ps=145.1u pd=145.1u

* estimated wire loads
Cw1 out vss 80f
Cw2 dmy vss 40f
Cw3 vgp vss 60f
Cw4 vbn vss 60f
Cw5 vbd vss 20f
Cw6 rm vss 5f
Cw7 ap vss 60f
Cw8 an vss 60f
Cw9 upg vss 15f
Cw10 upbg vss 15f
Cw11 dng vss 15f
Cw12 dnbg vss 15f

.ends cp

* Bandgap-referenced bias

* PMOS unit, 11.7 uA
.subckt bias_source out gate vdd
* wide for a low Vsg, so the amplifier's pair keeps its drain headroom; 2 um for matching
XM1 out gate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
.ends bias_source

* NMOS sink unit, 11.9 uA
.subckt bias_sink out gate vss
* 4 um against channel-length modulation, wide enough to stay saturated at 0.3 V
XM1 out gate vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
.ends bias_sink

* NMOS reference sink, 12.5 uA from the 2.5 V domain
.subckt bias_sink25 out gate casc vss
* 4% wider than bias_sink, so two units give the 25 uA of one bias_source25
XM1 mid gate vss vss sg13_lv_nmos w=8.3u l=4u ng=1 as=2.82p ad=2.82p ps=17.3u pd=17.3u
* sg13_hv for the 2.5 V domain; wide so that mid stays above the lower device's saturation voltage
XM2 out casc mid vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
.ends bias_sink25

* PTAT reference sink, 25 uA at typical from the 2.5 V domain
* Six Nx=2 copies of a Q1 junction (twelve emitters against Q1's four) average the kit's per-instance mismatch.
.subckt bias_ptat25 out base casc vss
XQ1 mid base vss vss npn13G2 Nx=2 selft=0
XQ2 mid base vss vss npn13G2 Nx=2 selft=0
XQ3 mid base vss vss npn13G2 Nx=2 selft=0
XQ4 mid base vss vss npn13G2 Nx=2 selft=0
XQ5 mid base vss vss npn13G2 Nx=2 selft=0
XQ6 mid base vss vss npn13G2 Nx=2 selft=0
* sg13_hv for the 2.5 V domain; its gate at vdd holds Vce below 1.3 V even with the branch off
XM2 out casc mid vss sg13_hv_nmos w=20u l=0.5u ng=2 as=3.8p ad=3.4p ps=25.5u pd=20.7u
.ends bias_ptat25

* PMOS source unit, 25 uA from vdd25
.subckt bias_source25 out gate casc vdd25
* W/L of 16 for a low Vsg (0.96 V at typical), so an output stays in compliance up to 1.9 V
XM1 mid gate vdd25 vdd25 sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
* cascode, the same device so that the reference and output units see equal drain voltages
XM2 out casc mid vdd25 sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
.ends bias_source25

.subckt bias vdd vdd25 vss en ibias_cp ibias_vco ibias_cml ibias_out vpreset preset_low preset_high

* enable inverter, minimum devices
XMen1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMen2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* core mirror, 23.3 uA a branch
Xa1 a vg vdd bias_source
Xa2 a vg vdd bias_source
Xb1 b vg vdd bias_source
Xb2 b vg vdd bias_source
Xr1 vbg vg vdd bias_source
Xr2 vbg vg vdd bias_source
Xn1 nref vg vdd bias_source
Xn2 nref vg vdd bias_source

* junctions, Q2 eight times Q1
* Each junction is its own Nx=1 instance, because the kit draws its area mismatch once per instance.
XQ1a a a vss vss npn13G2 Nx=1 selft=0
XQ1b a a vss vss npn13G2 Nx=1 selft=0
XQ1c a a vss vss npn13G2 Nx=1 selft=0
XQ1d a a vss vss npn13G2 Nx=1 selft=0
XQ2_1 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_2 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_3 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_4 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_5 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_6 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_7 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_8 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_9 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_10 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_11 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_12 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_13 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_14 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_15 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_16 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_17 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_18 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_19 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_20 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_21 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_22 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_23 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_24 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_25 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_26 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_27 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_28 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_29 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_30 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_31 q2 q2 vss vss npn13G2 Nx=1 selft=0
XQ2_32 q2 q2 vss vss npn13G2 Nx=1 selft=0

* PTAT and CTAT resistors, ratio set for a flat V_BG from -40 to 125 C
XR0 b q2 vss rppd w=2u l=50.2u
XR1a a vss vss rppd w=2u l=350.5u
XR1b b vss vss rppd w=2u l=350.5u

* output resistor, 0.9 V at 23.3 uA in three equal segments, tapped at 0.6 and 0.3 V
* Equal segments match, so the low and high taps lie symmetric about the middle at every corner. The top
* tap is vbg itself, which leaves the output sources 0.24 V at slow, enough for their 0.1 V of saturation.
XR3a vbg tapm vss rppd w=2u l=100.3u
XR3b tapm tapl vss rppd w=2u l=100.3u
XR3c tapl vss vss rppd w=2u l=100.3u

* preset level select, middle tap unless preset_low or preset_high is high
* No DC current flows into vpreset, so the switches only set its settling into the pump's buffer gates.
XMl1 plb preset_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2 plb preset_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh1 phb preset_high vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh2 phb preset_high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMm1 pmx preset_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm2 pmb preset_high pmx vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm3 pmb preset_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMm4 pmb preset_high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMm5 pmbb pmb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm6 pmbb pmb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* transmission gates, so each tap passes with either device on at every corner
XSl1 tapl preset_low vpreset vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSl2 tapl plb vpreset vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSm1 tapm pmb vpreset vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSm2 tapm pmbb vpreset vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSh1 vbg preset_high vpreset vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSh2 vbg phb vpreset vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* error amplifier
* The B input drives the diode side, so the loop through the junctions is negative.
* large pair, because its offset reaches V_BG multiplied by R3/R0
XMe1 vg a tail vss sg13_lv_nmos w=24u l=4u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XMe2 ob b tail vss sg13_lv_nmos w=24u l=4u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
* same current density as the core mirror, so vg sits at ob when balanced
XMe3 ob ob vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMe4 vg ob vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
Xtail tail nref vss bias_sink
* dominant pole on the mirror gates, sized for a damped supply-step response at fast
XCc vdd vg cap_cmim w=40u l=40u

* output reference diode
Xd1 nref nref vss bias_sink
Xd2 nref nref vss bias_sink

* start-up
* Sense the junction current, not vbg, because the core also balances with both junctions off.
* long pull-up, 0.2 to 0.5 uA, well below the 1.5 uA that XQs carries at fast
* Its source is en and its gate vss (not vdd and enb), so the pull-up never waits on the inverter at low supply.
XMs1 st vss en vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQs st a vss vss npn13G2 Nx=1 selft=0
* weak kick, strong enough to beat the amplifier but slow enough for the junctions to follow
XMs3 vg st vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* off state, minimum switches
XMo1 vg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo3 nref enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ibias_cp, 50 uA sunk from the pump at 0.6 V
Xcp1 ibias_cp nref vss bias_sink
Xcp2 ibias_cp nref vss bias_sink
Xcp3 ibias_cp nref vss bias_sink
Xcp4 ibias_cp nref vss bias_sink

* 2.5 V reference, 25 uA
Xref1 pcn nref vdd vss bias_sink25
Xref2 pcn nref vdd vss bias_sink25
* self-biased cascode, the drop leaves about 0.4 V across the mirror devices
XRn pgn pcn vss rppd w=1u l=93u
Xdn pgn pgn pcn vdd25 bias_source25

* ibias_cml, 600 uA sourced into the divider
Xcml1 ibias_cml pgn pcn vdd25 bias_source25
Xcml2 ibias_cml pgn pcn vdd25 bias_source25
Xcml3 ibias_cml pgn pcn vdd25 bias_source25
Xcml4 ibias_cml pgn pcn vdd25 bias_source25
Xcml5 ibias_cml pgn pcn vdd25 bias_source25
Xcml6 ibias_cml pgn pcn vdd25 bias_source25
Xcml7 ibias_cml pgn pcn vdd25 bias_source25
Xcml8 ibias_cml pgn pcn vdd25 bias_source25
Xcml9 ibias_cml pgn pcn vdd25 bias_source25
Xcml10 ibias_cml pgn pcn vdd25 bias_source25
Xcml11 ibias_cml pgn pcn vdd25 bias_source25
Xcml12 ibias_cml pgn pcn vdd25 bias_source25
Xcml13 ibias_cml pgn pcn vdd25 bias_source25
Xcml14 ibias_cml pgn pcn vdd25 bias_source25
Xcml15 ibias_cml pgn pcn vdd25 bias_source25
Xcml16 ibias_cml pgn pcn vdd25 bias_source25
Xcml17 ibias_cml pgn pcn vdd25 bias_source25
Xcml18 ibias_cml pgn pcn vdd25 bias_source25
Xcml19 ibias_cml pgn pcn vdd25 bias_source25
Xcml20 ibias_cml pgn pcn vdd25 bias_source25
Xcml21 ibias_cml pgn pcn vdd25 bias_source25
Xcml22 ibias_cml pgn pcn vdd25 bias_source25
Xcml23 ibias_cml pgn pcn vdd25 bias_source25
Xcml24 ibias_cml pgn pcn vdd25 bias_source25

* ibias_out, 100 uA sourced into the output buffer
Xout1 ibias_out pgn pcn vdd25 bias_source25
Xout2 ibias_out pgn pcn vdd25 bias_source25
Xout3 ibias_out pgn pcn vdd25 bias_source25
Xout4 ibias_out pgn pcn vdd25 bias_source25

* PTAT reference, 25 uA at typical
Xptat pcv a vdd vss bias_ptat25
* self-biased cascode, as XRn
XRv pgv pcv vss rppd w=1u l=93u
Xdv pgv pgv pcv vdd25 bias_source25

* ibias_vco, PTAT, 100 uA at typical sourced into the oscillator
Xvco1 ibias_vco pgf pcv vdd25 bias_source25
Xvco2 ibias_vco pgf pcv vdd25 bias_source25
Xvco3 ibias_vco pgf pcv vdd25 bias_source25
Xvco4 ibias_vco pgf pcv vdd25 bias_source25
* off clamp, so the idle outputs' leakage cannot creep up the oscillator's tail reference and start its ladder
XMvo ibias_vco enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ibias_vco noise filter, 1 MOhm into 10 pF, about 17 kHz
* The oscillator moves by 0.24 to 0.44 MHz a uA of this line, so the PTAT reference's noise must be cut well
* below the loop's 2.4 MHz bandwidth. The filter sits on the output gates rather than the oscillator's tail mirror
* gate, because every tail code change kicks that gate through the legs' drains and a 1 MOhm node would hold the
* kick for tens of us. The gates draw no current, so the resistor sets no offset, and its own noise into 10 pF
* stays under 1 pA/rtHz of output above 1 MHz.
* rppd at 0.5 um, about 1.9 mm folded (some 2000 um2)
XRf pgv pgf vss rppd w=0.5u l=1900u
* hv PMOS capacitor to vdd25 in inversion at the mirror's Vsg, three times denser than cap_cmim (about 2200 um2);
* 10.8 um fingers keep its channel resistance well below the resistor's
XCf vdd25 pgf vdd25 vdd25 sg13_hv_pmos w=200u l=10.8u ng=20 as=34p ad=34p ps=240u pd=240u

* Fast start, the filter shorted for 1.3 to 2 us after en and vdd25
* A 1/64 copy of the 2.5 V reference charges 0.5 pF, so the window follows the bias core's own start and ends
* inside the sequencer's 2 us bias step. en low discharges it, so the filter is shorted again for the next start.
XMt1 tmr pgn tsrc vdd25 sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* timer supply, gate at vdd, so the window only counts once vdd25 is a threshold above vdd
* With en tied to vdd and vdd up first, the 2.5 V reference runs from about 1.3 V of vdd25, and a window counted
* from there ended at slow with vdd25 still at 1.34 V of a 10 us ramp. Wide, so it drops a few mV at 0.4 uA with
* the least Vsg of 1.1 V.
XMt0 tsrc vdd vdd25 vdd25 sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCt tmr vss cap_cmim w=18u l=18u
XMt2 tmr enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long first stage, to limit the shoot-through while tmr ramps
XMt3 tsw1 tmr vdd25 vdd25 sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4 tsw1 tmr vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt5 tsw tsw1 vdd25 vdd25 sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6 tsw tsw1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch, gate at vdd25 when off, so it stays off with pgv at 1.4 to 1.7 V
* Its well is on pgv, not vdd25. With the well at vdd25 the body effect left it nearly off while vdd25 ramped
* (Vsg is only pgv, 0.9 V at 1.9 V of vdd25), so pgf lagged pgv by up to 0.4 V. Off, both junctions sit at
* zero bias across the 1 MOhm.
XMf pgv tsw pgf pgv sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire load
Cw1 vg vss 20f
* estimated wire load
Cw2 a vss 15f
* estimated wire load
Cw3 b vss 15f
* estimated wire load
Cw4 vbg vss 10f
* estimated wire load
Cw5 nref vss 30f
* estimated wire load
Cw6 q2 vss 40f
* estimated wire load
Cw7 ibias_cp vss 30f
* estimated wire load
Cw8 ibias_cml vss 30f
* estimated wire load
Cw9 ibias_vco vss 30f
* estimated wire load
Cw13 ibias_out vss 30f
* estimated wire load
Cw14 pgn vss 20f
* estimated wire load
Cw15 pcn vss 20f
* estimated wire load
Cw16 pgv vss 10f
* estimated wire load
Cw17 pcv vss 10f
* estimated wire load
Cw18 pgf vss 20f
* estimated wire load
Cw19 tmr vss 5f
* estimated wire load
Cw10 vpreset vss 10f
* estimated wire load
Cw20 tapm vss 5f
* estimated wire load
Cw21 tapl vss 5f
* estimated wire load
Cw11 st vss 5f
* estimated wire load
Cw12 tail vss 10f

.ends bias

* Switched capacitor banks and mode steering
.subckt vco_bank t1p t1n t2p t2n b0 b1 b2 b3 ma mb tail_a tail_b tail vdd25 vss

* Local bit inverters, minimum size (they drive only the bias resistors)
* An off switch's drains are pulled to vdd25 by the inverted bit, so the tank swing never turns it on
* and its junctions stay reverse biased.
XMIP0 bn0 b0 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN0 bn0 b0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP1 bn1 b1 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN1 bn1 b1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP2 bn2 b2 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN2 bn2 b2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP3 bn3 b3 vdd25 vdd25 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN3 bn3 b3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tank 1 bank, binary weighted
* LSB 8.6 um x 11 um a side gives a 1.1% step. 48 um of switch per LSB (35 Ohm) holds the bank Q near 20 at 3.4 GHz.
* Bits 1 to 3 are 0.9%, 1.9% and 2.8% narrower than binary. An off bit keeps its switch junctions and wiring in
* series with its capacitor, and that load grows less than the bit, so binary widths made the code 7 to 8 step
* 13% to 17% larger than its neighbours.
* 20 kOhm bias feeds
XC1p0 t1p x10 cap_cmim w=8.6u l=11u
XC1n0 t1n y10 cap_cmim w=8.6u l=11u
XMS10 x10 b0 y10 vss sg13_hv_nmos w=48u l=0.45u ng=6 as=10.9p ad=10.9p ps=66.7u pd=66.7u
XRX10 x10 bn0 vss rppd w=0.5u l=38u
XRY10 y10 bn0 vss rppd w=0.5u l=38u
XC1p1 t1p x11 cap_cmim w=17.05u l=11u
XC1n1 t1n y11 cap_cmim w=17.05u l=11u
XMS11 x11 b1 y11 vss sg13_hv_nmos w=96u l=0.45u ng=12 as=19.0p ad=19.0p ps=116.8u pd=116.8u
XRX11 x11 bn1 vss rppd w=0.5u l=38u
XRY11 y11 bn1 vss rppd w=0.5u l=38u
XC1p2 t1p x12 cap_cmim w=33.75u l=11u
XC1n2 t1n y12 cap_cmim w=33.75u l=11u
XMS12 x12 b2 y12 vss sg13_hv_nmos w=192u l=0.45u ng=24 as=35.4p ad=35.4p ps=216.8u pd=216.8u
XRX12 x12 bn2 vss rppd w=0.5u l=38u
XRY12 y12 bn2 vss rppd w=0.5u l=38u
XC1p3 t1p x13 cap_cmim w=66.9u l=11u
XC1n3 t1n y13 cap_cmim w=66.9u l=11u
XMS13 x13 b3 y13 vss sg13_hv_nmos w=384u l=0.45u ng=48 as=68.0p ad=68.0p ps=417.0u pd=417.0u
XRX13 x13 bn3 vss rppd w=0.5u l=38u
XRY13 y13 bn3 vss rppd w=0.5u l=38u

* Tank 2 bank, mirror of tank 1
XC2p0 t2p x20 cap_cmim w=8.6u l=11u
XC2n0 t2n y20 cap_cmim w=8.6u l=11u
XMS20 x20 b0 y20 vss sg13_hv_nmos w=48u l=0.45u ng=6 as=10.9p ad=10.9p ps=66.7u pd=66.7u
XRX20 x20 bn0 vss rppd w=0.5u l=38u
XRY20 y20 bn0 vss rppd w=0.5u l=38u
XC2p1 t2p x21 cap_cmim w=17.05u l=11u
XC2n1 t2n y21 cap_cmim w=17.05u l=11u
XMS21 x21 b1 y21 vss sg13_hv_nmos w=96u l=0.45u ng=12 as=19.0p ad=19.0p ps=116.8u pd=116.8u
XRX21 x21 bn1 vss rppd w=0.5u l=38u
XRY21 y21 bn1 vss rppd w=0.5u l=38u
XC2p2 t2p x22 cap_cmim w=33.75u l=11u
XC2n2 t2n y22 cap_cmim w=33.75u l=11u
XMS22 x22 b2 y22 vss sg13_hv_nmos w=192u l=0.45u ng=24 as=35.4p ad=35.4p ps=216.8u pd=216.8u
XRX22 x22 bn2 vss rppd w=0.5u l=38u
XRY22 y22 bn2 vss rppd w=0.5u l=38u
XC2p3 t2p x23 cap_cmim w=66.9u l=11u
XC2n3 t2n y23 cap_cmim w=66.9u l=11u
XMS23 x23 b3 y23 vss sg13_hv_nmos w=384u l=0.45u ng=48 as=68.0p ad=68.0p ps=417.0u pd=417.0u
XRX23 x23 bn3 vss rppd w=0.5u l=38u
XRY23 y23 bn3 vss rppd w=0.5u l=38u

* Mode steering, tail to pair A or pair B
* 480 um keeps the drop near 0.4 V at 11.2 mA with the source at 1.2 V.
* Only the selected pair is switched. The other pair's emitters float, so its Vce stays below 1.4 V.
XMSA tail_a ma tail vss sg13_hv_nmos w=480u l=0.45u ng=48 as=85.7p ad=85.7p ps=545u pd=545u
XMSB tail_b mb tail vss sg13_hv_nmos w=480u l=0.45u ng=48 as=85.7p ad=85.7p ps=545u pd=545u

* Estimated wire loads
CWx10 x10 vss 5f
CWy10 y10 vss 5f
CWx11 x11 vss 10f
CWy11 y11 vss 10f
CWx12 x12 vss 15f
CWy12 y12 vss 15f
CWx13 x13 vss 20f
CWy13 y13 vss 20f
CWx20 x20 vss 5f
CWy20 y20 vss 5f
CWx21 x21 vss 10f
CWy21 y21 vss 10f
CWx22 x22 vss 15f
CWy22 y22 vss 15f
CWx23 x23 vss 20f
CWy23 y23 vss 20f
.ends vco_bank

* Third-order passive loop filter

.subckt lf in vctrl vss
* Sized by lfdesign from the local Kvco at lock, 134.6 MHz/V on the sliced varactor (high mode, N 27.2, typical),
* the varactors' 2.56 pF at vctrl, N 27.13 and Icp 2.0 mA: fc 2.5 MHz, PM 60 deg.
* C1 is held at 3 C3, the least the plan allows, so the pump-node step stays as small as it can.
* The third pole then sits far out (78 fc), because the sliced varactor loads vctrl with more capacitance.

* C1, 7.68 pF, one C2 unit
XC1 in vss cap_cmim w=71.5u l=71.5u

* R2 1.69 kohm, then C2 as 18 x 7.68 pF (138 pF)
XR2 in zero vss rppd w=2u l=12.84u
XC2_0 zero vss cap_cmim w=71.5u l=71.5u
XC2_1 zero vss cap_cmim w=71.5u l=71.5u
XC2_2 zero vss cap_cmim w=71.5u l=71.5u
XC2_3 zero vss cap_cmim w=71.5u l=71.5u
XC2_4 zero vss cap_cmim w=71.5u l=71.5u
XC2_5 zero vss cap_cmim w=71.5u l=71.5u
XC2_6 zero vss cap_cmim w=71.5u l=71.5u
XC2_7 zero vss cap_cmim w=71.5u l=71.5u
XC2_8 zero vss cap_cmim w=71.5u l=71.5u
XC2_9 zero vss cap_cmim w=71.5u l=71.5u
XC2_10 zero vss cap_cmim w=71.5u l=71.5u
XC2_11 zero vss cap_cmim w=71.5u l=71.5u
XC2_12 zero vss cap_cmim w=71.5u l=71.5u
XC2_13 zero vss cap_cmim w=71.5u l=71.5u
XC2_14 zero vss cap_cmim w=71.5u l=71.5u
XC2_15 zero vss cap_cmim w=71.5u l=71.5u
XC2_16 zero vss cap_cmim w=71.5u l=71.5u
XC2_17 zero vss cap_cmim w=71.5u l=71.5u

* R3 319 ohm into the varactors
XR3 in vctrl vss rppd w=2u l=2.2u

* estimated wire loads
Cw1 in vss 50f
Cw2 zero vss 100f
Cw3 vctrl vss 30f

.ends lf

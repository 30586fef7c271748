* Third-order passive loop filter

.subckt lf in vctrl vss
* Sized by lfdesign from the local Kvco at lock, 141.6 MHz/V on the sliced varactor (high mode, code 7 near
* 0.59 V, typical), the varactors' 2.06 pF at vctrl, N 27.13 and Icp 2.0 mA: fc 2.5 MHz, PM 60 deg.
* C1 is held at 3 C3, the least the plan allows, so the pump-node step stays as small as it can.

* C1, 6.30 pF
XC1 in vss cap_cmim w=64.5u l=64.5u

* R2 1.57 kohm, then C2 as 20 x 7.47 pF (149 pF)
XR2 in zero vss rppd w=2u l=11.89u
XC2_0 zero vss cap_cmim w=70.5u l=70.5u
XC2_1 zero vss cap_cmim w=70.5u l=70.5u
XC2_2 zero vss cap_cmim w=70.5u l=70.5u
XC2_3 zero vss cap_cmim w=70.5u l=70.5u
XC2_4 zero vss cap_cmim w=70.5u l=70.5u
XC2_5 zero vss cap_cmim w=70.5u l=70.5u
XC2_6 zero vss cap_cmim w=70.5u l=70.5u
XC2_7 zero vss cap_cmim w=70.5u l=70.5u
XC2_8 zero vss cap_cmim w=70.5u l=70.5u
XC2_9 zero vss cap_cmim w=70.5u l=70.5u
XC2_10 zero vss cap_cmim w=70.5u l=70.5u
XC2_11 zero vss cap_cmim w=70.5u l=70.5u
XC2_12 zero vss cap_cmim w=70.5u l=70.5u
XC2_13 zero vss cap_cmim w=70.5u l=70.5u
XC2_14 zero vss cap_cmim w=70.5u l=70.5u
XC2_15 zero vss cap_cmim w=70.5u l=70.5u
XC2_16 zero vss cap_cmim w=70.5u l=70.5u
XC2_17 zero vss cap_cmim w=70.5u l=70.5u
XC2_18 zero vss cap_cmim w=70.5u l=70.5u
XC2_19 zero vss cap_cmim w=70.5u l=70.5u

* R3 2.03 kohm into the varactors, third pole at 15 fc
XR3 in vctrl vss rppd w=2u l=15.45u

* estimated wire loads
Cw1 in vss 50f
Cw2 zero vss 100f
Cw3 vctrl vss 30f

.ends lf

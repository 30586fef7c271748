* Dual-resonance oscillator
* ibias takes 100 uA at 27 C (PTAT) into a mirror to vss. Ports: t1p t1n t2p t2n vctrl ibias b0 b1 b2 b3 ma mb tail0 tail1 tail2 vdd25 vss
.subckt vco t1p t1n t2p t2n vctrl ibias b0 b1 b2 b3 ma mb tail0 tail1 tail2 vdd25 vss
Xcoil t1p t1n vdd25 t2p t2n vdd25 vss coil_pi
Xcore t1p t1n t2p t2n vctrl ibias tail0 tail1 tail2 mb tail_a tail_b tail vdd25 vss vco_core
Xbank t1p t1n t2p t2n b0 b1 b2 b3 ma mb tail_a tail_b tail vdd25 vss vco_bank
.ends vco

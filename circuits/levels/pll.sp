* Thudra PLL, analog part
* The MASH and the sequencer drive p0..p3, the codes, preset, its level pins and en from the logic at 1.2 V, and
* perr goes back to the logic. The top level joins vpreset to vpreset_ref. The loop bench drives vpreset itself to
* start the filter at a settled voltage, and reaches the tanks (t1p..t2n) to start the oscillator.
.subckt pll ref div p0 p1 p2 p3 b0 b1 b2 b3 mode_a mode_b tail0 tail1 tail2
+ code0 code1 code2 code3 code4 src0 src1 src2 src3 src4 src5
+ snk0 snk1 snk2 snk3 snk4 snk5 preset preset_low preset_high vpreset vpreset_ref en perr
+ clk_outp clk_outn vctrl t1p t1n t2p t2n vdd vdd25 vss

* Bias
Xbias vdd vdd25 vss en ibias_cp ibias_vco ibias_cml ibias_out vpreset_ref preset_low preset_high bias

* Detector, pump and filter
Xpfd ref div up upb dn dnb qwin early perr vdd vss pfd
Xcp up upb dn dnb qwin cpout code0 code1 code2 code3 code4 src0 src1 src2 src3 src4 src5
+ snk0 snk1 snk2 snk3 snk4 snk5
+ preset vpreset ibias_cp vdd vss cp
Xlf cpout vctrl vss lf

* Band, mode and tail codes to 2.5 V
Xlb0 b0 b0h b0hb vdd vdd25 vss lvl_up
Xlb1 b1 b1h b1hb vdd vdd25 vss lvl_up
Xlb2 b2 b2h b2hb vdd vdd25 vss lvl_up
Xlb3 b3 b3h b3hb vdd vdd25 vss lvl_up
Xlma mode_a mah mahb vdd vdd25 vss lvl_up
Xlmb mode_b mbh mbhb vdd vdd25 vss lvl_up
Xlt0 tail0 tail0h tail0hb vdd vdd25 vss lvl_up
Xlt1 tail1 tail1h tail1hb vdd vdd25 vss lvl_up
Xlt2 tail2 tail2h tail2hb vdd vdd25 vss lvl_up

* Oscillator, feedback divider and the divide-by-one output
Xvco t1p t1n t2p t2n vctrl ibias_vco b0h b1h b2h b3h mah mbh tail0h tail1h tail2h vdd25 vss vco
Xdiv t1p t1n p0 p1 p2 p3 div ibias_cml vdd25 vdd vss divider
Xout t1p t1n clk_outp clk_outn ibias_out vdd25 vss outbuf
.ends pll

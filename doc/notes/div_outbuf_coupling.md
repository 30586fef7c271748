# outbuf on the tank common mode

## What failed

outbuf had its follower bases on tank 1, whose common mode is vdd25 at the centre taps. Its bench drove it 0.15 V
lower, at the CML level. On the tank the follower emitters and the lv sinks below them sat 0.15 V higher than in the
bench, and the design review found the sg13_lv drains near 1.4 V at the fast corner, above the 1.32 V that a 1.2 V
device may see.

## Cause

With DC coupling the tank sets the whole bias stack of the buffer, so neither the drain levels nor the follower Vce
could be chosen. The 1.7 kOhm above each 300 uA follower sink left too little drop for a tank at vdd25.

## Fix

The tank now reaches the followers through 10 x 10 um cap_cmim (about 150 fF), and the bases are biased at
0.94 vdd25 through 10 kOhm rppd feeds from a decoupled rppd divider. The resistors above the follower sinks are
2.4 kOhm. The 150 fF against the follower's input keeps most of the tank swing, and the 10 kOhm feeds put the
high-pass corner near 100 MHz. benches/div_outbuf.cir now drives the buffer from a tank at vdd25 through half the
tank's high-mode resistance a side, and the blocks bench runs it at 0.6 V and at 1.2 V differential peak-to-peak.
The output swing into 150 fF did not change (0.47 V a side, 0.93 V differential at typical).

The follower collectors stay on vdd25, so the follower Vce still grows with the tank swing. With 1.2 V differential
it reached 1.33 V at the fast corner in a hand run of the deck (commit c82306f), under the 1.4 V least BVceo of
npn13G2 but with little to spare for a larger tank swing.

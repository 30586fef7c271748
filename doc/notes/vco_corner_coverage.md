# High mode at the fast corner

The first corner runs left the high mode short of its window at the fast corner: the lowest frequency over all codes
at vctrl 0.3 V was 3336 MHz against 3320 MHz. The coupled tanks put the modes 1.38 apart instead of
sqrt(1.3/0.7) = 1.36, so a bank centred for the low mode sits about 1% high for the high mode, and the corners move
both modes by about ±4%. The varactor gate bias was raised from 1.30 V to 1.40 V, the fixed capacitors were enlarged
and the bank and varactor were scaled up by 4%. The fast corner now reaches 3296 MHz and the slow corner still
reaches 2584 MHz in the low mode, so both windows are covered at all three corners with about 0.7% to spare at the
tight ends.

## Low mode at the fast corner after the varactor trim

When the outer varactor slices were cut from 67.6 µm to 46.8 µm (vco_varactor_slices.md), both modes rose by about
0.7%. The lowest low-mode frequency at the fast corner was then 2429.9 MHz, only 0.49 bank step (20.6 MHz) below
2440 MHz (`characterise blocks` at commit 9f2233f, schematic). Both fixed capacitors were enlarged by 0.8% in side
(39.25 µm and 37.78 µm), which lowers both modes by about 0.5% and keeps the tanks matched. The margins this gives
are listed in vco_oscillator.md.

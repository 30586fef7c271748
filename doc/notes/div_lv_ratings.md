# sg13_lv terminal voltages

The blocks bench lists every sg13_lv terminal pair whose largest voltage in its runs exceeds 1.32 V, the thin
oxide's 1.2 V supply plus 10%. The SG13G2 Process Specification (section 1, General Information) gives the thin
oxide for 1.2 V logic, and the kit's standard cells are characterised up to 1.32 V at their fast corner. The model
card's safe-operating-area limits (VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX in the kit's lv model
parameters) are 1.6 V, and the Process Specification (sections 2.1 and 2.2) states V_GS at most 1.65 V at 125 °C.
The bench counts both: `lv_over_rating_count` against 1.32 V and `lv_over_soa_count` against 1.6 V, at every
corner.

## How the bench measures

Each run lists its sg13_lv devices from ngspice's expanded listing, and a block of control lines after the
transient takes the largest magnitude of gate-source, gate-drain, drain-source, gate-bulk, drain-bulk and
source-bulk for each device from a given time on. The C++ side reads the maxima, keeps the worse of each device's
pairs over the runs, and prints those above the rating in the log:

```
blocks: sg13_lv over 1.32 V: DEVICE PAIR VOLTS V
```

| Run | Devices | From |
|---|---|---|
| div_ratio | the divider level, kit flip-flops included (not the next-stage inverter) | 8 ns, after the input coupling settles |
| div_cell1 | two div_cml23 cells | 1.5 ns |
| div_outbuf, at 0.6 V and 1.2 V tank swing | outbuf | 3 ns |
| div_lvl_up | lvl_up | 0 (operating point start) |

The bias block's own runs are not covered, because its bench is outside this change, and the pump and detector
run in the pfdcp bench.

## Findings

The pairs over 1.32 V at typical and at the fast corner are listed in div_divider.md (section Tank swing and
terminal voltages). They lie in the divider's 1.2 V flops, in cmos2cml's inverters and, at fast, under cell 1's
clock followers. None is fixed yet, and no pair reaches 1.6 V.

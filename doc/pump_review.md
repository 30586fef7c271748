# Pump review figures

These figures come from the schematic (the pump, detector, filter and bias block on transistors, with a
behavioural oscillator and divider where a run needs them). They were made by `make pump-review` at commit
c974224, which runs tools/pump_review.sh and writes this file. The runs are left out of CI because no row of the
specification judges them. doc/notes/pump_design.md describes the decks and figures.

## Corners

| Figure | tt | slow | fast |
|---|---|---|---|
| pfdcp_kvco_mhz_per_v | 141.975 | 141.893 | 145.193 |
| zero_charge_phase_06_ps | 8.6287 | -3.06508 | 20.2044 |
| preset_low_v | 0.29759 | 0.296937 | 0.296507 |
| preset_mid_v | 0.599505 | 0.594312 | 0.597465 |
| preset_high_v | 0.901401 | 0.908497 | 0.898933 |
| preset_level_error_mv | -3.00046 | 10.3876 | -3.76699 |
| preset_settle_us | 1.72073 | 3.07734 | 0.790219 |
| dummy_error_mv | -10.5214 | 18.4667 | -12.636 |
| trim_swing_mv | 10.4184 | 10.7291 | 12.2731 |
| refstop_stop_cycles | 0.340651 | 0.450013 | 0.259987 |
| refstop_vctrl_shift_mv | -28.0106 | -30.0008 | -25.4416 |
| refstop_vctrl_peak_mv | -289.918 | -313.673 | -252.474 |
| refstop_pulses_after | 0 | 0 | 0 |

## Mismatch samples at tt

Each sample has the header that signoff writes for its samples (the kit's mismatch libraries and
`.option seed=N`), and runs the DC currents alone.

| Figure | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 
|---|---|---|---|---|---|---|---|---|
| cp_iup_ua | 1598.53 | 1604.27 | 1582.61 | 1622.11 | 1604.93 | 1657.71 | 1639.4 | 1624.02 | 
| cp_idn_ua | 1614.12 | 1611.49 | 1606.3 | 1631.22 | 1624.39 | 1660.69 | 1605.25 | 1628.7 | 
| cp_mismatch_max_pct | 1.85981 | 1.76073 | 1.62432 | 1.84114 | 1.2153 | 2.23789 | 2.94286 | 1.8679 | 
| cp_dac_ratio_pct | 3.37457 | 4.12999 | 4.4664 | 5.24703 | 5.54925 | 4.91422 | 4.45871 | 4.0622 | 

## Runs

| Run | Exit status | ngspice CPU (s) | Last log line when it failed |
|---|---|---|---|
| tt | 0 | 182 |  |
| slow | 0 | 192 |  |
| fast | 0 | 197 |  |
| sample_1 | 0 | 15 |  |
| sample_2 | 0 | 16 |  |
| sample_3 | 0 | 38 |  |
| sample_4 | 0 | 18 |  |
| sample_5 | 0 | 20 |  |
| sample_6 | 0 | 17 |  |
| sample_7 | 0 | 18 |  |
| sample_8 | 0 | 17 |  |

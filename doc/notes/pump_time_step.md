# Time steps in the lock bench

The first integer-lock runs gave reference-to-divider offsets that jumped between about −16 and −46 ps from
one cycle to the next. ngspice stepped straight across the 50 ps source edges at the 50 ps step ceiling, so
both the detector and the edge measurement saw edges sampled at two or three points. The time-step control
does not react to a behavioural source, and the inverters behind them did not force smaller steps either.

The lock and detector decks now carry an unloaded zig-zag PWL source whose corners force a time point every
15 ps from 150 ps before each reference edge to 700 ps after it (1.8 ns in the detector deck). Outside these
windows the step ceiling is 100 ps. The offsets then change smoothly from cycle to cycle, and KLU
(`.option klu`) keeps the run time within the bench budget.

The detector deck has since been replaced by the charge deck (benches/pfdcp_charge.cir), whose guide runs from
150 ps before the earlier edge of each case to 700 ps after the later one. pump_step_check.md records the check of
both decks against half their guide spacing and step ceiling.

* tt sample 4
.lib cornerMOSlv.lib mos_tt_mismatch
.OPTION Seed=4 
.temp 27
.option seed=7
.param vdd=1.2

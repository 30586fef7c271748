* tt sample 2
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=

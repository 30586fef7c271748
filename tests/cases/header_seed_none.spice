* tt
.lib cornerMOSlv.lib mos_tt
.option klu
.param vdd=1.2

* tt_0p70v_25c
.include 7nm_TT.pm
.option seed=1 
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.param rspine=300
.param cspine=6e-14
.param sigma_vt=0.03

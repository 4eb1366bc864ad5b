* tt, a mismatch sample
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.temp 25
.param vdd=1.8

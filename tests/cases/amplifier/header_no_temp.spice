* tt, no temperature
.param vdd=3.3

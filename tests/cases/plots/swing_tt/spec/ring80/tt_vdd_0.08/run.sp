* run at tt, 0.08 V, 27 C
.temp 27
.param vdd=0.08
.end

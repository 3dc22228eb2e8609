* Vt is 25 mV times the coupling gain measured by the slope bench at tt (g = 0.757).
.param vt = 18.9m
.param cm = 0.9

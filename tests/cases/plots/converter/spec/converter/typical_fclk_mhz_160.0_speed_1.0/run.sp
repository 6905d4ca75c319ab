* run at tt, 1.2 V, 27 C
.param vdd=1.2
.param fclk_mhz=160.0
.param speed=1.0
.param period = {1u/fclk_mhz}
.end
.param vdd=1.2
.param fclk_mhz=160.0
.param speed=1.0

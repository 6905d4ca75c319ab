* run at tt, 1.2 V, 27 C
.param vdd=1.2
.param overdrive=0.0003
.param speed=1.0
.csparam overdrive={overdrive}
.end
.param vdd=1.2
.param overdrive=0.0003
.param speed=1.0
.param signoff_spare0=0 signoff_spare1=0

* SOURCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp refp 0 0.85
rrefp refp vrefp 20
vrefn refn 0 0.35
rrefn refn vrefn 20
vcmsrc cmsrc 0 0.70
rcm cmsrc vcm 20
iibias vdd ibias 10u
vspeed speed 0 {speed*vdd}

* CLOCK
* 160 MHz at SPEED = 1 and 40 MHz at SPEED = 0, first rising edge half a period in
.param period={1/(40e6+120e6*speed)}
vclkgen clkgen 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
rclk clkgen clk 50

* INPUT
* the deck's own source drives vinsource
rvin vinsource vin 50

* REFERENCE AND BIAS
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder
xbias ibias speed nbiasfast pbias pbiasfast speedb vdd vss bias

* CLOCKS
xclockgen clk done strobe strobeb p1b p2b p1e p1eb p1s p1sb dclk vdd vss clockgen
xreplica vcm vcm replicap replicam done strobe strobeb vdd vss latch
xreplicasr replicap replicam replicaq vdd vss srlatch
xvinboot p2b vin p2h vdd vss bootstrap cbw=20u cbl=20u k=6

* SLICE
xslice vin tap vcm p1b p2h p2b p1e p1eb p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm vdd vss slice
* encoder input and about 100 um of wire
ctherm therm vss 25f

* TAP SELECT
* tapindex picks the ladder tap of the simulated slice. Every other tap carries a stand-in for its
* own slice, the 150 fF sampling capacitor to the VCM that P1E holds, without the switches.
* A closed branch is 1 ohm, about the tap's own wire, which keeps the matrix less stiff than 1 mohm
* (design notes, reference ends without capacitance).
.param tapindex=8
rtap1 tap1 tap {tapindex==1 ? 1 : 1t}
rtap2 tap2 tap {tapindex==2 ? 1 : 1t}
rtap3 tap3 tap {tapindex==3 ? 1 : 1t}
rtap4 tap4 tap {tapindex==4 ? 1 : 1t}
rtap5 tap5 tap {tapindex==5 ? 1 : 1t}
rtap6 tap6 tap {tapindex==6 ? 1 : 1t}
rtap7 tap7 tap {tapindex==7 ? 1 : 1t}
rtap8 tap8 tap {tapindex==8 ? 1 : 1t}
rtap9 tap9 tap {tapindex==9 ? 1 : 1t}
rtap10 tap10 tap {tapindex==10 ? 1 : 1t}
rtap11 tap11 tap {tapindex==11 ? 1 : 1t}
rtap12 tap12 tap {tapindex==12 ? 1 : 1t}
rtap13 tap13 tap {tapindex==13 ? 1 : 1t}
rtap14 tap14 tap {tapindex==14 ? 1 : 1t}
rtap15 tap15 tap {tapindex==15 ? 1 : 1t}
rload1 tap1 load1 {tapindex==1 ? 1t : 1}
rload2 tap2 load2 {tapindex==2 ? 1t : 1}
rload3 tap3 load3 {tapindex==3 ? 1t : 1}
rload4 tap4 load4 {tapindex==4 ? 1t : 1}
rload5 tap5 load5 {tapindex==5 ? 1t : 1}
rload6 tap6 load6 {tapindex==6 ? 1t : 1}
rload7 tap7 load7 {tapindex==7 ? 1t : 1}
rload8 tap8 load8 {tapindex==8 ? 1t : 1}
rload9 tap9 load9 {tapindex==9 ? 1t : 1}
rload10 tap10 load10 {tapindex==10 ? 1t : 1}
rload11 tap11 load11 {tapindex==11 ? 1t : 1}
rload12 tap12 load12 {tapindex==12 ? 1t : 1}
rload13 tap13 load13 {tapindex==13 ? 1t : 1}
rload14 tap14 load14 {tapindex==14 ? 1t : 1}
rload15 tap15 load15 {tapindex==15 ? 1t : 1}
xcs1 load1 vcm cap_cmim w=10u l=10u
xcs2 load2 vcm cap_cmim w=10u l=10u
xcs3 load3 vcm cap_cmim w=10u l=10u
xcs4 load4 vcm cap_cmim w=10u l=10u
xcs5 load5 vcm cap_cmim w=10u l=10u
xcs6 load6 vcm cap_cmim w=10u l=10u
xcs7 load7 vcm cap_cmim w=10u l=10u
xcs8 load8 vcm cap_cmim w=10u l=10u
xcs9 load9 vcm cap_cmim w=10u l=10u
xcs10 load10 vcm cap_cmim w=10u l=10u
xcs11 load11 vcm cap_cmim w=10u l=10u
xcs12 load12 vcm cap_cmim w=10u l=10u
xcs13 load13 vcm cap_cmim w=10u l=10u
xcs14 load14 vcm cap_cmim w=10u l=10u
xcs15 load15 vcm cap_cmim w=10u l=10u

* LINE LOADS OF THE OTHER 14 SLICES
* each clock line gets the wire of the full row (80 fF) and 14/15 of the gate load of 15 slices
cp1b p1b vss {80f+137.6f*14/15}
cp2b p2b vss {80f+45.4f*14/15}
cp2h p2h vss {80f+52.8f*14/15}
cp1e p1e vss {80f+149.3f*14/15}
cp1eb p1eb vss {80f+381.8f*14/15}
cp1s p1s vss {80f+26.4f*14/15}
cp1sb p1sb vss {80f+24.2f*14/15}
cstrobe strobe vss {80f+142.0f*14/15}
cstrobeb strobeb vss {80f+84.8f*14/15}
cdone done vss 10f
cvin vin vss 80f
cvcm vcm vss 80f
ctap1 tap1 vss 20f
ctap2 tap2 vss 20f
ctap3 tap3 vss 20f
ctap4 tap4 vss 20f
ctap5 tap5 vss 20f
ctap6 tap6 vss 20f
ctap7 tap7 vss 20f
ctap8 tap8 vss 20f
ctap9 tap9 vss 20f
ctap10 tap10 vss 20f
ctap11 tap11 vss 20f
ctap12 tap12 vss 20f
ctap13 tap13 vss 20f
ctap14 tap14 vss 20f
ctap15 tap15 vss 20f
* the reference pins' wire to the ladder ends, as in the macro
cvrefp vrefp vss 20f
cvrefn vrefn vss 20f

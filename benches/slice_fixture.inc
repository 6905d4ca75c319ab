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
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm speed speedb vdd vss ladder
xbias ibias speed nbiasfast pbias pbiasfast speedb vdd vss bias

* CLOCKS
xclockgen clk done strobe strobeb p1b p2b p1e p1eb p1ebd p1s p1sb dclk vdd vss clockgen
xreplica vcm vcm replicap replicam done strobe strobeb vdd vss latch
xreplicasr replicap replicam replicaq vdd vss srlatch
xvinboot p2b vin p2h vdd vss bootstrap cbw=24u cbl=24u k=4
xclampboost p1eb vcm p1eh vdd vss clampboost

* SLICE
xslice vin tap vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm vdd vss slice
* encoder input and about 100 um of wire
ctherm therm vss 25f

* TAP SELECT
* tapindex picks the ladder tap of the simulated slice. Every other tap carries a stand-in for its
* own slice, the 150 fF sampling capacitor with the P1E clamp of its top plate and the preamp input
* as 50 fF, without the P1 and P2 switches.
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

* STAND-INS OF THE OTHER 14 SLICES
* the stand-in on the simulated slice's own tap is left floating, so VCM and the P1E lines carry the
* top-plate clamps of one slice more than the macro does
xcs1 load1 top1 cap_cmim w=10u l=10u
cpair1 top1 vss 50f
xmclampn1 top1 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs2 load2 top2 cap_cmim w=10u l=10u
cpair2 top2 vss 50f
xmclampn2 top2 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs3 load3 top3 cap_cmim w=10u l=10u
cpair3 top3 vss 50f
xmclampn3 top3 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs4 load4 top4 cap_cmim w=10u l=10u
cpair4 top4 vss 50f
xmclampn4 top4 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs5 load5 top5 cap_cmim w=10u l=10u
cpair5 top5 vss 50f
xmclampn5 top5 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs6 load6 top6 cap_cmim w=10u l=10u
cpair6 top6 vss 50f
xmclampn6 top6 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs7 load7 top7 cap_cmim w=10u l=10u
cpair7 top7 vss 50f
xmclampn7 top7 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs8 load8 top8 cap_cmim w=10u l=10u
cpair8 top8 vss 50f
xmclampn8 top8 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs9 load9 top9 cap_cmim w=10u l=10u
cpair9 top9 vss 50f
xmclampn9 top9 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs10 load10 top10 cap_cmim w=10u l=10u
cpair10 top10 vss 50f
xmclampn10 top10 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs11 load11 top11 cap_cmim w=10u l=10u
cpair11 top11 vss 50f
xmclampn11 top11 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs12 load12 top12 cap_cmim w=10u l=10u
cpair12 top12 vss 50f
xmclampn12 top12 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs13 load13 top13 cap_cmim w=10u l=10u
cpair13 top13 vss 50f
xmclampn13 top13 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs14 load14 top14 cap_cmim w=10u l=10u
cpair14 top14 vss 50f
xmclampn14 top14 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs15 load15 top15 cap_cmim w=10u l=10u
cpair15 top15 vss 50f
xmclampn15 top15 p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the stand-ins' top plates float at DC, so they start at VCM like the slice's own
.ic v(top1)=0.7 v(top2)=0.7 v(top3)=0.7 v(top4)=0.7 v(top5)=0.7 v(top6)=0.7 v(top7)=0.7 v(top8)=0.7
+ v(top9)=0.7 v(top10)=0.7 v(top11)=0.7 v(top12)=0.7 v(top13)=0.7 v(top14)=0.7 v(top15)=0.7

* the dummy-side clamps of the sampler and the latch-side clamps of 14 slices, each kind lumped into one
* device whose drain and source both sit on VCM, so VCM and the P1E lines take their gate charge
xmdummyn vcm p1eh vcm vss sg13_lv_nmos w=28u l=0.13u ng=14 as=5.44p ad=4.76p ps=37.44u pd=32.76u
xmlatchp vcm p1ebd vcm vdd sg13_lv_pmos w=84u l=0.13u ng=28 as=14.28p ad=14.28p ps=102.9u pd=102.9u
xmlatchn vcm p1eh vcm vss sg13_lv_nmos w=28u l=0.13u ng=28 as=4.76p ad=4.76p ps=65.52u pd=65.52u

* LINE LOADS OF THE OTHER 14 SLICES
* each clock line gets the wire of the full row (127 fF) and 14/15 of the gate load of 15 slices;
* the P1E lines carry the stand-ins' clamps, so only their wire is added, and p1eb stays next to the
* clock generator
cp1b p1b vss {127f+137.6f*14/15}
cp2b p2b vss {127f+45.4f*14/15}
cp2h p2h vss {127f+52.8f*14/15}
cp1ebd p1ebd vss 127f
cp1eh p1eh vss 127f
cp1s p1s vss {127f+26.4f*14/15}
cp1sb p1sb vss {127f+64.5f*14/15}
cstrobe strobe vss {127f+142.0f*14/15}
cstrobeb strobeb vss {127f+84.8f*14/15}
cdone done vss 10f
cvin vin vss 127f
cvcm vcm vss 127f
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

.subckt caurex vin vrefp vrefn vcm ibias clk speed therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 dclk vdd vss
* REFERENCE AND BIAS
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm speed speedb vdd vss ladder
xbias ibias speed nbiasfast pbias pbiasfast speedb vdd vss bias

* CLOCKS
xclockgen clk done strobe strobeb p1b p2b p1e p1eb p1ebd p1s p1sb dclk vdd vss clockgen
* the replica sits at balance for good, so its done comes however far VIN is from any tap
xreplica vcm vcm replicap replicam done strobe strobeb vdd vss latch
xreplicasr replicap replicam replicaq vdd vss srlatch
* one bootstrap serves all 15 input switches, which share their source at VIN
* 860 fF holds the boosted level against the line's 0.35 pF at the drawn pitch; with 600 fF the P2
* kick still moved the latch input by 15 mV in the last 0.5 ns at the slow corner (design notes)
* devices four times the per-slice cell's; wider ones cost power that the 160 MS/s row could not carry
xvinboot p2b vin p2h vdd vss bootstrap cbw=24u cbl=24u k=4
xclampboost p1eb vcm p1eh vdd vss clampboost

* SLICES
xslice1 vin tap1 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm1 vdd vss slice
xslice2 vin tap2 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm2 vdd vss slice
xslice3 vin tap3 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm3 vdd vss slice
xslice4 vin tap4 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm4 vdd vss slice
xslice5 vin tap5 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm5 vdd vss slice
xslice6 vin tap6 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm6 vdd vss slice
xslice7 vin tap7 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm7 vdd vss slice
xslice8 vin tap8 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm8 vdd vss slice
xslice9 vin tap9 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm9 vdd vss slice
xslice10 vin tap10 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm10 vdd vss slice
xslice11 vin tap11 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm11 vdd vss slice
xslice12 vin tap12 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm12 vdd vss slice
xslice13 vin tap13 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm13 vdd vss slice
xslice14 vin tap14 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm14 vdd vss slice
xslice15 vin tap15 vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm15 vdd vss slice

* WIRE LOADS
* lines that run along 15 slices at the drawn 42.2 um pitch, about 0.2 fF/um
cwirevin vin vss 127f
cwirevcm vcm vss 127f
cwirep2h p2h vss 127f
cwirestrobe strobe vss 127f
cwirestrobeb strobeb vss 127f
cwirep1b p1b vss 127f
cwirep2b p2b vss 127f
cwirep1ebd p1ebd vss 127f
cwirep1eh p1eh vss 127f
cwirep1s p1s vss 127f
cwirep1sb p1sb vss 127f
cwiredone done vss 10f
* the reference pins reach the ladder ends over about 100 um each
cwirevrefp vrefp vss 20f
cwirevrefn vrefn vss 20f
cwiretap1 tap1 vss 20f
cwiretap2 tap2 vss 20f
cwiretap3 tap3 vss 20f
cwiretap4 tap4 vss 20f
cwiretap5 tap5 vss 20f
cwiretap6 tap6 vss 20f
cwiretap7 tap7 vss 20f
cwiretap8 tap8 vss 20f
cwiretap9 tap9 vss 20f
cwiretap10 tap10 vss 20f
cwiretap11 tap11 vss 20f
cwiretap12 tap12 vss 20f
cwiretap13 tap13 vss 20f
cwiretap14 tap14 vss 20f
cwiretap15 tap15 vss 20f
.ends caurex

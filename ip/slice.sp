.subckt slice vin tap vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb nbias nbiasfast pbias pbiasfast speedb therm vdd vss
xsampler vin tap p1b p2h p2b p1eh vcm inp inm vdd vss sampler
xpreamp inp inm outp outn nbias nbiasfast pbias pbiasfast speedb vdd vss preamp
xcoupling outp outn latp latn p1s p1sb p1eh p1ebd vcm vdd vss coupling
* the slice's own done output is left open, and only the replica's is used
xlatch latp latn decidep decidem done strobe strobeb vdd vss latch
xsr decidep decidem therm vdd vss srlatch
.ends slice

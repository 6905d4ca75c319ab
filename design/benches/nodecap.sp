Caurex slice node capacitance of each differential pair, devices only, at the integration state
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
vcm vcm 0 0.70
iibias vdd ibias 10u
vspeed speed 0 {speed*vdd}
xbias ibias speed nbiasfast pbias pbiasfast speedb vdd vss bias

* PHASES
* P2 closed, every clamp and the equalizer open, strobe high
vvin vin 0 0.60
vtap tap 0 0.60
vp1b p1b 0 {vdd}
vp2h p2h 0 {vdd+0.4}
vp2b p2b 0 0
vp1eh p1eh 0 0
vp1ebd p1ebd 0 {vdd}
vp1s p1s 0 0
vp1sb p1sb 0 {vdd}
vstrobe strobe 0 {vdd}
vstrobeb strobeb 0 0

* SLICE
xslice vin tap vcm p1b p2h p2b p1eh p1ebd p1s p1sb strobe strobeb ibias nbiasfast pbias pbiasfast speedb therm vdd vss slice
ctherm therm vss 25f

* PROBES
* dip and din are held halfway through their fall, where the latch is still linear. A probe is
* joined through 1 ohm while it measures and 1 Tohm otherwise, so every node keeps its own load.
vdip dipsource 0 dc 0.70 ac 1
vdin dinsource 0 dc 0.70
rdip dipsource xslice.xlatch.dip 1
rdin dinsource xslice.xlatch.din 1
vprobe probe 0 dc 0.70 ac 1
rinp probe xslice.inp 1t
routp probe xslice.outp 1t
rlatp probe xslice.latp 1t
rdecidep probe xslice.decidep 1t
.option rshunt=1e9

.control
* NODES
* the imaginary part of the probe current at 10 MHz, where RL holds the preamp outputs
op
ac lin 1 10meg 10meg
let c = imag(-i(vdip)) / (2 * pi * 10e6) * 1e15
echo "dip_ff = $&c"
alter vdip ac = 0
* inputs and latch inputs at VCM, preamp outputs at their level at the strobe, decide nodes held low
alter rinp = 1
alter vprobe dc = 0.70
op
ac lin 1 10meg 10meg
let c = imag(-i(vprobe)) / (2 * pi * 10e6) * 1e15
echo "inp_ff = $&c"
alter rinp = 1t

alter routp = 1
alter vprobe dc = 0.87
op
ac lin 1 10meg 10meg
let c = imag(-i(vprobe)) / (2 * pi * 10e6) * 1e15
echo "outp_ff = $&c"
alter routp = 1t

alter rlatp = 1
alter vprobe dc = 0.70
op
ac lin 1 10meg 10meg
let c = imag(-i(vprobe)) / (2 * pi * 10e6) * 1e15
echo "latp_ff = $&c"
alter rlatp = 1t

alter rdecidep = 1
alter vprobe dc = 0.10
op
ac lin 1 10meg 10meg
let c = imag(-i(vprobe)) / (2 * pi * 10e6) * 1e15
echo "decidep_ff = $&c"
alter rdecidep = 1t
.endc
.end

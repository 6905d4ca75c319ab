Caurex slice check, VIN 5 mV above and below the ideal tap in turn on the slice alone
.include $ROOT/ip/ladder.sp
.include $ROOT/ip/bias.sp
.include $ROOT/ip/clockgen.sp
.include $ROOT/ip/bootstrap.sp
.include $ROOT/ip/clampboost.sp
.include $ROOT/ip/latch.sp
.include $ROOT/ip/srlatch.sp
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/preamp.sp
.include $ROOT/ip/coupling.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

* INPUT
* VIN steps at every falling CLK edge from the first on, while the sampling capacitor sits on the tap,
* so the decision at each rising edge from the second on alternates above and below
vvin vinlevel 0 {0.35+tapindex*0.03125-5m}
vtoggle vinsource vinlevel pulse(0 10m {period} 50p 50p {period-50p} {2*period})

* START
* as in the threshold bench: the floating inputs start at VCM, and the Newton solve that does not converge is skipped
.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
.option rshunt=1e9 noopiter noinit

.csparam clockperiod={period}

.control
save v(therm) v(vdd)

* EIGHT DECISIONS
* THERM is read 3 ns after each rising CLK edge, and is high on the odd ones, where VIN is above
let decisions = 8
let tstop = (decisions + 0.5) * clockperiod + 3e-9
tran 10p $&tstop 0 200p
let tend = time[length(time) - 1]
if tend lt 0.999 * tstop
  echo "slice_check: transient stopped at $&tend s"
  quit 1
end
linearize v(therm) v(vdd)
let wrong = 0
let edge = 1
while edge le decisions
  let index = floor(((edge + 0.5) * clockperiod + 3e-9) / 10e-12 + 0.5)
  let high = v(therm)[index] gt 0.5 * v(vdd)[index]
  let above = edge - 2 * floor(edge / 2)
  echo "decision $&edge therm $&high expected $&above"
  if high ne above
    let wrong = wrong + 1
  end
  let edge = edge + 1
end
echo "wrong_decisions = $&wrong"
.endc
.end

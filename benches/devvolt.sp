Caurex device voltages, one slice with its input bootstrap and clamp boost, VIN at both rails
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

* INPUT
* VIN sits at VREFN for the start-up and three conversions, then at VREFP for three more. The step
* falls a quarter period after a rising CLK edge, inside P1, so every P2 tracks a settled rail and
* the input bootstrap is boosted at each one.
.param tswitch={3.75*period}
vvin vinsource 0 pwl(0 0.35 {tswitch} 0.35 {tswitch+100p} 0.85)

.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
* KLU: the same figures in 3 % less CPU (design notes, CI time of the final circuit)
.option rshunt=1e9 noopiter noinit klu

* The record ends after the P1 that follows the last P2 at VREFP, so the P1 switch also turns on
* from both rails.
.csparam tstop={7.5*period}

.control
set filetype=binary
tran 10p $&tstop 0 100p
let tend = time[length(time) - 1]
if tend lt 0.999 * tstop
  echo "devvolt: transient stopped at $&tend s"
  quit 1
end
write devvolt.raw
.endc
.end

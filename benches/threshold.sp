Caurex slice threshold, bisection on VIN from a fresh start each step
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

* INPUT
vvin vinsource 0 0.6

* START
* The preamp inputs and the latch side of Cc float at DC, so they start at VCM. The operating point
* is then the end of a P2 that tracked VIN, and the autozero after the first edge is a real one.
* 1 Gohm on every node keeps the operating point from falling back to source stepping at the slow
* corner, and the direct Newton solve that never converges here is skipped.
.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
.option rshunt=1e9 noopiter noinit

* THERM is read 2 ns after the second rising CLK edge, the first decision that follows an autozero on the tap.
* The strobe follows CLK by four inverters, so a decision near balance at the slow corner can end after 1.5 ns.
.csparam tread={1.5*period+2n}
.csparam idealtap={0.35+tapindex*0.03125}

.control
save v(therm) v(tap) v(vdd)

* BISECTION
* 6 steps over 20 mV leave a 0.3 mV bracket. With the schematic's largest sigma, 1.2 mV, and a mean
* within 4 mV of the tap, the span holds a slice 5 sigma off. A search that ends without both a 1 and
* a 0 fails the run rather than report an edge of the span.
let low = idealtap - 0.01
let high = idealtap + 0.01
let ones = 0
let zeros = 0
let step = 0
while step lt 6
  let vin = (low + high) / 2
  alter vvin dc = $&vin
  let tend = 0
  tran 10p $&tread 0 200p
  let tend = time[length(time) - 1]
  if tend lt 0.999 * tread
    echo "threshold: transient stopped at $&tend s"
    quit 1
  end
  if step eq 0
    let tapvolts = v(tap)[0]
    echo "tap_volts = $&tapvolts"
  end
  let decision = v(therm)[length(time) - 1] gt 0.5 * v(vdd)[0]
  echo "bisect $&vin $&decision"
  if decision
    let high = vin
    let ones = ones + 1
  else
    let low = vin
    let zeros = zeros + 1
  end
  destroy all
  let step = step + 1
end
if ones eq 0 or zeros eq 0
  echo "threshold: no threshold within 10 mV of the ideal tap"
  quit 1
end
.endc
.end

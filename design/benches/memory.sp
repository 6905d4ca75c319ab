Caurex slice threshold after a sample at either rail, for the memory term of the error budget
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

* INPUT
* vrail holds VIN at a rail through the second rising CLK edge and lets go at the falling edge after it
vvin vinlevel 0 0.6
.param railstep=0
vrail vinsource vinlevel pwl(0 {railstep} {2*period} {railstep} {2*period+50p} 0)

.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
.option rshunt=1e9 noopiter noinit

* THERM is read 2 ns after the third rising CLK edge, the decision that follows the rail sample
.csparam tread={2.5*period+2n}
.csparam idealtap={0.35+tapindex*0.03125}
.csparam clockperiod={period}
.param searches=3
.csparam searches={searches}

.control
save v(therm) v(vdd) v(tap)

* THREE SEARCHES
* from a steady input, after a sample at 0.35 V and after one at 0.85 V; the steady search spans
* 64 mV about the ideal tap in 11 steps, the others 12 mV about the steady threshold in 9 steps,
* which leaves brackets of 0.03 and 0.02 mV
* searches = 1 finds the steady threshold alone
let search = 0
while search lt searches
  let low = idealtap - 0.032
  let high = idealtap + 0.032
  let steps = 11
  if search gt 0
    let low = steady - 0.006
    let high = steady + 0.006
    let steps = 9
  end
  let ones = 0
  let zeros = 0
  let step = 0
  while step lt steps
    let vin = (low + high) / 2
    let rail = 0
    if search eq 1
      let rail = 0.35 - vin
    end
    if search eq 2
      let rail = 0.85 - vin
    end
    alter vvin dc = $&vin
    let tdelay = 2 * clockperiod
    let tend = tdelay + 50e-12
    alter @vrail[pwl] = [ 0 $&rail $&tdelay $&rail $&tend 0 ]
    tran 10p $&tread 0 200p
    let tlast = time[length(time) - 1]
    if tlast lt 0.999 * tread
      echo "memory: transient stopped at $&tlast s"
      quit 1
    end
    if search eq 0 and step eq 0
      let tapnow = v(tap)[0]
      set tapvolts = "$&tapnow"
    end
    let decision = v(therm)[length(time) - 1] gt 0.5 * v(vdd)[0]
    echo "bisect $&search $&vin $&decision"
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
    echo "memory: search $&search found no threshold in its span"
    quit 1
  end
  if search eq 0
    let steady = (low + high) / 2
  end
  if search eq 1
    let afterlow = (low + high) / 2
  end
  if search eq 2
    let afterhigh = (low + high) / 2
  end
  let search = search + 1
end
let steadyerror = (steady - idealtap) * 1e3
echo "steady_error_mv = $&steadyerror"
let tapoffset = (steady - $tapvolts) * 1e3
echo "tap_offset_mv = $&tapoffset"
if searches eq 3
  let memorylow = (afterlow - steady) * 1e3
  let memoryhigh = (afterhigh - steady) * 1e3
  echo "memory_low_mv = $&memorylow"
  echo "memory_high_mv = $&memoryhigh"
end
.endc
.end

Caurex slice decision time against overdrive, VIN alternating around the slice threshold
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

* INPUT
* vtoggle steps VIN by the overdrive either side at every falling CLK edge from the second on. It has
* no amplitude during the threshold search, as in the decision bench.
vvin vinlevel 0 0.6
vtoggle vinsource vinlevel pulse(0 0 {2*period} 50p 50p {period-50p} {2*period})

* START
* same operating point as the decision bench
.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
.option rshunt=1e9 noopiter noinit

* overdrive has no default here, because a .param in the deck would take the place of the one that
* signoff writes from --at overdrive=... and every run would then use the same value
.csparam clockperiod={period}
.csparam idealtap={0.35+tapindex*0.03125}
.csparam overdrive={overdrive}

.control
save v(therm) v(strobe) v(vdd)
if overdrive le 0
  echo "overdrive: overdrive must be positive, not $&overdrive V"
  quit 1
end

* THRESHOLD SEARCH
* 11 steps over 20 mV leave a 10 uV bracket, 30 times finer than the smallest overdrive of the
* datasheet sweep (0.3 mV). The 7 steps over 50 mV of the decision bench leave 0.4 mV, too coarse here.
let tread = 1.5 * clockperiod + 2e-9
let low = idealtap - 0.01
let high = idealtap + 0.01
let ones = 0
let zeros = 0
let step = 0
while step lt 11
  let vin = (low + high) / 2
  alter vvin dc = $&vin
  let tend = 0
  tran 10p $&tread 0 200p
  let tend = time[length(time) - 1]
  if tend lt 0.999 * tread
    echo "overdrive: search transient stopped at $&tend s"
    quit 1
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
  echo "overdrive: no threshold within 10 mV of the ideal tap"
  quit 1
end
if high - low gt 0.1 * overdrive
  echo "overdrive: threshold bracket is not below a tenth of the overdrive"
  quit 1
end
let threshold = (low + high) / 2

* ALTERNATING INPUT
* the overdrive below the threshold for two cycles, then above and below in turn,
* so THERM rises at the third rising edge, falls at the fourth and so on
let toggles = 2
let tdelay = 2 * clockperiod
let width = clockperiod - 50e-12
let repeat = 2 * clockperiod
let tstop = (toggles + 1.5) * clockperiod + 2e-9
let below = -overdrive
alter vvin dc = $&threshold
alter @vtoggle[pulse] = [ $&below $&overdrive $&tdelay 50p 50p $&width $&repeat ]
let tend = 0
tran 10p $&tstop 0 200p
let tend = time[length(time) - 1]
if tend lt 0.999 * tstop
  echo "overdrive: transient stopped at $&tend s"
  quit 1
end

* DELAY FROM STROBE TO THERM
* meas prints its result as name = value, which would read as a figure, so that line is dropped
let vsupply = v(vdd)[0]
let half = 0.5 * vsupply
let upper = 0.9 * vsupply
let lower = 0.1 * vsupply
let worst = 0
let k = 1
while k le toggles
  let edge = k + 2
  let tstrobe = -1
  meas tran tstrobe when v(strobe)=$&half rise=$&edge > /dev/null
  if tstrobe le 0
    echo "overdrive: no strobe at rising edge $&edge"
    quit 1
  end
  let tcross = -1
  if k - 2 * floor(k / 2) eq 1
    meas tran tcross when v(therm)=$&upper rise=1 td=$&tstrobe > /dev/null
  else
    meas tran tcross when v(therm)=$&lower fall=1 td=$&tstrobe > /dev/null
  end
  let delay = tcross - tstrobe
  if tcross le 0 or delay gt clockperiod
    echo "overdrive: THERM missed the toggle at rising edge $&edge"
    quit 1
  end
  echo "toggle $&edge $&delay"
  if delay gt worst
    let worst = delay
  end
  let k = k + 1
end
let worst = worst * 1e9
echo "delay_ns = $&worst"
.endc
.end

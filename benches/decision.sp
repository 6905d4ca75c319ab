Caurex slice decision time at 1 mV overdrive, VIN alternating around the slice threshold
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

* INPUT
* vtoggle steps VIN by 1 mV either side at every falling CLK edge from the second on, while the
* sampling capacitor sits on the tap. vwarm holds the two samples ahead of the timed ones a further
* 9 mV lower and lets go at the same edge. Neither has an amplitude during the threshold search, and
* both keep their edges there, so the search and the alternating run take the same time steps.
vvin vinlevel 0 0.6
vwarm vinwarm vinlevel pwl(0 0 {2*period} 0 {2*period+50p} 0)
vtoggle vinsource vinwarm pulse(0 0 {2*period} 50p 50p {period-50p} {2*period})

* START
* The preamp inputs and the latch side of Cc float at DC, so they start at VCM. The operating point
* is then the end of a P2 that tracked VIN, and the autozero after the first edge is a real one.
* 1 Gohm on every node keeps the operating point from falling back to source stepping at the slow
* corner, and the direct Newton solve that never converges here is skipped.
.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
* KLU: the same figures in 10 % less CPU (design notes, CI time of the final circuit)
.option rshunt=1e9 noopiter noinit klu

.csparam clockperiod={period}
.csparam idealtap={0.35+tapindex*0.03125}

.control
save v(therm) v(strobe) v(vdd)

* THRESHOLD SEARCH
* fresh start each step, THERM read 2 ns after the third rising CLK edge, the first that reads the
* steady threshold: at the slow corner, speed 1, the second reads about 0.9 mV low, which left the
* timed steps barely over it (design notes, model characterisation at slow, speed 1);
* 7 steps over 50 mV leave a 0.4 mV bracket, well inside the 1 mV overdrive
let tread = 2.5 * clockperiod + 2e-9
let low = idealtap - 0.025
let high = idealtap + 0.025
let ones = 0
let zeros = 0
let step = 0
while step lt 7
  let vin = (low + high) / 2
  alter vvin dc = $&vin
  let tend = 0
  tran 10p $&tread 0 200p
  let tend = time[length(time) - 1]
  if tend lt 0.999 * tread
    echo "decision: search transient stopped at $&tend s"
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
  echo "decision: no threshold within 25 mV of the ideal tap"
  quit 1
end
let threshold = (low + high) / 2

* ALTERNATING INPUT
* 10 mV below the threshold for two cycles, clear of the second edge's start-up shift, then 1 mV
* above and below in turn, so THERM rises at the third rising edge, falls at the fourth and so on
let toggles = 2
let tdelay = 2 * clockperiod
let width = clockperiod - 50e-12
let repeat = 2 * clockperiod
let tstop = (toggles + 1.5) * clockperiod + 2e-9
alter vvin dc = $&threshold
let tletgo = tdelay + 50e-12
alter @vwarm[pwl] = [ 0 -9m $&tdelay -9m $&tletgo 0 ]
alter @vtoggle[pulse] = [ -1m 1m $&tdelay 50p 50p $&width $&repeat ]
let tend = 0
tran 10p $&tstop 0 200p
let tend = time[length(time) - 1]
if tend lt 0.999 * tstop
  echo "decision: transient stopped at $&tend s"
  quit 1
end

* DELAY FROM STROBE TO THERM
* Each toggle's crossing must come before the next strobe, or the decision was missed.
* meas prints its result as name = value, which would read as a figure, so that line is dropped.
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
    echo "decision: no strobe at rising edge $&edge"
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
    echo "decision: THERM missed the toggle at rising edge $&edge"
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

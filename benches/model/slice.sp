* SLICE CHARACTERISATION AT ONE TAP
* The command bench puts the title, the corner header, the cell netlists, the slice fixture,
* .param tapindex, .csparam tapguess (the tap from the ladder's operating point), .csparam searches
* and .csparam decisions ahead of these lines. With searches = 1 only the steady threshold is found,
* and with decisions = 0 the decision-time runs are left out.

* INPUT
* vrail holds VIN at a rail through the second rising CLK edge and lets go at the falling edge after it
vvin vinlevel 0 0.6
vrail vinrail vinlevel pwl(0 0 1n 0)
vtoggle vinsource vinrail pulse(0 0 1n 50p 50p 1n 2n)

* KLU as in the threshold bench: the same figures in less CPU (design notes, CI time of the final circuit)
.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
.option rshunt=1e9 noopiter noinit klu

.csparam clockperiod={period}
.csparam supply={vdd}

.control
save v(therm) v(strobe) v(tap)

* THRESHOLD SEARCHES
* THERM is read 2 ns after the third rising CLK edge, the decision that follows the sample at
* the second. Search 0 holds VIN steady; searches 1 and 2 put the second sample at VREFN and VREFP.
* A steady search without decision runs (mismatch draws) reads the second edge's decision, as the
* threshold bench does. A characterisation without the rail searches still reads the third, so its
* offsets are those of the full characterisation.
* Each search cuts its span into cells and decides at one cell edge a run, from a fresh start. The
* steady search spans 20 mV about the tap in 64 cells and takes as its next edge the one that halves
* what is left of a logistic prior, 0.5 mV above the tap with a scale of 1.2 mV, as the threshold
* bench does, which brackets a slice near its tap in about 4.4 runs rather than 6. The rail searches
* span 24 mV about the steady threshold in 128 cells and bisect, since a sample at VREFP moves the
* threshold of slice 1 by about 6 mV at the slow corner. Brackets of 0.3 and 0.2 mV are left, and
* every VIN is computed exactly as a plain bisection computes it.
let tread = 2.5 * clockperiod + 2e-9
if searches lt 3 and decisions eq 0
  let tread = 1.5 * clockperiod + 2e-9
end
let tdelay = 2 * clockperiod
let tend = tdelay + 50e-12
let center = 0.5e-3
let scale = 1.2e-3
let search = 0
while search lt searches
  if search eq 0
    let span = 0.02
    let middlevin = tapguess
    let cells = 64
  else
    let span = 0.024
    let middlevin = steady
    let cells = 128
  end
  let low = middlevin - span / 2
  let high = middlevin + span / 2
  let below = 0
  let above = cells
  let lowvin = low
  let highvin = high
  let ones = 0
  let zeros = 0
  let step = 0
  while above - below gt 1

    * next cell edge
    let index = (below + above) / 2
    if search eq 0
      let lowmass = 1 / (1 + exp(-((below / cells - 0.5) * span - center) / scale))
      let highmass = 1 / (1 + exp(-((above / cells - 0.5) * span - center) / scale))
      let middle = (lowmass + highmass) / 2
      let target = center + scale * ln(middle / (1 - middle))
      let index = floor((target / span + 0.5) * cells + 0.5)
      if index le below
        let index = below + 1
      end
      if index ge above
        let index = above - 1
      end
    end

    * its VIN by halving from the span ends
    let left = low
    let right = high
    let leftindex = 0
    let rightindex = cells
    let vin = (left + right) / 2
    let midindex = cells / 2
    while midindex ne index
      if index lt midindex
        let right = vin
        let rightindex = midindex
      else
        let left = vin
        let leftindex = midindex
      end
      let vin = (left + right) / 2
      let midindex = (leftindex + rightindex) / 2
    end

    let rail = 0
    if search eq 1
      let rail = 0.35 - vin
    end
    if search eq 2
      let rail = 0.85 - vin
    end
    alter vvin dc = $&vin
    alter @vrail[pwl] = [ 0 $&rail $&tdelay $&rail $&tend 0 ]
    tran 10p $&tread 0 200p
    let tlast = time[length(time) - 1]
    if tlast lt 0.999 * tread
      echo "slice: transient stopped at $&tlast s"
      quit 1
    end
    if search eq 0 and step eq 0
      let tapvolts = v(tap)[0]
      echo "tap_volts = $&tapvolts"
    end
    let decision = v(therm)[length(time) - 1] gt 0.5 * supply
    echo "bisect $&search $&vin $&decision"
    if decision
      let above = index
      let highvin = vin
      let ones = ones + 1
    else
      let below = index
      let lowvin = vin
      let zeros = zeros + 1
    end
    destroy all
    let step = step + 1
  end
  if ones eq 0 or zeros eq 0
    echo "slice: search $&search found no threshold in its span"
    quit 1
  end
  if search eq 0
    let steady = (lowvin + highvin) / 2
  end
  let search = search + 1
end

* DECISION TIME
* VIN steps from the threshold by -v, +v, -v at the falling CLK edges from the second on, so THERM
* rises after the third strobe and falls after the fourth; the slower edge counts.
* The two samples ahead of the timed ones are taken 10 mV below the threshold (vrail), not v below:
* from a fresh start the second edge's threshold is not yet the steady one (0.9 mV below it at the
* slow corner, speed 1, design notes), and a 1 mV step would find THERM already high at the third.
let upper = 0.9 * supply
let lower = 0.1 * supply
let half = 0.5 * supply
let width = clockperiod - 50e-12
let repeat = 2 * clockperiod
let tstop = 3.5 * clockperiod + 2e-9
let run = 0
if decisions eq 0
  let run = 2
end
while run lt 2
  let overdrive = 1e-3
  if run eq 1
    let overdrive = 10e-3
  end
  let negative = -overdrive
  alter vvin dc = $&steady
  let warm = overdrive - 10e-3
  alter @vrail[pwl] = [ 0 $&warm $&tdelay $&warm $&tend 0 ]
  alter @vtoggle[pulse] = [ $&negative $&overdrive $&tdelay 50p 50p $&width $&repeat ]
  tran 10p $&tstop 0 200p
  let tlast = time[length(time) - 1]
  if tlast lt 0.999 * tstop
    echo "slice: transient stopped at $&tlast s"
    quit 1
  end
  let worst = 0
  let edge = 3
  while edge le 4
    let tstrobe = -1
    meas tran tstrobe when v(strobe)=$&half rise=$&edge > /dev/null
    if tstrobe le 0
      echo "slice: no strobe at rising edge $&edge"
      quit 1
    end
    let tcross = -1
    if edge eq 3
      meas tran tcross when v(therm)=$&upper rise=1 td=$&tstrobe > /dev/null
    else
      meas tran tcross when v(therm)=$&lower fall=1 td=$&tstrobe > /dev/null
    end
    let delay = tcross - tstrobe
    if tcross le 0 or delay gt clockperiod
      echo "slice: THERM missed the step at rising edge $&edge"
      quit 1
    end
    if delay gt worst
      let worst = delay
    end
    let edge = edge + 1
  end
  echo "decision $&overdrive $&worst"
  destroy all
  let run = run + 1
end
.endc
.end

Caurex slice threshold, search on VIN from a fresh start each step
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

* INPUT
vvin vinsource 0 0.6

* START
* The preamp inputs and the latch side of Cc float at DC, so they start at VCM. The operating point
* is then the end of a P2 that tracked VIN, and the autozero after the first edge is a real one.
* 1 Gohm on every node keeps the operating point from falling back to source stepping at the slow
* corner, and the direct Newton solve that never converges here is skipped. KLU solves the matrix
* in 14 % less CPU with the same thresholds (design notes, CI time of the final circuit).
.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
.option rshunt=1e9 noopiter noinit klu

* THERM is read 2 ns after the second rising CLK edge, the first decision that follows an autozero on the tap.
* The strobe follows CLK by four inverters, so a decision near balance at the slow corner can end after 1.5 ns.
.csparam tread={1.5*period+2n}
.csparam idealtap={0.35+tapindex*0.03125}

.control
save v(therm) v(tap) v(vdd)

* SEARCH
* The span of 20 mV about the ideal tap is cut into 64 cells of 0.3125 mV, and each run decides at
* one cell edge from a fresh start, so a run's decision depends on its own VIN alone. A plain
* bisection takes 6 runs. Each run here splits in half what is left of a logistic prior, centred
* 0.5 mV above the tap with a scale of 1.2 mV (offsets of 0.5 to 1.7 mV and sigmas of 0.8 to 1.5 mV
* were measured on the schematic), which brackets a slice near the tap in about 4.4 runs on average
* and one at the far end of the span in up to 14. The bracket is the cell that the bisection would find, and each
* VIN is computed exactly as the bisection computes it. A search that ends without both a 1 and a 0
* fails the run rather than report an edge of the span.
let low = idealtap - 0.01
let high = idealtap + 0.01
let cells = 64
let center = 0.5e-3
let scale = 1.2e-3
let below = 0
let above = cells
let ones = 0
let zeros = 0
let step = 0
while above - below gt 1

  * next cell edge from the prior
  let lowmass = 1 / (1 + exp(-((below / cells - 0.5) * 0.02 - center) / scale))
  let highmass = 1 / (1 + exp(-((above / cells - 0.5) * 0.02 - center) / scale))
  let middle = (lowmass + highmass) / 2
  let target = center + scale * ln(middle / (1 - middle))
  let index = floor((target / 0.02 + 0.5) * cells + 0.5)
  if index le below
    let index = below + 1
  end
  if index ge above
    let index = above - 1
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
    let above = index
    let ones = ones + 1
  else
    let below = index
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

Caurex ladder-tap kickback at the reference sampling edge, input alternating rail to rail
.include $ROOT/ip/caurex.sp
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp

* KLU: the same figures in 18 % less CPU (design notes, CI time of the final circuit)
.option rshunt=1e9 klu

* CLOCK AND INPUT
* the row runs at 160 MS/s; design runs at 40 MS/s set fclk_mhz (and speed = 0) with --at
.param fclk_mhz=160
.param period={1u/fclk_mhz}
.param tstop={7*period}

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp refp 0 0.85
rrefp refp vrefp 20
vrefn refn 0 0.35
rrefn refn vrefn 20
vcmsrc cmsrc 0 0.70
rcm cmsrc vcm 20
iibias vdd ibias 10u
vspeed speed 0 {speed*vdd}

* VIN steps a quarter period after each rising CLK edge, inside P1, so every conversion samples the
* opposite rail. A 100 ps rail-to-rail step couples through the open P2 switches into the taps, and
* one placed at the falling CLK edge landed 0.5 ns before the reference sampling edge (design notes).
vsrc src 0 pulse(0.35 0.85 {period/4} 100p 100p {period-100p} {2*period})
rsrc src vin 50
* CLK starts high, so the operating point is found in autozero with every sampling capacitor
* clamped. From a start in P2 the first clamp kicks the bias lines, which take some 20 ns to recover.
vclkgen clkgen 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})
* the P1E latch of the clock generator holds its state while CLK is high, so it is started set
.ic v(xdut.xclockgen.p1eraw)={vdd} v(xdut.xclockgen.p1eheld)=0
rclk clkgen clk 50

* DEVICE
xdut vin vrefp vrefn vcm ibias clk speed therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 dclk vdd vss caurex

.tran 10p {tstop}

.control
save v(vdd) v(vcm) v(xdut.p1eh) v(xdut.p1eb) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5)
+ v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12)
+ v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
run

* ERROR AT THE SAMPLING EDGE
* A tap at rest is its level at t = 0, from the deck's own operating point, where the ladder
* carries its DC current alone. The clamps open as p1eh falls after P1EB rises, and their release
* moves VCM and every tap within the edge, so each tap is read 0.3 ns before P1EB rises through
* VDD/2, ahead of that edge at every corner.
* The reference is sampled where p1eh falls through VDD, which leaves the NMOS clamps about their
* threshold at VCM. Each tap's level there is printed as edge_error_mv, and its error against VCM
* there as tapK_against_vcm_mv. VCM still moves within that edge, so the reading bounds what Cs
* stores rather than giving it (design notes, memory term).
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]
let error_mv = 0
let edge_error_mv = 0
let worst_tap = 0
let tap1_mv = 0
let tap8_mv = 0
let tap15_mv = 0
let vcm_error_mv = 0
let against_vcm = vector(16) * 0

* last four of the seven P1E falls
foreach edge 4 5 6 7
  let lead_time = -1
  meas tran lead_time when v(xdut.p1eb)=$&half rise=$edge
  let edge_time = -1
  meas tran edge_time when v(xdut.p1eh)=$&supply fall=1 td=$&lead_time
  if edge_time <= lead_time | lead_time <= 0.3e-9 | edge_time - lead_time > 1e-9
    echo "kickback: no p1eh fall $edge with its P1EB rise"
    quit 1
  end
  let sample_time = lead_time - 0.3e-9
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let rest = v(xdut.tap$k)[0]
    let level = -1
    meas tran level find v(xdut.tap$k) at=$&sample_time
    let edge_level = -1
    meas tran edge_level find v(xdut.tap$k) at=$&edge_time
    let edge_vcm = -1
    meas tran edge_vcm find v(vcm) at=$&edge_time
    if level < 0 | edge_level < 0 | edge_vcm < 0
      echo "kickback: tap $k not read at P1E fall $edge"
      quit 1
    end
    let error = abs(level - rest) * 1000
    let edge_error = abs(edge_level - rest) * 1000
    let stored_error = abs((edge_level - edge_vcm) - (rest - v(vcm)[0])) * 1000
    if stored_error > against_vcm[$k]
      let against_vcm[$k] = stored_error
    end
    if stored_error > vcm_error_mv
      let vcm_error_mv = stored_error
    end
    if edge_error > edge_error_mv
      let edge_error_mv = edge_error
    end
    if error > error_mv
      let error_mv = error
      let worst_tap = $k
    end
    if $k = 1 & error > tap1_mv
      let tap1_mv = error
    end
    if $k = 8 & error > tap8_mv
      let tap8_mv = error
    end
    if $k = 15 & error > tap15_mv
      let tap15_mv = error
    end
  end
end

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let shown = against_vcm[$k]
  echo "tap{$k}_against_vcm_mv = $&shown"
end
echo "vcm_error_mv = $&vcm_error_mv"
echo "tap1_mv = $&tap1_mv"
echo "tap8_mv = $&tap8_mv"
echo "tap15_mv = $&tap15_mv"
echo "worst_tap = $&worst_tap"
echo "edge_error_mv = $&edge_error_mv"
echo "error_mv = $&error_mv"
.endc
.end

Caurex slice nodes at the end of autozero after a sample at a rail, against a steady input
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

* INPUT
* vrail holds VIN at a rail through the second rising CLK edge and lets go at the falling edge after it
.param railvolts=0.85
vvin vinlevel 0 {0.35+tapindex*0.03125}
vrail vinsource vinlevel pwl(0 0 1n 0)

.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
.option rshunt=1e9 noopiter noinit

.csparam tstop={2.5*period+1n}
.csparam clockperiod={period}
.csparam idealtap={0.35+tapindex*0.03125}
.csparam rail={railvolts}

.control
save v(vdd) v(p1e) v(p1eb) v(p1eh) v(strobe) v(clk) v(p1b) v(p2b) v(p1s) v(xslice.xsampler.bottom) v(xslice.xsampler.bottomdummy) v(vcm) v(tap) v(xslice.inp) v(xslice.inm) v(xslice.outp) v(xslice.outn)
+ v(xslice.latp) v(xslice.latn)

* STEADY, THEN AFTER THE RAIL
let run = 0
while run lt 2
  let step = 0
  if run eq 1
    let step = rail - idealtap
  end
  let tdelay = 2 * clockperiod
  let tend = tdelay + 50e-12
  alter @vrail[pwl] = [ 0 $&step $&tdelay $&step $&tend 0 ]
  tran 5p $&tstop 0 100p
  let half = v(vdd)[0] / 2
  let tp1e = -1
  meas tran tp1e when v(p1e)=$&half fall=2 > /dev/null
  let tstrobe = -1
  meas tran tstrobe when v(strobe)=$&half rise=3 > /dev/null
  if tp1e le 0 or tstrobe le 0
    echo "memwave: a clock edge is missing"
    quit 1
  end
  let ind = v(xslice.inp) - v(xslice.inm)
  let inc = v(xslice.inp) - v(vcm)
  let outd = v(xslice.outp) - v(xslice.outn)
  let latd = v(xslice.latp) - v(xslice.latn)
  let tenth = v(vdd)[0] / 10
  let tpre = -1
  meas tran tpre when v(p1eb)=$&tenth rise=2 > /dev/null
  meas tran in_diff find ind at=$&tpre > /dev/null
  meas tran lat_pre find latd at=$&tpre > /dev/null
  meas tran vcm_edge find v(vcm) at=$&tp1e > /dev/null
  let f = lat_pre * 1e3
  let g = (vcm_edge - 0.7) * 1e3
  meas tran in_vcm find inc at=$&tpre > /dev/null
  meas tran out_diff find outd at=$&tpre > /dev/null
  meas tran lat_strobe find latd at=$&tstrobe > /dev/null
  meas tran in_strobe find ind at=$&tstrobe > /dev/null
  let a = in_diff * 1e3
  let b = in_vcm * 1e3
  let c = out_diff * 1e3
  let d = lat_strobe * 1e3
  let e = in_strobe * 1e3
  let tapnow = v(tap)[0]
  echo "tap_volts = $&tapnow"
  echo "run $&run in_diff_mv $&a in_vcm_mv $&b out_diff_mv $&c lat_strobe_mv $&d in_strobe_mv $&e lat_pre_mv $&f vcm_edge_mv $&g"
  if run eq 0
    wrdata memsteady.txt v(p1eh) v(xslice.inp) v(xslice.inm) v(vcm) v(xslice.outp) v(xslice.outn) v(xslice.latp) v(xslice.latn) v(tap) v(p1eb) v(p1b)
  else
    wrdata memrail.txt v(p1eh) v(xslice.inp) v(xslice.inm) v(vcm) v(xslice.outp) v(xslice.outn) v(xslice.latp) v(xslice.latn)
    wrdata memclock.txt v(clk) v(strobe) v(p1e) v(p1eb) v(p1b) v(p2b) v(p1s) v(xslice.xsampler.bottom) v(xslice.xsampler.bottomdummy)
  end
  let run = run + 1
end
.endc
.end

Caurex slice waveform about its tap, for the gain, settling and injection terms of the error budget
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

vvin vinsource 0 {0.35+tapindex*0.03125}

.ic v(xslice.inp)=0.7 v(xslice.inm)=0.7 v(xslice.latp)=0.7 v(xslice.latn)=0.7
.option rshunt=1e9 noopiter noinit

.csparam tstop={3.6*period}
.csparam idealtap={0.35+tapindex*0.03125}

.control
save v(vdd) v(clk) v(strobe) v(p2b) v(p1e) v(p1s) v(therm)
+ v(xslice.inp) v(xslice.inm) v(xslice.outp) v(xslice.outn) v(xslice.latp) v(xslice.latn)
+ v(vin) v(tap) v(vcm) v(xslice.xsampler.bottom) v(xslice.xsampler.bottomdummy) v(p2h) v(xslice.xsampler.tapgate) v(xvinboot.top) v(xvinboot.bot) v(xslice.xsampler.xboot.top) v(xslice.xsampler.xboot.bot)
+ v(p1b) v(p1eh) v(p1ebd) v(p1sb) v(strobeb) v(xslice.xlatch.dip) v(xslice.xlatch.din) v(xslice.decidep) v(xslice.decidem) v(xslice.xlatch.tail1) v(xslice.xlatch.tail2) v(xslice.done) v(xslice.xsr.qbar) v(xslice.xsr.qint) v(xslice.xsr.n1) v(xslice.xsr.n2) v(xslice.xsampler.xboot.phi) v(xslice.xsampler.xboot.phibd) v(xslice.xsampler.xboot.topgate) v(xslice.xsampler.xboot.kick) v(xslice.xsampler.xboot.mid) v(xslice.xsampler.xboot.low) v(xslice.xlatch.donemida) v(xslice.xlatch.donemidb) v(xslice.xsr.qbuf) v(xslice.xpreamp.tail) v(xslice.xpreamp.midp) v(xslice.xpreamp.midm)

* THREE RUNS
* VIN 1 mV above the tap, 1 mV below, and on it; each is read at the third strobe
let run = 0
while run lt 3
  let vin = idealtap
  if run eq 0
    let vin = idealtap + 1e-3
  end
  if run eq 1
    let vin = idealtap - 1e-3
  end
  alter vvin dc = $&vin
  tran 5p $&tstop 0 100p
  let tend = time[length(time) - 1]
  if tend lt 0.999 * tstop
    echo "slicewave: transient stopped at $&tend s"
    quit 1
  end
  let half = v(vdd)[0] / 2
  let latdiff = v(xslice.latp) - v(xslice.latn)
  let tstrobe = -1
  meas tran tstrobe when v(strobe)=$&half rise=3 > /dev/null
  let tp2 = -1
  meas tran tp2 when v(p2b)=$&half fall=2 > /dev/null
  let tp1erise = -1
  meas tran tp1erise when v(p1e)=$&half rise=2 > /dev/null
  let tp1efall = -1
  meas tran tp1efall when v(p1e)=$&half fall=2 > /dev/null
  let tp1srise = -1
  meas tran tp1srise when v(p1s)=$&half rise=2 > /dev/null
  let tp1sfall = -1
  meas tran tp1sfall when v(p1s)=$&half fall=2 > /dev/null
  if tstrobe le 0 or tp2 le 0 or tp1efall le tp1erise or tp1sfall le tp1srise
    echo "slicewave: a clock phase is missing"
    quit 1
  end
  let tlate = tstrobe - 0.5n
  let latlate = -1
  let latnow = -1
  meas tran latlate find latdiff at=$&tlate > /dev/null
  meas tran latnow find latdiff at=$&tstrobe > /dev/null
  let latcm = (v(xslice.latp) + v(xslice.latn)) / 2 - v(vcm)
  let cmnow = -1
  meas tran cmnow find latcm at=$&tstrobe > /dev/null
  if cmnow eq -1
    echo "slicewave: latch common mode not read"
    quit 1
  end
  if run eq 0
    let window = (tstrobe - tp2) * 1e9
    let p1ewidth = (tp1efall - tp1erise) * 1e9
    let p1swidth = (tp1sfall - tp1srise) * 1e9
    let settle = (latnow - latlate) * 1e3
    echo "p2_before_strobe_ns = $&window"
    echo "p1e_ns = $&p1ewidth"
    echo "p1s_ns = $&p1swidth"
    echo "settle_mv = $&settle"
    let cmmv = cmnow * 1e3
    echo "lat_cm_mv = $&cmmv"
    wrdata slicewave.txt v(clk) v(strobe) v(p2b) v(p1e) v(p1s) v(therm) v(xslice.inp) v(xslice.inm) v(xslice.outp) v(xslice.outn) v(xslice.latp) v(xslice.latn)
    wrdata slicenodes.txt v(vin) v(tap) v(vcm) v(xslice.xsampler.bottom) v(xslice.xsampler.bottomdummy) v(p2h) v(xslice.xsampler.tapgate) v(xvinboot.top) v(xvinboot.bot) v(xslice.xsampler.xboot.top) v(xslice.xsampler.xboot.bot)
    wrdata slicelatch_above.txt v(p1b) v(p1eh) v(p1ebd) v(p1sb) v(strobeb) v(xslice.xlatch.dip) v(xslice.xlatch.din) v(xslice.decidep) v(xslice.decidem) v(xslice.xlatch.tail1) v(xslice.xlatch.tail2) v(xslice.done) v(xslice.xsr.qbar) v(xslice.xsr.qint) v(xslice.xsr.n1) v(xslice.xsr.n2) v(xslice.xsampler.xboot.phi) v(xslice.xsampler.xboot.phibd) v(xslice.xsampler.xboot.topgate) v(xslice.xsampler.xboot.kick) v(xslice.inp) v(xslice.inm) v(xslice.outp) v(xslice.outn) v(xslice.latp) v(xslice.latn) v(xslice.xsampler.xboot.mid) v(xslice.xsampler.xboot.low) v(xslice.xlatch.donemida) v(xslice.xlatch.donemidb) v(xslice.xsr.qbuf) v(xslice.xpreamp.tail) v(xslice.xpreamp.midp) v(xslice.xpreamp.midm)
  end
  if run eq 1
    wrdata slicelatch_below.txt v(p1b) v(p1eh) v(p1ebd) v(p1sb) v(strobeb) v(xslice.xlatch.dip) v(xslice.xlatch.din) v(xslice.decidep) v(xslice.decidem) v(xslice.xlatch.tail1) v(xslice.xlatch.tail2) v(xslice.done) v(xslice.xsr.qbar) v(xslice.xsr.qint) v(xslice.xsr.n1) v(xslice.xsr.n2) v(xslice.xsampler.xboot.phi) v(xslice.xsampler.xboot.phibd) v(xslice.xsampler.xboot.topgate) v(xslice.xsampler.xboot.kick) v(xslice.inp) v(xslice.inm) v(xslice.outp) v(xslice.outn) v(xslice.latp) v(xslice.latn) v(xslice.xsampler.xboot.mid) v(xslice.xsampler.xboot.low) v(xslice.xlatch.donemida) v(xslice.xlatch.donemidb) v(xslice.xsr.qbuf) v(xslice.xpreamp.tail) v(xslice.xpreamp.midp) v(xslice.xpreamp.midm)
  end
  let run = run + 1
end

* GAIN AND OFFSET AT THE LATCH INPUT
* the runs are plots tran1 to tran3, in the order above
let gain = (tran1.latnow - tran2.latnow) / 2e-3
let attap = tran3.latnow * 1e3
echo "gain = $&gain"
echo "lat_tap_mv = $&attap"
.endc
.end

Caurex slice nodes at the end of autozero after a sample at a rail, against a steady input
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/slice_fixture.inc

* INPUT
* VIN sits on the ideal tap; in the second run vrail holds it at railvolts through the second rising
* CLK edge and lets go at the falling edge after it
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
save v(vdd) v(p1eb) v(p1eh) v(p1b) v(p2b) v(p1s) v(strobe) v(vcm) v(tap)
+ v(xslice.inp) v(xslice.inm) v(xslice.outp) v(xslice.outn) v(xslice.latp) v(xslice.latn)

* STEADY, THEN AFTER THE RAIL
* Each run prints the preamp input, preamp output and latch input differences as the clamps start
* to open (p1eb at a tenth of VDD, second autozero) and at the third strobe, and VCM where p1eh
* falls through VDD. The waves of both runs go to memsteady.txt and memrail.txt.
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

  let supply = v(vdd)[0]
  let half = supply / 2
  let tenth = supply / 10
  let trelease = -1
  meas tran trelease when v(p1eb)=$&tenth rise=2 > /dev/null
  let tedge = -1
  meas tran tedge when v(p1eh)=$&supply fall=1 td=$&trelease > /dev/null
  let tstrobe = -1
  meas tran tstrobe when v(strobe)=$&half rise=3 > /dev/null
  if trelease le 0 or tedge le trelease or tstrobe le tedge
    echo "memwave: a clock edge is missing in run $&run"
    quit 1
  end

  let inputs = v(xslice.inp) - v(xslice.inm)
  let outputs = v(xslice.outp) - v(xslice.outn)
  let latch = v(xslice.latp) - v(xslice.latn)
  let input_release = -1e3
  let output_release = -1e3
  let latch_release = -1e3
  let latch_strobe = -1e3
  let vcm_edge = -1e3
  meas tran input_release find inputs at=$&trelease > /dev/null
  meas tran output_release find outputs at=$&trelease > /dev/null
  meas tran latch_release find latch at=$&trelease > /dev/null
  meas tran latch_strobe find latch at=$&tstrobe > /dev/null
  meas tran vcm_edge find v(vcm) at=$&tedge > /dev/null
  if input_release le -1e3 or output_release le -1e3 or latch_release le -1e3 or latch_strobe le -1e3 or vcm_edge le -1e3
    echo "memwave: a node was not read in run $&run"
    quit 1
  end

  let input_mv = input_release * 1e3
  let output_mv = output_release * 1e3
  let latch_mv = latch_release * 1e3
  let strobe_mv = latch_strobe * 1e3
  let vcm_mv = (vcm_edge - 0.7) * 1e3
  echo "run $&run input_release_mv $&input_mv output_release_mv $&output_mv latch_release_mv $&latch_mv latch_strobe_mv $&strobe_mv vcm_edge_mv $&vcm_mv"
  if run eq 0
    wrdata memsteady.txt v(p1eh) v(xslice.inp) v(xslice.inm) v(vcm) v(xslice.outp) v(xslice.outn) v(xslice.latp) v(xslice.latn) v(tap) v(p1eb) v(p1b) v(p2b) v(p1s) v(strobe)
  else
    wrdata memrail.txt v(p1eh) v(xslice.inp) v(xslice.inm) v(vcm) v(xslice.outp) v(xslice.outn) v(xslice.latp) v(xslice.latn) v(tap) v(p1eb) v(p1b) v(p2b) v(p1s) v(strobe)
  end
  destroy all
  let run = run + 1
end
.endc
.end

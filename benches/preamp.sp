Caurex preamplifier gain with its coupling capacitors and latch input as load
.include $ROOT/ip/bias.sp
.include $ROOT/ip/preamp.sp
.include $ROOT/ip/coupling.sp
.include $ROOT/ip/latch.sp

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias 10u
vspeed speed 0 {speed*vdd}

* INPUTS
* both inputs sit at VCM through its 20 ohm source, and the ac signal is split between them
vcmsrc cmsrc 0 0.70
rcm cmsrc vcm 20
vinp inp vcm dc 0 ac 0.5
vinm inm vcm dc 0 ac 0.5 180

* DEVICE
xbias ibias speed nbiasfast pbias pbiasfast speedb vdd vss bias
xpreamp inp inm outp outn ibias nbiasfast pbias pbiasfast speedb vdd vss preamp

* amplifying phase first, with P1S and P1E off and the latch side of Cc floating
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
xcoupling outp outn latp latn vss vdd p1e p1eb vcm vdd vss coupling

* 1 Gohm holds the floating latch inputs at the VCM that P1E left on them, which the
* operating point can't find through leakage alone (its corner is 3 kHz, far below the band)
rholdp latp vcm 1g
rholdn latn vcm 1g

* latch in reset with its strobe low, as it is while the preamp amplifies
xlatch latp latn decidep decidem done vss vdd vdd vss latch

.control
op
let outcm = (v(outp) + v(outn)) / 2
let drop = v(vdd) - outcm
let vsupply = v(vdd)
set supply = $&vsupply
echo "output_cm_v = $&outcm"
echo "load_drop_v = $&drop"

* AMPLIFYING PHASE
ac dec 40 1k 10g
let gdiff = mag(v(outp) - v(outn)) / mag(v(inp) - v(inm))
let gain_low = gdiff[0]
let corner_gain = gain_low / sqrt(2)
let ratio = mag(v(latp) - v(latn)) / mag(v(outp) - v(outn))

* a failed measure keeps its old value, so each one starts from a mark it can't return
let bandwidth_hz = -1
meas ac bandwidth_hz when gdiff=corner_gain fall=1
let coupling_ratio = -1
meas ac coupling_ratio find ratio at=10meg

if gain_low > 0
  echo "gain = $&gain_low"
else
  echo "preamp: no low-frequency gain"
  quit 1
end
* A preamp without gain has no -3 dB point. Its gain is still printed and judged, so the run goes on.
if bandwidth_hz > 0
  let bw = bandwidth_hz / 1e6
  let tau = 1e9 / (2 * pi * bandwidth_hz)
  echo "bandwidth_mhz = $&bw"
  echo "tau_ns = $&tau"
else
  echo "preamp: no -3 dB point below 10 GHz, so no bandwidth or tau"
end
if coupling_ratio <= 0
  echo "preamp: no coupling ratio"
  quit 1
end

* AUTOZERO PHASE
* P1E clamps the latch side to VCM, so the preamp drives all of Cc
alter vp1e dc = $supply
alter vp1eb dc = 0
ac dec 40 1k 10g
let gdiff = mag(v(outp) - v(outn)) / mag(v(inp) - v(inm))
let corner_gain = gdiff[0] / sqrt(2)
let autozero_bandwidth_hz = -1
meas ac autozero_bandwidth_hz when gdiff=corner_gain fall=1
if autozero_bandwidth_hz > 0
  let tau = 1e9 / (2 * pi * autozero_bandwidth_hz)
  echo "autozero_tau_ns = $&tau"
else
  echo "preamp: no autozero -3 dB point below 10 GHz, so no autozero tau"
end
.endc
.end

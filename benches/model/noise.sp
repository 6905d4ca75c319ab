* PREAMPLIFIER NOISE
* The command bench puts the title, the corner header and the cell netlists ahead of these lines.
* The preamp amplifies with its real load, as in the preamp bench: Cc to the floating latch inputs
* and the latch in reset.

vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias 10u
vspeed speed 0 {speed*vdd}
vcmsrc cmsrc 0 0.70
rcm cmsrc vcm 20
vinp inp vcm dc 0 ac 1
vinm inm vcm dc 0

xbias ibias speed nbiasfast pbias pbiasfast speedb vdd vss bias
xpreamp inp inm outp outn ibias nbiasfast pbias pbiasfast speedb vdd vss preamp
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
xcoupling outp outn latp latn vss vdd p1e p1eb vcm vdd vss coupling
rholdp latp vcm 1g
rholdn latn vcm 1g
xlatch latp latn decidep decidem done vss vdd vdd vss latch

.control
op
ac dec 20 1k 10g
let gain = mag(v(outp) - v(outn))
let lowgain = gain[0]
if lowgain le 1
  echo "noise: preamp gain $&lowgain"
  quit 1
end
echo "noise_gain $&lowgain"

* output noise over the whole band, referred to the input by the low-frequency gain, since the
* band above the preamp's pole adds output noise that the input-referred density would overstate
noise v(outp, outn) vinp dec 20 1k 10g
setplot noise2
let total = onoise_total
echo "noise_output_v $&total"
.endc
.end

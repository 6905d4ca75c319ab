* LADDER OPERATING POINT
* The command bench puts the title, the corner header and the cell netlists ahead of these lines.
* The references drive the ladder ends through their 20 ohm sources, as in the macro. Each node is
* printed as its distance from the ideal tap, since echo keeps six digits.

vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp refp 0 0.85
rrefp refp vrefp 20
vrefn refn 0 0.35
rrefn refn vrefn 20
vcmsrc cmsrc 0 0.70
rcm cmsrc vcm 20
* the fast string is switched in at SPEED = 1, so the taps are those of the run's own speed
vspeed speed 0 {speed*vdd}
vspeedb speedb 0 {vdd-speed*vdd}
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm speed speedb vdd vss ladder

.control
op
let k = 1
while k le 15
  let shift = v(tap$&k) - 0.35 - k * 0.03125
  echo "tap $&k $&shift"
  let k = k + 1
end
let shift = v(vrefn) - 0.35
echo "tap 0 $&shift"
let shift = v(vrefp) - 0.85
echo "tap 16 $&shift"
.endc
.end

Caurex sampling switch on-resistance over the input range, clocked bootstrap
.include $ROOT/ip/bootstrap.sp
.include $ROOT/ip/clampboost.sp

* CLOCK
* low is the switch phase and high recharges the bootstrap capacitor, at the 160 MS/s half period
vvdd vdd 0 {vdd}
vvss vss 0 0
vphase phasesrc 0 pulse({vdd} 0 3.1n 50p 50p 3.075n 6.25n)
rphase phasesrc phib 50

* SOURCE AND TEST VOLTAGE
* every switch hangs between the swept source and a copy of it 2 mV higher
vsource source 0 dc 0.55
vtestp1 drainp1 source dc 2m
vtestp2 drainp2 source dc 2m
vtestp1e drainp1e source dc 2m
vzerop2 referencep2 source dc 0

* REFERENCE SWITCH (P1)
* sizes and bootstrap as in the sampler, with the bootstrap input on the tap side
xbootp1 phib source gatep1 vdd vss bootstrap cbw=8.2u cbl=8.2u
xmp1n drainp1 gatep1 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1p drainp1 phib source vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT SWITCH (P2)
* the shared input bootstrap drives 15 slice gates and its wire, so 14 more gates load it here,
* and the first of them, held at zero volts, takes the gate's displacement current out of the reading
xbootp2 phib source gatep2 vdd vss bootstrap cbw=24u cbl=24u k=4
xmp2n drainp2 gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2p drainp2 phib source vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload1 referencep2 gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload2 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload3 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload4 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload5 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload6 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload7 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload8 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload9 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload10 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload11 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload12 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload13 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload14 source gatep2 source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwirep2h gatep2 vss 80f

* AUTOZERO CLAMP (P1E)
* the sampler's NMOS clamp on the clamp boost's line, which rests on VCM behind its 20 ohm source;
* the other 88 um of clamp gates on the line are one device, and its reading counts at 0.70 V only
* The boost has its own phase branch, so that it does not load the bootstraps' phase line.
vcmsrc cmsrc 0 0.70
rcm cmsrc vcm 20
rphaseclamp phasesrc phibclamp 50
xclampboost phibclamp vcm p1eh vdd vss clampboost
xmp1en drainp1e p1eh source vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1eload vcm p1eh vcm vss sg13_lv_nmos w=88u l=0.13u ng=44 as=15.3p ad=14.96p ps=104.2u pd=102.0u
cwirep1eh p1eh vss 80f

.control
* the switch current is read at the last point, late in the fourth switch phase, because
* the 600 fF input bootstrap recharges only partly in a half period and needs three cycles to settle
set suffix = mv_ohm
set p1_max = 0
set p1_min = 1e15
set p2_max = 0
set p2_min = 1e15
foreach mv 350 400 450 500 550 600 650 700 750 800 850
  let level = $mv / 1000
  alter vsource dc = $&level
  tran 100p 24.8n
  let last = length(time) - 1
  let current_p1 = -i(vtestp1)[last]
  let current_p2 = i(vzerop2)[last] - i(vtestp2)[last]
  let current_p1e = -i(vtestp1e)[last]
  if current_p1 <= 0 | current_p2 <= 0 | current_p1e <= 0
    echo "switch: no conduction at $mv mV"
    quit 1
  end
  let ron_p1 = 2m / current_p1
  let ron_p2 = 2m / current_p2
  let ron_p1e = 2m / current_p1e
  echo "p1_ron_$mv$suffix = $&ron_p1"
  echo "p2_ron_$mv$suffix = $&ron_p2"
  echo "p1e_ron_$mv$suffix = $&ron_p1e"
  if ron_p1 > $p1_max
    set p1_max = "$&ron_p1"
  end
  if ron_p1 < $p1_min
    set p1_min = "$&ron_p1"
  end
  if ron_p2 > $p2_max
    set p2_max = "$&ron_p2"
  end
  if ron_p2 < $p2_min
    set p2_min = "$&ron_p2"
  end
  if $mv = 550
    set p1_mid = "$&ron_p1"
    set p2_mid = "$&ron_p2"
  end
  if $mv = 700
    set p1e_vcm = "$&ron_p1e"
  end
  destroy all
end

* SUMMARY
* the overall figures take the worse of the two switches
echo "p1_ron_max_ohm = $p1_max"
echo "p1_ron_min_ohm = $p1_min"
echo "p2_ron_max_ohm = $p2_max"
echo "p2_ron_min_ohm = $p2_min"
echo "p1e_ron_0p70_ohm = $p1e_vcm"
let ron_max = $p1_max
let ron_min = $p1_min
let ron_mid = $p1_mid
if $p2_max > ron_max
  let ron_max = $p2_max
end
if $p2_min < ron_min
  let ron_min = $p2_min
end
if $p2_mid > ron_mid
  let ron_mid = $p2_mid
end
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_at_0p55_ohm = $&ron_mid"
.endc
.end

.subckt bootstrap phib in gate vdd vss cbw=8.2u cbl=8.2u k=1
* cb is charged to vdd while phib is high and stacked on IN while it is low,
* so the switch gate sits near in + vdd and the on-resistance hardly moves with the signal
* k widens every device for a cell that drives many gates
xcb top bot cap_cmim w={cbw} l={cbl}

* PHASES
* phi opens the top PMOS while the bottom plate is still held at VSS, phibd then lets the plate go
* and phid lifts it, so the switch gate rises ahead of the plate and the precharge PMOS is off
* before the plate leaves VSS
xmphin phi phib vss vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmphip phi phib vdd vdd sg13_lv_pmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}
xmphibdn phibd phi vss vss sg13_lv_nmos w={k*0.5u} l=0.13u ng=1 as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)}
xmphibdp phibd phi vdd vdd sg13_lv_pmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmphidn phid phibd vss vss sg13_lv_nmos w={k*0.5u} l=0.13u ng=1 as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)}
xmphidp phid phibd vdd vdd sg13_lv_pmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}

* PRECHARGE
* the bulk on the boosted plate keeps both PMOS junctions reverse-biased above vdd
* 2 um so the plate is back at vdd within the off phase at the slow corner
xmcharge top gate vdd top sg13_lv_pmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}
xmbottom bot phibd vss vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}

* KICK
* The floating plate first follows the gate line down, below ground, and the follower only turns on
* once the gate clears VIN by a threshold, which cost 0.5 ns at the slow corner. A plain NMOS lifts
* the plate towards IN at once, and the follower finishes the boost.
xmkick bot phid in vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}

* BOOST
* The top PMOS gate follows the bottom plate while the switch is on, so its oxide carries the
* capacitor's own voltage and no device sees much more than VDD. With its gate on phib it carried
* the whole boosted plate, 1.85 V at 1.32 V with the input at the top rail (design notes). Its drive
* is then the plate voltage alone, so it is three times wider than before.
xmtop gate topgate top top sg13_lv_pmos w={k*6u} l=0.13u ng=2 as={k*2.04p} ad={k*1.14p} ps={k*12u+1.36u} pd={k*6u+0.76u}
xmfollow bot gate in vss sg13_lv_nmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}
xmtopoff topgate phi vdd vdd sg13_lv_pmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmtopon topgate phi bot vss sg13_lv_nmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}
xmtophold topgate gate bot vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}

* RELEASE
* the cascode keeps the pull-down below vdd drain-source while the gate is boosted
xmcascode gate vdd mid vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmoff mid phib vss vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
.ends bootstrap

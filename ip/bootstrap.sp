.subckt bootstrap phib in gate vdd vss cbw=8.2u cbl=8.2u k=1
* cb is charged to vdd while phib is high and stacked on IN while it is low,
* so the switch gate sits near in + vdd and the on-resistance hardly moves with the signal
* k widens every device for a cell that drives many gates
xcb top bot cap_cmim w={cbw} l={cbl}

* PRECHARGE
* the bulk on the boosted plate keeps both PMOS junctions reverse-biased above vdd
* 2 um so the plate is back at vdd within the off phase at the slow corner
xmcharge top gate vdd top sg13_lv_pmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}
xmbottom bot phib vss vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}

* KICK
* The floating plate first follows the gate line down, below ground, and the follower only turns on
* once the gate clears VIN by a threshold, which cost 0.5 ns at the slow corner. A plain NMOS on
* the positive phase lifts the plate towards IN at once, and the follower finishes the boost.
xmphin phi phib vss vss sg13_lv_nmos w={k*0.5u} l=0.13u ng=1 as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)}
xmphip phi phib vdd vdd sg13_lv_pmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmkick bot phi in vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}

* BOOST
xmtop gate phib top top sg13_lv_pmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}
xmfollow bot gate in vss sg13_lv_nmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}

* RELEASE
* the cascode keeps the pull-down below vdd drain-source while the gate is boosted
xmcascode gate vdd mid vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmoff mid phib vss vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
.ends bootstrap

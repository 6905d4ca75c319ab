.subckt bootstrap phib in gate vdd vss cbw=8.2u cbl=8.2u k=1
* cb is charged to vdd while phib is high and stacked on IN while it is low,
* so the switch gate sits near in + vdd and the on-resistance hardly moves with the signal
* k widens every device for a cell that drives many gates
xcb top bot cap_cmim w={cbw} l={cbl}

* PHASES
* phi opens the top PMOS while the bottom plate is still held at VSS, and phibd lets the plate go one
* gate later, so the switch gate starts to rise before the plate leaves VSS
xmphin phi phib vss vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmphip phi phib vdd vdd sg13_lv_pmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}
xmphibdn phibd phi vss vss sg13_lv_nmos w={k*0.5u} l=0.13u ng=1 as={k*0.17p} ad={k*0.17p} ps={2*(k*0.5u+0.34u)} pd={2*(k*0.5u+0.34u)}
xmphibdp phibd phi vdd vdd sg13_lv_pmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}

* PRECHARGE
* the bulk on the boosted plate keeps both PMOS junctions reverse-biased above vdd
* 2 um so the plate is back at vdd within the off phase at the slow corner
xmcharge top gate vdd top sg13_lv_pmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}
xmbottom bot phibd vss vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}

* KICK
* A weak NMOS pair on phi lifts the plate towards IN as soon as phibd lets it go, and the follower
* finishes the boost. Kicked one gate later, on a further phase, the plate of the clamp boost at a
* width factor of 4 followed the charging gate line to -0.35 V at the fast corner, and the top PMOS
* gate with it. A single 0.5 um device in place of the pair missed the 1 mV decision at the slow
* corner (design notes).
xmkick bot phi kick vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmkicklow kick phi in vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}

* BOOST
* The top PMOS gate follows the bottom plate while the switch is on, so its oxide carries the
* capacitor's own voltage and no device sees much more than VDD. With its gate on phib it carried
* the whole boosted plate, 1.85 V at 1.32 V with the input at the top rail (design notes). Its drive
* is then the plate voltage alone, so it is twice as wide as before.
xmtop gate topgate top top sg13_lv_pmos w={k*4u} l=0.13u ng=2 as={k*1.36p} ad={k*0.76p} ps={k*8u+1.36u} pd={k*4u+0.76u}
xmfollow bot gate in vss sg13_lv_nmos w={k*2u} l=0.13u ng=1 as={k*0.68p} ad={k*0.68p} ps={2*(k*2u+0.34u)} pd={2*(k*2u+0.34u)}

* TOP PMOS GATE
* phi drives it between VDD and the bottom plate; the weak hold keeps it on the plate through a long
* P2 at 40 MS/s and gives way to phi when the switch opens
xmtopoff topgate phi vdd vdd sg13_lv_pmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmtopon topgate phi bot vss sg13_lv_nmos w={k*1u} l=0.13u ng=1 as={k*0.34p} ad={k*0.34p} ps={2*(k*1u+0.34u)} pd={2*(k*1u+0.34u)}
xmtophold topgate gate bot vss sg13_lv_nmos w={k*0.3u} l=0.13u ng=1 as={k*0.1p} ad={k*0.1p} ps={2*(k*0.3u+0.34u)} pd={2*(k*0.3u+0.34u)}

* RELEASE
* the cascode keeps the pull-down below vdd drain-source while the gate is boosted
* the gate is pulled down once both phib and phibd are high, one gate after phi has begun to turn the
* top PMOS off, and is let go at once when phib falls
xmcascode gate vdd mid vss sg13_lv_nmos w={k*1.5u} l=0.13u ng=1 as={k*0.51p} ad={k*0.51p} ps={2*(k*1.5u+0.34u)} pd={2*(k*1.5u+0.34u)}
xmoff mid phibd low vss sg13_lv_nmos w={k*1.5u} l=0.13u ng=1 as={k*0.51p} ad={k*0.51p} ps={2*(k*1.5u+0.34u)} pd={2*(k*1.5u+0.34u)}
xmoffnow low phib vss vss sg13_lv_nmos w={k*1.5u} l=0.13u ng=1 as={k*0.51p} ad={k*0.51p} ps={2*(k*1.5u+0.34u)} pd={2*(k*1.5u+0.34u)}
.ends bootstrap

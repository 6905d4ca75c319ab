.subckt bootstrap phib in gate vdd vss cbw=8.2u cbl=8.2u
* cb is charged to vdd while phib is high and stacked on IN while it is low,
* so the switch gate sits near in + vdd and the on-resistance hardly moves with the signal
xcb top bot cap_cmim w={cbw} l={cbl}

* PRECHARGE
* the bulk on the boosted plate keeps both PMOS junctions reverse-biased above vdd
xmcharge top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbottom bot phib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOOST
xmtop gate phib top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfollow bot gate in vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RELEASE
* the cascode keeps the pull-down below vdd drain-source while the gate is boosted
xmcascode gate vdd mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff mid phib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bootstrap

* the instance has one node fewer than the cell has ports
.subckt inner a b c vdd vss
xmn b a c vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends inner
.subckt outer in out vdd vss
xleaf in mid out vdd inner
.ends outer

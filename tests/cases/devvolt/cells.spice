* cells of the two-level netlist
.subckt inner a b c vdd vss
xmn b a c vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp b a
+ vdd vdd sg13_lv_pmos w={2 * 1u} l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends inner

.subckt outer in out vdd vss
xleaf in mid out vdd vss inner
xcap mid vss cap_cmim w=1u l=1u
.ends outer

* a second definition is ignored, as ngspice does
.subckt inner a b c vdd vss
xmn c a b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends inner

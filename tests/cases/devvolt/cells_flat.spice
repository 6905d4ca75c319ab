* a flat cell as extraction writes it, devices directly in the subcircuit
.subckt outer in out vdd vss
X0 a_n12_34# in out vss sg13_lv_nmos w=1u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u
X1 a_n12_34# in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u
X2 a_n12_34# vss cap_cmim w=1u l=1u
C0 a_n12_34# vss 1.5f
C1 in a_n12_34# 0.2f
.ends

.subckt coupling outp outn latp latn p1s p1sb p1e p1eb vcm vdd vss
* OFFSET STORAGE
* 50 fF keeps tau_AZ = RL x (Cc + parasitics) near 0.8 ns at full speed
xccp latp outp cap_cmim w=5.8u l=5.8u
xccn latn outn cap_cmim w=5.8u l=5.8u

* OUTPUT EQUALIZER (P1S)
* erases the previous decision's swing before the offset is stored
xmeqn outp p1s outn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmeqp outp p1sb outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH INPUT CLAMPS (P1E)
xmclamppn latp p1e vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmclamppp latp p1eb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmclampnn latn p1e vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmclampnp latn p1eb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends coupling

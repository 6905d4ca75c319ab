.subckt coupling outp outn latp latn p1s p1sb p1eh p1ebd vcm vdd vss
* OFFSET STORAGE
* 50 fF keeps tau_AZ = RL x (Cc + parasitics) near 0.8 ns at full speed
xccp latp outp cap_cmim w=5.8u l=5.8u
xccn latn outn cap_cmim w=5.8u l=5.8u

* OUTPUT EQUALIZER (P1S)
* erases the previous decision's swing before the offset is stored
* the outputs sit near 0.77 V at the slow corner, where the PMOS carries most of the short; at 3 um it
* left 7 mV of a decision's swing on the outputs after P1S there, so it is 8 um
xmeqn outp p1s outn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmeqp outp p1sb outn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=9.36u pd=17.36u

* LATCH INPUT CLAMPS (P1E)
* the NMOS gates sit on the boosted line and the PMOS on p1ebd; the boosted NMOS conducts at VCM at
* the slow corner, where the plain one was off, so the pair adds little to RL x Cc during autozero
* p1ebd rises two gates after the sampler clamps open. The injection of the input clamps is then
* stored on Cc with the offset, and the PMOS kick onto VCM comes when no top plate samples it.
xmclamppn latp p1eh vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmclamppp latp p1ebd vcm vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmclampnn latn p1eh vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmclampnp latn p1ebd vcm vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends coupling

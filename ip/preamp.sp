.subckt preamp inp inm outp outn nbias nbiasfast pbias pbiasfast speedb vdd vss
* INPUT PAIR
* small enough that Cs keeps about two thirds of VIN at the gates, Miller included
* L = 0.45 um because the pair's own gds at 0.35 um held the gain under 6 at ff 85 C
xmp outn inp tail vss sg13_lv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmm outp inm tail vss sg13_lv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* TAIL
* 24 uA always and 78 uA more at SPEED = 1, from 2.43 and 7.77 times the bias diode's 10 uA
xmtailslow tail nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmtailfast tail nbiasfast vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.48p ad=6.08p ps=49.44u pd=35.04u

* BLEED
* 7.8 and 24 uA of each side come from PMOS sources, so RL can be 20 kohm for a drop near 0.31 V
* L = 1.5 um keeps them saturated with 0.3 V across, where L = 1 um halved the gain at ff, and
* longer ones slowed the output with their drain and overlap capacitance
xmbleedpslow outp pbias vdd vdd sg13_lv_pmos w=4.8u l=1.5u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u
xmbleedpfast outp pbiasfast vdd vdd sg13_lv_pmos w=15u l=1.5u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
xmbleedmslow outn pbias vdd vdd sg13_lv_pmos w=4.8u l=1.5u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u
xmbleedmfast outn pbiasfast vdd vdd sg13_lv_pmos w=15u l=1.5u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u

* LOADS
* RL = 20 kohm near the outputs and 3 RL above it, shorted at SPEED = 1, so the drop and gain hold at a quarter of the current
xrloadp outp midp vss rppd w=0.5u l=38u b=0
xrloadm outn midm vss rppd w=0.5u l=38u b=0
xrslowp midp vdd vss rppd w=0.5u l=114u b=0
xrslowm midm vdd vss rppd w=0.5u l=114u b=0
xmbypassp midp speedb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbypassm midm speedb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends preamp

.subckt preamp inp inm outp outn nbias nbiasfast pbias pbiasfast speedb vdd vss
* INPUT PAIR
* small enough that Cs keeps about two thirds of VIN at the gates, Miller included
* L = 0.45 um because the pair's own gds at 0.35 um held the gain under 6 at ff 85 C
xmp outn inp tail vss sg13_lv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmm outp inm tail vss sg13_lv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* TAIL
* 30 uA always and 80 uA more at SPEED = 1, three and eight times the bias diode
xmtailslow tail nbias vss vss sg13_lv_nmos w=12u l=1u ng=3 as=2.72p ad=2.04p ps=19.08u pd=13.36u
xmtailfast tail nbiasfast vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.48p ad=6.08p ps=49.44u pd=35.04u

* BLEED
* two thirds of each side come from PMOS sources, so RL can be 20 kohm for a 0.35 V drop
* L = 2 um and wide fingers keep them saturated with 0.3 V across, where L = 1 um halved the gain at ff
xmbleedpslow outp pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmbleedpfast outp pbiasfast vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmbleedmslow outn pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmbleedmfast outn pbiasfast vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* LOADS
* RL = 20 kohm near the outputs and 3 RL above it, shorted at SPEED = 1, so the drop and gain hold at a quarter of the current
xrloadp outp midp vss rppd w=0.5u l=38u b=0
xrloadm outn midm vss rppd w=0.5u l=38u b=0
xrslowp midp vdd vss rppd w=0.5u l=114u b=0
xrslowm midm vdd vss rppd w=0.5u l=114u b=0
xmbypassp midp speedb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbypassm midm speedb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends preamp

.subckt preamp inp inm outp outn nbias nbiasfast pbias pbiasfast speedb vdd vss
* INPUT PAIR
* gm/ID near 19 at ff 85 C with 40 uA a side, so the gain holds 6 where gm and RL are lowest
xmp outn inp tail vss sg13_lv_nmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
xmm outp inm tail vss sg13_lv_nmos w=40u l=0.35u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u

* TAIL
* 20 uA always and 60 uA more at SPEED = 1, both twice and six times the bias diode
xmtailslow tail nbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmtailfast tail nbiasfast vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u

* BLEED
* half of each side is fed from PMOS sources, so RL can double for the same 0.4 V drop
xmbleedpslow outp pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbleedpfast outp pbiasfast vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xmbleedmslow outn pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbleedmfast outn pbiasfast vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* LOADS
* RL = 20 kohm near the outputs and 3 RL above it, shorted at SPEED = 1, so the drop and gain hold at a quarter of the current
xrloadp outp midp vss rppd w=0.5u l=38.4u b=0
xrloadm outn midm vss rppd w=0.5u l=38.4u b=0
xrslowp midp vdd vss rppd w=0.5u l=115u b=0
xrslowm midm vdd vss rppd w=0.5u l=115u b=0
xmbypassp midp speedb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbypassm midm speedb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends preamp

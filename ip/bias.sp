.subckt bias ibias speed nbiasfast pbias pbiasfast speedb vdd vss
* REFERENCE DIODES
* 10 uA from the IBIAS pin, L = 1 um so the tail legs mirror it with little VDS error at 0.2 V
* the pin itself is the NMOS gate line that the slices take as nbias
* The diode is 4.12 um against the fast tail's 4 um fingers, so the tails and bleeds carry 97 % of
* their width ratios. That pays for the encoder's inputs on THERM and DCLK at 160 MS/s (design notes).
xmndiode ibias ibias vss vss sg13_lv_nmos w=4.12u l=1u ng=1 as=1.40p ad=1.40p ps=8.92u pd=8.92u
xmnref pbias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the PMOS diode matches the bleed fingers of the preamp at L = 1.5 um
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* SPEED SELECT
xmspeedn speedb speed vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspeedp speedb speed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FAST LEGS
* the fast tail and bleed legs are gate-switched, which keeps every leg's drain path free of switches
xmnpassn nbiasfast speed ibias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnpassp nbiasfast speedb ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnoff nbiasfast speedb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmppassn pbiasfast speed pbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmppassp pbiasfast speedb pbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpoff pbiasfast speed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DECOUPLING
* clock edges couple into the 15 tails through their drains, so every bias line is held by about 0.6 pF
xcnbias ibias vss cap_cmim w=20u l=20u
xcnbiasfast nbiasfast vss cap_cmim w=20u l=20u
xcpbias vdd pbias cap_cmim w=20u l=20u
xcpbiasfast vdd pbiasfast cap_cmim w=20u l=20u
.ends bias

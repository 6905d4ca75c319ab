.subckt sampler vin tap p1b p2h p2b p1eh vcm inp inm vdd vss
* CAPACITORS
* 150 fF keeps kT/C near 0.17 mV, and the dummy on inm matches the load and the injection
xcs inp bottom cap_cmim w=10u l=10u
xcsdummy inm bottomdummy cap_cmim w=10u l=10u

* REFERENCE SWITCH (P1)
* own bootstrap, because every tap sits at its own level
xboot p1b tap tapgate vdd vss bootstrap cbw=8.2u cbl=8.2u
xmp1n bottom tapgate tap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1p bottom p1b tap vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT SWITCH (P2)
* p2h is the shared boosted gate from the input bootstrap at the top level
xmp2n bottom p2h vin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2p bottom p2b vin vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DUMMY SWITCHES
* the kick of P1 and P2 reaches both preamp inputs alike, so it stays common mode
xmp1nd bottomdummy tapgate vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1pd bottomdummy p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2nd bottomdummy p2h vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2pd bottomdummy p2b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* AUTOZERO CLAMPS (P1E)
* After a sample at VREFP, P1 drops slice 1's top plate about 0.3 V below VCM. With its gate at VDD the
* NMOS is off near VCM at the slow corner, so the gates sit on p1eh, which the clamp boost lifts to about
* 1.5 V there. NMOS alone: a PMOS beside it lifted VCM at the release while the NMOS still held the
* plates, which moved the end taps' thresholds by up to 10 mV (design notes, memory term).
xmclamppn inp p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmclampmn inm p1eh vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sampler

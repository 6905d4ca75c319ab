.subckt sampler vin tap p1b p2h p2b p1e p1eb vcm inp inm vdd vss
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
* PMOS-dominant, since 0.70 V leaves a small NMOS overdrive at the slow corner
* they sit in series with Cs while the tap is sampled, so about 2 kohm at the slow corner is the most they may have
xmclamppn inp p1e vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmclamppp inp p1eb vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=7.14u pd=13.4u
xmclampmn inm p1e vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmclampmp inm p1eb vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=7.14u pd=13.4u
.ends sampler

.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vcm speed speedb vdd vss
* TAP STRING
* 16 segments of about 163 ohm (2.6 kohm), the only current at SPEED = 0 (0.19 mA); 2.56 um long
* rather than 2.33 um (150 ohm) to keep 0.15 mW of the 40 MS/s budget for the drawn slices' wire
* The end devices stay on. They are scaled to the fast string's end switches by the two strings'
* resistances (75 against 163 ohm a segment), so both strings lose the same fraction of the span at
* every corner and meet at the taps without current.
xmhighn hbottom vdd vrefn vss sg13_lv_nmos w=184u l=0.13u ng=20 as=34.41p ad=31.28p ps=209.88u pd=190.8u
xmhighp htop vss vrefp vdd sg13_lv_pmos w=276u l=0.13u ng=30 as=50.05p ad=46.92p ps=305.28u pd=286.2u
xrh16 htop tap15 vss rppd w=4.5u l=2.56u b=0
xrh15 tap15 tap14 vss rppd w=4.5u l=2.56u b=0
xrh14 tap14 tap13 vss rppd w=4.5u l=2.56u b=0
xrh13 tap13 tap12 vss rppd w=4.5u l=2.56u b=0
xrh12 tap12 tap11 vss rppd w=4.5u l=2.56u b=0
xrh11 tap11 tap10 vss rppd w=4.5u l=2.56u b=0
xrh10 tap10 tap9 vss rppd w=4.5u l=2.56u b=0
xrh9 tap9 tap8 vss rppd w=4.5u l=2.56u b=0
xrh8 tap8 tap7 vss rppd w=4.5u l=2.56u b=0
xrh7 tap7 tap6 vss rppd w=4.5u l=2.56u b=0
xrh6 tap6 tap5 vss rppd w=4.5u l=2.56u b=0
xrh5 tap5 tap4 vss rppd w=4.5u l=2.56u b=0
xrh4 tap4 tap3 vss rppd w=4.5u l=2.56u b=0
xrh3 tap3 tap2 vss rppd w=4.5u l=2.56u b=0
xrh2 tap2 tap1 vss rppd w=4.5u l=2.56u b=0
xrh1 tap1 hbottom vss rppd w=4.5u l=2.56u b=0

* FAST STRING
* 16 segments of about 75 ohm, switched in at SPEED = 1 for the kicks at 160 MS/s (0.82 kohm with the
* tap string). Switches sit only at the reference ends and at taps 1 to 3 and 13 to 15: mid-span
* switches are nearly off at the slow corner (over 10 kohm for 10 um at 0.55 V), and half-on they left
* a slow tail on the taps. Tap 8 is tied without a switch, so at SPEED = 0 the string hangs from it
* and carries no current.
xmfastn fbottom speed vrefn vss sg13_lv_nmos w=400u l=0.13u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u
xmfastp ftop speedb vrefp vdd sg13_lv_pmos w=600u l=0.13u ng=60 as=105.4p ad=102p ps=641.1u pd=620.4u
xrf16 ftop fast15 vss rppd w=8.0u l=2.04u b=0
xrf15 fast15 fast14 vss rppd w=8.0u l=2.04u b=0
xrf14 fast14 fast13 vss rppd w=8.0u l=2.04u b=0
xrf13 fast13 fast12 vss rppd w=8.0u l=2.04u b=0
xrf12 fast12 fast11 vss rppd w=8.0u l=2.04u b=0
xrf11 fast11 fast10 vss rppd w=8.0u l=2.04u b=0
xrf10 fast10 fast9 vss rppd w=8.0u l=2.04u b=0
xrf9 fast9 tap8 vss rppd w=8.0u l=2.04u b=0
xrf8 tap8 fast7 vss rppd w=8.0u l=2.04u b=0
xrf7 fast7 fast6 vss rppd w=8.0u l=2.04u b=0
xrf6 fast6 fast5 vss rppd w=8.0u l=2.04u b=0
xrf5 fast5 fast4 vss rppd w=8.0u l=2.04u b=0
xrf4 fast4 fast3 vss rppd w=8.0u l=2.04u b=0
xrf3 fast3 fast2 vss rppd w=8.0u l=2.04u b=0
xrf2 fast2 fast1 vss rppd w=8.0u l=2.04u b=0
xrf1 fast1 fbottom vss rppd w=8.0u l=2.04u b=0
xmtapn1 tap1 speed fast1 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.76p ad=4.08p ps=32.76u pd=28.08u
xmtapn2 tap2 speed fast2 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.76p ad=4.08p ps=32.76u pd=28.08u
xmtapn3 tap3 speed fast3 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.76p ad=4.08p ps=32.76u pd=28.08u
xmtapp13 tap13 speedb fast13 vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=8.84p ad=8.16p ps=60.84u pd=56.16u
xmtapp14 tap14 speedb fast14 vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=8.84p ad=8.16p ps=60.84u pd=56.16u
xmtapp15 tap15 speedb fast15 vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=8.84p ad=8.16p ps=60.84u pd=56.16u

* VCM RESERVE
* the release of the NMOS clamps draws its charge from VCM within 0.1 ns, faster than the pin's
* source can follow, so the macro holds VCM with 20 pF of its own
xcvcm1 vcm vss cap_cmim w=57.7u l=57.7u
xcvcm2 vcm vss cap_cmim w=57.7u l=57.7u
xcvcm3 vcm vss cap_cmim w=57.7u l=57.7u
xcvcm4 vcm vss cap_cmim w=57.7u l=57.7u
.ends ladder

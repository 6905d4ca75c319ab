.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
* 16 equal segments of about 62 ohm, 1.0 kohm in all, 0.5 mA
* the slice loads make the slowest ladder mode about 0.85 ns at 1.6 kohm, and the kicks of P1 and of the
* latch reset must settle within P1E at the slow corner, so the segments are 9.6 um x 2 um (19 um2)
xr16 vrefp tap15 vss rppd w=9.6u l=2u b=0
xr15 tap15 tap14 vss rppd w=9.6u l=2u b=0
xr14 tap14 tap13 vss rppd w=9.6u l=2u b=0
xr13 tap13 tap12 vss rppd w=9.6u l=2u b=0
xr12 tap12 tap11 vss rppd w=9.6u l=2u b=0
xr11 tap11 tap10 vss rppd w=9.6u l=2u b=0
xr10 tap10 tap9 vss rppd w=9.6u l=2u b=0
xr9 tap9 tap8 vss rppd w=9.6u l=2u b=0
xr8 tap8 tap7 vss rppd w=9.6u l=2u b=0
xr7 tap7 tap6 vss rppd w=9.6u l=2u b=0
xr6 tap6 tap5 vss rppd w=9.6u l=2u b=0
xr5 tap5 tap4 vss rppd w=9.6u l=2u b=0
xr4 tap4 tap3 vss rppd w=9.6u l=2u b=0
xr3 tap3 tap2 vss rppd w=9.6u l=2u b=0
xr2 tap2 tap1 vss rppd w=9.6u l=2u b=0
xr1 tap1 vrefn vss rppd w=9.6u l=2u b=0
.ends ladder

* STAND-IN SLICE FOR THE CHARACTERISATION DECK
* A comparator sampled at each strobe, with a threshold of 0.6011 V except from 14 to 16 ns, where it
* is 0.5967 V. The third strobe (15.6 ns) falls in that window and the second (9.4 ns) does not, so a
* search finds 0.5967 V only if it reads the third rising CLK edge's decision.
.param vdd=1.2
.param period=6.25n
.param tapindex=8

vtap tap 0 0.6
rvin vinsource vin 50
vstrobe strobe 0 pulse(0 1.2 {period/2} 10p 10p 200p {period})

.subckt standin vin inp inm latp latn
rinp inp 0 1k
rinm inm 0 1k
rlatp latp 0 1k
rlatn latn 0 1k
.ends standin
xslice vin inp inm latp latn standin

* COMPARATOR, SAMPLE AND HOLD, OUTPUT
bcompare compare 0 v = 1.2 * (time > 14n && time < 16n ? v(vin) > 0.5967 : v(vin) > 0.6011)
shold compare hold strobe 0 strobeswitch
.model strobeswitch sw vt=0.6 ron=1 roff=1e12
chold hold 0 10f
bdrive drive 0 v = v(hold)
rtherm drive therm 1k
ctherm therm 0 100f

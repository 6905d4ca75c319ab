* STAND-IN SLICE FOR THE THRESHOLD DECK
* THERM is VIN against a fixed threshold, which the test writes in place of THRESHOLD
.param vdd=1.2
.param period=6.25n
.param tapindex=8
vvdd vdd 0 {vdd}
vtap tap 0 0.6
rvin vinsource vin 50
btherm therm 0 v = {vdd} * (v(vin) > THRESHOLD)

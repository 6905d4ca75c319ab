Caurex whole converter, 128 coherent conversions of a near-Nyquist sine
.include $ROOT/ip/caurex.sp
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/encoder_cosim.inc

* CLOCK AND INPUT
* 61 cycles of the sine in 128 conversions, 0.5 dB below full scale around 0.6 V
.param period = {1u/fclk_mhz}
.param fin = {61/128*fclk_mhz*1e6}
.param amplitude = {0.25 * pow(10, -0.5 / 20)}
.param tstart = {4 * period}
.param tstop = {tstart + 129 * period}

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp refp 0 0.85
rrefp refp vrefp 20
vrefn refn 0 0.35
rrefn refn vrefn 20
vcmsrc cmsrc 0 0.70
rcm cmsrc vcm 20
iibias vdd ibias 10u
vspeed speed 0 {speed * vdd}

* sampled at the rising CLK edge, so the sine is delayed to start clean on the first conversion
vsrc src 0 sin(0.6 {amplitude} {fin} {tstart})
rsrc src vin 50
vclkgen clkgen 0 pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50p} {period})
rclk clkgen clk 50
vrst rst_n 0 pwl(0 0 {tstart - period / 2} 0 {tstart - period / 2 + 50p} {vdd})

* DEVICE
xdut vin vrefp vrefn vcm ibias clk speed therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 dclk vdd vss caurex
xenc therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 dclk rst_n code3 code2 code1 code0 vdd vss encoder_cosim

* the whole macro finds its operating point only with a weak shunt on every node
* KLU stays in this deck, since signoff's options reach every deck and ngspice refuses .noise with KLU
.option rshunt=1e9 reltol=1e-3 klu
.tran 50p {tstop} {tstart} 200p

.control
* the encoder's XSPICE devices would cut trtol to 1 for the whole deck and slow the run fourfold
set xtrtol=7
option numdgt=15
set wr_singlescale
set wr_vecnames
save v(code3) v(code2) v(code1) v(code0) v(vin) v(clk)
run
wrdata converter.dat v(code3) v(code2) v(code1) v(code0) v(vin) v(clk)
.endc
.end

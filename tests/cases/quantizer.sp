Ideal 4-bit quantizer behind a master-slave sample and hold, for the converter post script
.param tclk=6.25n fin={61/128/tclk} amp={0.25*10**(-0.5/20)} tstart=13.5n

* STIMULUS
Vclk clk 0 PULSE(0 1.2 {1n-25p} 50p 50p {tclk/2-50p} {tclk})
Vin vin 0 SIN(0.6 {amp} {fin} {tstart} 0 {0.3*180/3.14159265358979})

* SAMPLE AND HOLD
* The master tracks while CLK is low and holds from its rising edge. The buffer keeps the
* slave capacitor from sharing charge with the master.
Bclkb clkb 0 V = 1.2 - V(clk)
S1 vin m clkb 0 switch
Cm m 0 100f
Bbuffer mb 0 V = V(m)
S2 mb s clk 0 switch
Cs s 0 100f
.model switch sw vt=0.6 vh=0 ron=10 roff=1e12

* QUANTIZER
Bcode c 0 V = max(0, min(15, floor((V(s) - 0.35) / 0.03125)))
Bbit3 code3 0 V = 1.2 * floor(V(c) / 8)
Bbit2 code2 0 V = 1.2 * (floor(V(c) / 4) - 2 * floor(V(c) / 8))
Bbit1 code1 0 V = 1.2 * (floor(V(c) / 2) - 2 * floor(V(c) / 4))
Bbit0 code0 0 V = 1.2 * (V(c) - 2 * floor(V(c) / 2))

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
tran 50p 830n
wrdata converter.dat v(code3) v(code2) v(code1) v(code0) v(vin) v(clk)
.endc
.end

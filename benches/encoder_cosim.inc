* only one d_cosim instance works in a deck, because the library keeps its outputs in static storage
* inputs read 0 below 0.4 V and 1 above 0.7 V, which holds from 1.08 to 1.32 V

.subckt encoder_cosim therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 dclk rst_n
+ code3 code2 code1 code0 vdd vss

* INPUT BRIDGES
ain [%vd(therm15 vss) %vd(therm14 vss) %vd(therm13 vss) %vd(therm12 vss)
+    %vd(therm11 vss) %vd(therm10 vss) %vd(therm9 vss) %vd(therm8 vss)
+    %vd(therm7 vss) %vd(therm6 vss) %vd(therm5 vss) %vd(therm4 vss)
+    %vd(therm3 vss) %vd(therm2 vss) %vd(therm1 vss) %vd(dclk vss) %vd(rst_n vss)]
+   [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3
+    d_t2 d_t1 d_clk d_rstn] enc_adc
.model enc_adc adc_bridge in_low=0.4 in_high=0.7 rise_delay=1p fall_delay=1p

* ENCODER
* the first node of each list is the vector's MSB
acosim [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4
+       d_t3 d_t2 d_t1 d_clk d_rstn] [d_c3 d_c2 d_c1 d_c0] enc_lib
.model enc_lib d_cosim delay=10p simulation="$ROOT/build/rtl/encoder_cosim.so"

* OUTPUT BRIDGES
* 0 to 1 V against ground, then scaled to the supply
aout [d_c3 d_c2 d_c1 d_c0] [u3 u2 u1 u0] enc_dac
.model enc_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
bc3 code3 vss v = v(u3) * v(vdd, vss)
bc2 code2 vss v = v(u2) * v(vdd, vss)
bc1 code1 vss v = v(u1) * v(vdd, vss)
bc0 code0 vss v = v(u0) * v(vdd, vss)

.ends encoder_cosim

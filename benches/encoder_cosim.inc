* encoder_cosim: the thermometer-to-binary encoder (rtl/encoder.sv) run inside
* ngspice through the XSPICE d_cosim model, from the Verilator shared library
* $ROOT/build/rtl/encoder_cosim.so built by `make cosim`.
*
* Instance:
*   Xenc therm1 ... therm15 dclk rst_n code3 code2 code1 code0 vdd vss encoder_cosim
*
* Inputs are sensed against vss: a line reads 0 below 0.4 V and 1 above 0.7 V;
* between the two the bridge reports an unknown state, which the Verilator
* library ignores, so the line keeps its last value. These thresholds hold for
* a supply from 1.08 V to 1.32 V.
* code3 (MSB) .. code0 are driven to vss or to V(vdd, vss) by ideal sources.
* code changes about 30 ps after the rising edge of dclk (1 ps input bridge,
* 10 ps d_cosim delay, 20 ps output ramp); rst_n low clears it at once.
* One instance per deck. With two instances ngspice 45 warns "Duplicate value
* 1 in cm_irreversible()" and crashes; with irreversible=2 on the second
* model it runs but gives wrong codes, as both instances load the same library
* and its ngspice shim keeps the last outputs in static storage. Two instances
* ran right with a separate copy of the .so and a distinct irreversible value.

.subckt encoder_cosim therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 dclk rst_n
+ code3 code2 code1 code0 vdd vss

* Analog to digital, against vss.
ain [%vd(therm15 vss) %vd(therm14 vss) %vd(therm13 vss) %vd(therm12 vss)
+    %vd(therm11 vss) %vd(therm10 vss) %vd(therm9 vss) %vd(therm8 vss)
+    %vd(therm7 vss) %vd(therm6 vss) %vd(therm5 vss) %vd(therm4 vss)
+    %vd(therm3 vss) %vd(therm2 vss) %vd(therm1 vss) %vd(dclk vss) %vd(rst_n vss)]
+   [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3
+    d_t2 d_t1 d_clk d_rstn] enc_adc
.model enc_adc adc_bridge in_low=0.4 in_high=0.7 rise_delay=1p fall_delay=1p

* The encoder. The first node of each list is the vector's MSB:
* din[16:0] = {therm[15:1], dclk, rst_n}, dout[3:0] = code[3:0].
acosim [d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4
+       d_t3 d_t2 d_t1 d_clk d_rstn] [d_c3 d_c2 d_c1 d_c0] enc_lib
.model enc_lib d_cosim delay=10p simulation="$ROOT/build/rtl/encoder_cosim.so"

* Digital to analog: 0 V / 1 V against ground, then scaled to the supply.
aout [d_c3 d_c2 d_c1 d_c0] [u3 u2 u1 u0] enc_dac
.model enc_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
bc3 code3 vss v = v(u3) * v(vdd, vss)
bc2 code2 vss v = v(u2) * v(vdd, vss)
bc1 code1 vss v = v(u1) * v(vdd, vss)
bc0 code0 vss v = v(u0) * v(vdd, vss)

.ends encoder_cosim

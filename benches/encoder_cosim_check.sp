Caurex encoder co-simulation check (ngspice d_cosim + Verilator)
* Drives the encoder_cosim subcircuit with thermometer patterns at a 4 ns
* clock and checks the registered code. Needs build/rtl/encoder_cosim.so
* (make cosim); $ROOT in encoder_cosim.inc stands for the project root.
* Prints "cosim_errors = N", N = 0 when every check passes.
*
* Pattern i (therm[15:1], MSB first) is applied at 4i ns with 50 ps edges
* and registered by the rising dclk edge at 4i + 2 ns:
*   i  therm[15:1]        code
*   0  111111111111111     0  rst_n low
*   1  000000000000000     0
*   2  000000000000001     1
*   3  000000001111111     7
*   4  000000011110111     8  bubble at line 4
*   5  111111111111111    15
*   6  000000000000010     1  bubble at line 1
*   7  011111111111111    14
*   8  101111111111111    14  bubble at line 15
*   9  000000000011011     5  bubble at line 3
*  10  000000111111111     9  then rst_n low at 43 ns: code 0 at once
*  11  000001111111111    10  rst_n high again at 45 ns

.param vdd=1.2
.options noinit

.include encoder_cosim.inc

vdd vdd 0 {vdd}
vss vss 0 0

* Clock: rising edges at 2 ns + 4 ns * i, 50 ps edges.
vclk dclk 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
* Reset: low until 5 ns, low again from 43 ns to 45 ns.
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd} 43n {vdd} 43.05n 0 45n 0 45.05n {vdd})

* Thermometer lines, one PWL source each, from the table above.
vt1 therm1 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd})
vt2 therm2 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd})
vt3 therm3 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 36n {vdd} 36.05n 0 40n 0 40.05n {vdd})
vt4 therm4 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd})
vt5 therm5 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd})
vt6 therm6 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 36n {vdd} 36.05n 0 40n 0 40.05n {vdd})
vt7 therm7 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 36n {vdd} 36.05n 0 40n 0 40.05n {vdd})
vt8 therm8 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 36n {vdd} 36.05n 0 40n 0 40.05n {vdd})
vt9 therm9 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 36n {vdd} 36.05n 0 40n 0 40.05n {vdd})
vt10 therm10 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 36n {vdd} 36.05n 0 44n 0 44.05n {vdd})
vt11 therm11 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 36n {vdd} 36.05n 0)
vt12 therm12 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 36n {vdd} 36.05n 0)
vt13 therm13 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 36n {vdd} 36.05n 0)
vt14 therm14 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
vt15 therm15 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 32n 0 32.05n {vdd} 36n {vdd} 36.05n 0)

xenc therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 dclk rst_n code3 code2 code1 code0
+ vdd vss encoder_cosim

* Code as a number, and the count of output bits that are not within 10 % of
* a rail.
bcode codev 0 v = (v(code3) > {vdd/2} ? 8 : 0) + (v(code2) > {vdd/2} ? 4 : 0)
+ + (v(code1) > {vdd/2} ? 2 : 0) + (v(code0) > {vdd/2} ? 1 : 0)
bbad badv 0 v = (abs(v(code3) - {vdd/2}) < {0.4*vdd} ? 1 : 0)
+ + (abs(v(code2) - {vdd/2}) < {0.4*vdd} ? 1 : 0)
+ + (abs(v(code1) - {vdd/2}) < {0.4*vdd} ? 1 : 0)
+ + (abs(v(code0) - {vdd/2}) < {0.4*vdd} ? 1 : 0)

.control
tran 10p 48n
linearize codev badv
* Cycle i has its rising dclk edge at 4i + 2 ns. fresh[i] is the code
* expected 0.5 ns after that edge, held[i] the one expected 0.1 ns before it
* (still the previous code, or 0 in reset). One more check at 43.5 ns, inside
* the second reset, wants code 0.
compose fresh values 0 0 1 7 8 15 1 14 14 5 9 10
compose held values 0 0 0 1 7 8 15 1 14 14 5 0
let errors = 0
let i = 0
while i < 12
  let k = floor((4n * i + 2.5n) / 10p + 0.5)
  let got = codev[k]
  let want = fresh[i]
  if abs(got - want) > 0.5 | badv[k] > 0.5
    let errors = errors + 1
    echo "cycle $&i: code $&got 0.5 ns after the edge, expected $&want"
  end
  let k = floor((4n * i + 1.9n) / 10p + 0.5)
  let got = codev[k]
  let want = held[i]
  if abs(got - want) > 0.5 | badv[k] > 0.5
    let errors = errors + 1
    echo "cycle $&i: code $&got 0.1 ns before the edge, expected $&want"
  end
  let i = i + 1
end
let k = floor(43.5n / 10p + 0.5)
let got = codev[k]
if abs(got) > 0.5 | badv[k] > 0.5
  let errors = errors + 1
  echo "code $&got at 43.5 ns in reset, expected 0"
end
echo "cosim_errors = $&errors"
.endc

.end

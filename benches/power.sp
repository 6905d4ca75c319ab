Caurex macro power over 16 conversions of a near-Nyquist sine
.include $ROOT/ip/caurex.sp
.include $ROOT/ip/sampler.sp
.include $ROOT/ip/slice.sp
.include $ROOT/benches/encoder_load.inc

.option rshunt=1e9

* CLOCK AND INPUT
* 7 cycles of the sine in 16 conversions, so each conversion meets another phase
.param period={1u/fclk_mhz}
.param fin={7/16*fclk_mhz*1e6}
.param amplitude={0.25*pow(10,-0.5/20)}
.param tstop={20*period+period/4}

* SUPPLIES AND REFERENCES
* every pin is read through its own source branch, so each share is the power that enters
* the macro, without what the 20 ohm resistors and the ideal bias source burn
vvdd vdd 0 {vdd}
vvddpin vdd vddpin 0
vvss vss 0 0
vrefp refp 0 0.85
rrefp refp vrefp 20
vrefn refn 0 0.35
rrefn refn vrefn 20
vcmsrc cmsrc 0 0.70
rcm cmsrc vcm 20
iibias vdd biasfeed 10u
vibiaspin biasfeed ibias 0
vspeed speed 0 {speed*vdd}

vsrc src 0 sin(0.6 {amplitude} {fin})
rsrc src vin 50
* CLK starts high, so the operating point is found in autozero with every sampling capacitor
* clamped, and the first cycles don't spend charge on plates that the operating point left floating
vclkgen clkgen 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})
* the P1E latch of the clock generator holds its state while CLK is high, so it is started set
.ic v(xdut.xclockgen.p1eraw)={vdd} v(xdut.xclockgen.p1eheld)=0
rclk clkgen clk 50

* DEVICE
xdut vin vrefp vrefn vcm ibias clk speed therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 dclk vddpin vss caurex

* ENCODER INPUTS
* the charge into THERM and DCLK comes from VDD through the macro; the cells' own supply is not counted
vvddload vddload 0 {vdd}
xload1 therm1 vddload vss encoder_therm_load
xload2 therm2 vddload vss encoder_therm_load
xload3 therm3 vddload vss encoder_therm_load
xload4 therm4 vddload vss encoder_therm_load
xload5 therm5 vddload vss encoder_therm_load
xload6 therm6 vddload vss encoder_therm_load
xload7 therm7 vddload vss encoder_therm_load
xload8 therm8 vddload vss encoder_therm_load
xload9 therm9 vddload vss encoder_therm_load
xload10 therm10 vddload vss encoder_therm_load
xload11 therm11 vddload vss encoder_therm_load
xload12 therm12 vddload vss encoder_therm_load
xload13 therm13 vddload vss encoder_therm_load
xload14 therm14 vddload vss encoder_therm_load
xload15 therm15 vddload vss encoder_therm_load
xloaddclk dclk vddload vss encoder_dclk_load

* the step bounds only the quiet stretches, and the error control resolves every edge
.tran {period/50} {tstop}

.control
save v(clk) v(vddpin) v(vrefp) v(vrefn) v(vcm) v(ibias)
+ i(vvddpin) i(vrefp) i(vrefn) i(vcmsrc) i(vibiaspin)
run

* WINDOW
* from the 4th rising CLK edge to the 20th, exactly 16 conversions after three of start-up
let half = v(vddpin)[0] / 2
let window_start = -1
let window_end = -1
meas tran window_start when v(clk)=$&half rise=4
meas tran window_end when v(clk)=$&half rise=20
if window_start <= 0 | window_end <= window_start
  echo "power: no 16-conversion window"
  quit 1
end

* PIN POWER
* VREFN takes the ladder current back, so its share is negative
let pvdd = v(vddpin) * i(vvddpin)
let pvrefp = -v(vrefp) * i(vrefp)
let pvrefn = -v(vrefn) * i(vrefn)
let pvcm = -v(vcm) * i(vcmsrc)
let pibias = v(ibias) * i(vibiaspin)
set suffix = _mw
let total_mw = 0
foreach supply vdd vrefp vrefn vcm ibias
  let share = -1e9
  meas tran share avg p$supply from=$&window_start to=$&window_end
  if share < -1
    echo "power: no average for $supply"
    quit 1
  end
  let share_mw = share * 1000
  echo "$supply$suffix = $&share_mw"
  let total_mw = total_mw + share_mw
end
echo "power_mw = $&total_mw"
.endc
.end

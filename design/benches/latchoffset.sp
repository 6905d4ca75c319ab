Caurex latch offset at its own input, driven through Cc from the preamp output resistance
.include $ROOT/ip/coupling.sp
.include $ROOT/ip/latch.sp
.include $ROOT/ip/srlatch.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vcmsrc cmsrc 0 0.70
rcm cmsrc vcm 20

* PHASES
* one autozero with P1E and P1S, then the preamp side steps by vdiff and the strobe fires 1.5 ns later
.param tclamp=2n
.param tstrobe=4n
vp1e p1e 0 pwl(0 {vdd} {tclamp} {vdd} {tclamp+50p} 0)
vp1eb p1eb 0 pwl(0 0 {tclamp} 0 {tclamp+50p} {vdd})
vp1s p1s 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+50p} 0)
vp1sb p1sb 0 pwl(0 0 0.5n 0 {0.5n+50p} {vdd})
vstrobe strobesrc 0 pwl(0 0 {tstrobe} 0 {tstrobe+50p} {vdd})
vstrobeb strobebsrc 0 pwl(0 {vdd} {tstrobe-60p} {vdd} {tstrobe-10p} 0)
rstrobe strobesrc strobe 100
rstrobeb strobebsrc strobeb 100
cstrobe strobe vss 10f
cstrobeb strobeb vss 10f

* PREAMP SIDE
* 14 kohm, the preamp output resistance at the slow corner, from its output common mode
.param vdiff=0
.param outcm=0.9
vop opsrc 0 pwl(0 {outcm} {tclamp+0.2n} {outcm} {tclamp+0.3n} {outcm+vdiff/2})
von onsrc 0 pwl(0 {outcm} {tclamp+0.2n} {outcm} {tclamp+0.3n} {outcm-vdiff/2})
rop opsrc outp 14k
ron onsrc outn 14k

xcoupling outp outn latp latn p1s p1sb p1e p1eb vcm vdd vss coupling
xlatch latp latn decidep decidem done strobe strobeb vdd vss latch
xsr decidep decidem therm vdd vss srlatch
ctherm therm vss 25f

.option noopiter
.ic v(latp)=0.7 v(latn)=0.7

.control
save v(therm) v(vdd)
let low = -0.06
let high = 0.06
let step = 0
while step lt 10
  let vd = (low + high) / 2
  alterparam vdiff = $&vd
  reset
  tran 5p 6n 0 50p
  let decision = v(therm)[length(time) - 1] gt 0.5 * v(vdd)[0]
  echo "bisect $&vd $&decision"
  if decision
    let high = vd
  else
    let low = vd
  end
  destroy all
  let step = step + 1
end
let offset = (low + high) / 2 * 1e3
echo "offset_mv = $&offset"
.endc
.end

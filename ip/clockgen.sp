.subckt cg_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends cg_inv

.subckt cg_nand2 a b y vdd vss wn=1u wp=1u
xmna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends cg_nand2

.subckt cg_nor2 a b y vdd vss wn=0.5u wp=2u
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xmpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xmpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends cg_nor2

* long-channel inverter pair, about 0.17 ns a pair at typical
.subckt cg_slow a y vdd vss
x1 a n1 vdd vss cg_inv wn=0.3u wp=0.6u l=0.4u
x2 n1 y vdd vss cg_inv wn=0.3u wp=0.6u l=0.4u
.ends cg_slow

.subckt clockgen clk done strobe strobeb p1b p2b p1e p1eb p1ebd p1s p1sb dclk vdd vss
* INPUT BUFFER
xckb clk ckb vdd vss cg_inv wn=1u wp=2u
xck ckb ck vdd vss cg_inv wn=2u wp=4u

* STROBE
* 16 latch tails and precharge gates with their wire, about 250 fF on strobe and 180 fF on strobeb
* strobeb is one stage from CLK and strobe two, so the regeneration tail is on before the input
* stage starts to discharge and off before it is precharged again
* The strobe ends a fixed gate delay after integration done, not at the falling CLK edge, so the
* latches reset early in P1 while every clamp holds. Their precharge kicks VCM, and at the falling
* CLK edge that reached the taps through Cs and left 13 mV there at the sampling edge (design notes).
xse1 p1eraw se1 vdd vss cg_slow
xse2 se1 se2 vdd vss cg_slow
xseb se2 strobeendb vdd vss cg_inv

* The preamp output lags a moving input by about its 0.45 ns tracking time constant, so the strobe
* waits four inverters after CLK and the code belongs to VIN near the CLK edge. More delay moved the
* slow corner, where gates stretch, too far the other way (design notes).
xclkdl1 clk clkdl1 vdd vss cg_inv
xclkdl2 clkdl1 clkdl2 vdd vss cg_inv
xclkd1 clkdl2 clkdl2b vdd vss cg_inv wn=1u wp=2u
xclkd2 clkdl2b clkd vdd vss cg_inv wn=4u wp=8u
xs1 clkd strobeendb s1 vdd vss cg_nand2 wn=2u wp=2u
xstrobe s1 strobe vdd vss cg_inv wn=8u wp=16u
xstrobeb clkd strobeendb strobeb vdd vss cg_nand2 wn=12u wp=12u

* END OF TRACKING
* the replica latch reports integration done, and three more gates keep a margin for slice mismatch
xd1 done d1 vdd vss cg_inv
xd2 d1 d2 vdd vss cg_inv
xd3 d2 donelateb vdd vss cg_inv

* AUTOZERO HOLD-OVER (t_d)
* P1E is set by integration done and reset t_d after the falling CLK edge. done itself falls with
* the early strobe, so a latch of two NANDs holds P1E until then.
xtd1 ck td1 vdd vss cg_slow
xtd2 td1 ckd1 vdd vss cg_slow
xckd1b ckd1 ckd1b vdd vss cg_inv
xhold ckb ckd1b hold vdd vss cg_nand2
xp1eset donelateb p1eheld p1eraw vdd vss cg_nand2
xp1ereset hold p1eraw p1eheld vdd vss cg_nand2

* P1 ENDS t_e AFTER P1E
* P1 is P1E or P1E delayed, so the reference is sampled with the input side still on the tap
xp1erawb p1eraw p1erawb vdd vss cg_inv
xte1 p1erawb te1 vdd vss cg_inv
xte2 te1 p1erawdb vdd vss cg_inv
xp1raw p1erawb p1erawdb p1raw vdd vss cg_nand2

* P1 AND P2 ORDER
* P1 waits for P2 to end, but P2 opens as P1 closes. The reference is already held on the top plates
* since P1E, so a short overlap only joins the tap to VIN through two switches, which settles long
* before the next sampling edge. A gap left both bottom plates floating while the P1 and P2 gates
* switched, and the kick of about 120 mV then recovered through switches on VIN and on VCM at
* unequal rates, and the latch input still moved 22 to 27 mV in the last 0.5 ns before the strobe at
* the slow corner (design notes).
xp1rawb p1raw p1rawb vdd vss cg_inv
xx1 p1rawb x2late x1 vdd vss cg_nor2
xx2 p1raw x2 vdd vss cg_inv wn=0.5u wp=1u
xx1d1 x1 x1d vdd vss cg_inv
xx2d1 x2 x2d vdd vss cg_inv
xx2d2 x2d x2late vdd vss cg_inv

* P1 AND P2 DRIVERS
* p1b feeds 15 bootstraps and P1 PMOS gates, p2b the input bootstrap and 15 P2 PMOS gates
xp1int x1d p1int vdd vss cg_inv wn=1u wp=2u
xp1b1 x1 p1bpre vdd vss cg_inv wn=1u wp=2u
xp1b2 p1bpre p1bmid vdd vss cg_inv wn=2u wp=4u
xp1b3 p1bmid p1b vdd vss cg_inv wn=6u wp=12u
xp2b1 x2 p2bpre vdd vss cg_inv wn=1u wp=2u
xp2b2 p2bpre p2bmid vdd vss cg_inv wn=2u wp=4u
xp2b3 p2bmid p2b vdd vss cg_inv wn=6u wp=12u

* P1E
* p1eb drives the clamp boost next to this block, whose line p1eh closes the NMOS clamps of every slice
* p1ebd carries the 30 latch-side PMOS clamps of 3 um, about 0.3 pF with its wire, and opens them two
* gates after p1eb
xpe0 p1eraw p1int pe0 vdd vss cg_nand2 wn=4u wp=4u
xpe1 pe0 pe1 vdd vss cg_inv wn=3u wp=6u
xp1eb pe1 p1eb vdd vss cg_inv wn=8u wp=16u
xp1e p1eb p1e vdd vss cg_inv wn=2u wp=4u
xp1ebd p1e p1ebd vdd vss cg_inv wn=6u wp=12u

* P1S
* a 0.6 ns pulse at the start of P1, timed by three slow stages
* With two stages, a decision far from balance still left 7 mV of its swing on the preamp outputs at the
* slow corner, and it decayed only with tau_AZ through the rest of P1E. A fourth stage took that much
* more from the offset storage and raised the threshold sigma at slow from 1.50 to 1.85 mV (design notes).
xps1 p1int ps1 vdd vss cg_slow
xps2 ps1 ps2 vdd vss cg_slow
xps3 ps2 ps3 vdd vss cg_slow
xps4 ps3 ps4 vdd vss cg_inv
xps0 p1int ps4 ps0 vdd vss cg_nand2 wn=2u wp=2u
* p1sb carries 15 equalizer PMOS of 8 um, about 0.3 pF with its wire
xp1s ps0 p1s vdd vss cg_inv wn=3u wp=6u
xp1sb p1s p1sb vdd vss cg_inv wn=6u wp=12u

* DCLK
xdclk1 ckb dclkpre vdd vss cg_inv wn=1u wp=2u
xdclk2 dclkpre dclk vdd vss cg_inv wn=2u wp=4u
.ends clockgen

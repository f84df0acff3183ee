* ------------------------------------------------------------------------------
* ta_core.sp  latch time amplifier with trimmed MIM loads
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* cells
* ------------------------------------------------------------------------------

.subckt ta_core_inv in out vdd vss wn=0.42 wp=0.84 lenn=0.15 lenp=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ta_core_inv

* Latch half. The set nfet sits above the cross nfet, so the stack node rests
* at vss and shares no charge when set rises.
.subckt ta_core_nand set other q vdd vss
* set pfet recharges up to 300 fF within 5 ns of the inputs falling
xps q   set   vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
* set nfet, long because its threshold shifts the decision directly
xns q   set   mid vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.4  ad=0.87  as=0.87  pd=6.58 ps=6.58
* Cross pair. The nfet carries the regeneration, so it is long and wide to
* hold the latch offset; the pfet only restores the losing node.
xpx q   other vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.4  ad=0.29  as=0.29  pd=2.58 ps=2.58
xnx mid other vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.8  ad=1.16  as=1.16  pd=8.58 ps=8.58
.ends ta_core_nand

* Slow stage, a short-channel inverter discharging a MIM, so alpha follows the
* coarse line over the corners (a long-L inverter alone ran 18 % off at ss_cold).
* One nfet, not a stack, because a stack node floats between conversions and
* made the first conversion after a reset 20 ps faster.
.subckt ta_core_slow in out vdd vss
xp  out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn  out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.6  ad=0.487 as=0.487 pd=3.94 ps=3.94
* 24 fF, fitted alpha = 3.0 t_c at tt
xc  out vss sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
.ends ta_core_slow

* One trim bit. The gate and the MIM scale together with the weight, so every
* bit has the same RC and the off-state junctions stay binary.
.subckt ta_core_bit node on off vdd vss wsw=0.42 side=1.0
xn node on  top vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xp node off top vdd sky130_fd_pr__pfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc top vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends ta_core_bit

* Least bit, half the smallest MIM, made as two 1x1 MIMs in series around the
* gate because 1 um is the minimum MIM side.
.subckt ta_core_half node on off vdd vss
xca node  upper sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xn  upper on  lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp  upper off lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb lower vss   sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
.ends ta_core_half

* Latch node load, a fixed MIM and the 6-bit bank in steps of 1.32 fF. The
* fixed 172 fF puts the gain of code 0 near 0.82 and code 63 near 1.26 times
* the tt target, so a step stays below 1 % of the gain at every corner.
.subckt ta_core_load node t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vdd vss
xfix node vss sky130_fd_pr__cap_mim_m3_1 w=9.13 l=9.13
xb0  node t0 tb0 vdd vss ta_core_half
* MIM sides for 1, 2, 4, 8 and 16 times the area of a 1x1 MIM
xb1  node t1 tb1 vdd vss ta_core_bit wsw=0.42 side=1.0
xb2  node t2 tb2 vdd vss ta_core_bit wsw=0.84 side=1.476
xb3  node t3 tb3 vdd vss ta_core_bit wsw=1.68 side=2.15
xb4  node t4 tb4 vdd vss ta_core_bit wsw=3.36 side=3.103
xb5  node t5 tb5 vdd vss ta_core_bit wsw=6.72 side=4.45
* wire estimate, 20 um of met2 across the bank
cw   node vss 2f
.ends ta_core_load

* ------------------------------------------------------------------------------
* amplifier
* ------------------------------------------------------------------------------

.subckt ta_core in_a in_b trim0 trim1 trim2 trim3 trim4 trim5 out_a out_b vdd vss

* Trim complements. Static, so the pfets are long to cut their leakage at
* ff_hot.
xt0 trim0 tb0 vdd vss ta_core_inv lenp=0.5
xt1 trim1 tb1 vdd vss ta_core_inv lenp=0.5
xt2 trim2 tb2 vdd vss ta_core_inv lenp=0.5
xt3 trim3 tb3 vdd vss ta_core_inv lenp=0.5
xt4 trim4 tb4 vdd vss ta_core_inv lenp=0.5
xt5 trim5 tb5 vdd vss ta_core_inv lenp=0.5

* Input inverters. One small gate loads each pin because the tree delivers
* edges of about 400 ps, and on such an edge every mV of threshold costs 0.3 ps.
xia in_a ia_n vdd vss ta_core_inv wn=0.84 wp=1.68
xib in_b ib_n vdd vss ta_core_inv wn=0.84 wp=1.68

* Offset paths, the slow one adds an inverter and the slow stage. The first
* inverter keeps a 0.15 pfet because 0.18 moved alpha up 6 %, and it leaks
* only about 70 nA at ff_hot.
xra ia_n ra     vdd vss ta_core_inv wn=0.84 wp=1.68
xrb ib_n rb     vdd vss ta_core_inv wn=0.84 wp=1.68
xsa ra   slow_a vdd vss ta_core_slow
xsb rb   slow_b vdd vss ta_core_slow

* Set drivers, equal on both paths so every set input sees the same edge. The
* pfets are 0.18 long because they are off in power-down (40 times less
* leakage at ff_hot than 0.15), and 4.8 wide to keep the drive of 4.0/0.15.
xd1a ia_n   set1a vdd vss ta_core_inv wn=2.0 wp=4.8 lenp=0.18
xd1b slow_b set1b vdd vss ta_core_inv wn=2.0 wp=4.8 lenp=0.18
xd2a slow_a set2a vdd vss ta_core_inv wn=2.0 wp=4.8 lenp=0.18
xd2b ib_n   set2b vdd vss ta_core_inv wn=2.0 wp=4.8 lenp=0.18

* latch 1, q1a falls first while x > -alpha
xl1a set1a q1b q1a vdd vss ta_core_nand
xl1b set1b q1a q1b vdd vss ta_core_nand
* latch 2, q2b falls first while x < alpha
xl2a set2a q2b q2a vdd vss ta_core_nand
xl2b set2b q2a q2b vdd vss ta_core_nand

* latch node loads
xc1a q1a trim0 trim1 trim2 trim3 trim4 trim5 tb0 tb1 tb2 tb3 tb4 tb5 vdd vss ta_core_load
xc1b q1b trim0 trim1 trim2 trim3 trim4 trim5 tb0 tb1 tb2 tb3 tb4 tb5 vdd vss ta_core_load
xc2a q2a trim0 trim1 trim2 trim3 trim4 trim5 tb0 tb1 tb2 tb3 tb4 tb5 vdd vss ta_core_load
xc2b q2b trim0 trim1 trim2 trim3 trim4 trim5 tb0 tb1 tb2 tb3 tb4 tb5 vdd vss ta_core_load

* Output gates. The first stage has a low threshold, so the loser's dip never
* reaches an output, and long devices, because the latch node falls slowly and
* every mV of threshold there moves the output by about 3 ps. Losers drive
* dummies. The last stage's pfet is off in power-down, so 0.18 long.
xo1a q1a o1a   vdd vss ta_core_inv wn=1.5 wp=0.75 lenn=0.5 lenp=0.5
xo2a o1a o2a   vdd vss ta_core_inv wn=0.84 wp=1.68
xo3a o2a out_a vdd vss ta_core_inv wn=2.0 wp=4.8 lenp=0.18
xo1b q2b o1b   vdd vss ta_core_inv wn=1.5 wp=0.75 lenn=0.5 lenp=0.5
xo2b o1b o2b   vdd vss ta_core_inv wn=0.84 wp=1.68
xo3b o2b out_b vdd vss ta_core_inv wn=2.0 wp=4.8 lenp=0.18
xe1a q1b e1a   vdd vss ta_core_inv wn=1.5 wp=0.75 lenn=0.5 lenp=0.5
xe2a e1a e2a   vdd vss ta_core_inv wn=0.84 wp=1.68
xe1b q2a e1b   vdd vss ta_core_inv wn=1.5 wp=0.75 lenn=0.5 lenp=0.5
xe2b e1b e2b   vdd vss ta_core_inv wn=0.84 wp=1.68
.ends ta_core

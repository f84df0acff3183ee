stage: coarse and fine stage delays under their real tap loads
* ------------------------------------------------------------------------------
* stage.sp  coarse and fine stage delays, loaded as in tdc_core
* ------------------------------------------------------------------------------
* signoff supplies the models, .temp and vdd. To run by hand, add a .lib line.

.include ../circuit/cdl_stage.sp
.include ../circuit/fdl_stage.sp
.include ../circuit/arb.sp
.include ../circuit/farb.sp
.include ../circuit/cmux.sp
.include ../circuit/fdl.sp

vdd vdd 0 {vdd}
vlow low 0 0
vin src 0 pwl(0 0 0.2n 0 0.24n {vdd} 3n {vdd} 3.04n 0)

* drivers with real edges
xd1 src srcb vdd 0 cdl_stage
xd2 srcb in vdd 0 cdl_stage

* coarse line, each tap with its arbiter, tree gate and wire; the stop stays low
xc0 in  t0 vdd 0 cdl_stage
xc1 t0  t1 vdd 0 cdl_stage
xc2 t1  t2 vdd 0 cdl_stage
xc3 t2  t3 vdd 0 cdl_stage
xc4 t3  t4 vdd 0 cdl_stage
xc5 t4  t5 vdd 0 cdl_stage
xa1 t1 low low c1 cb1 sf1 vdd 0 arb
xa2 t2 low low c2 cb2 sf2 vdd 0 arb
xa3 t3 low low c3 cb3 sf3 vdd 0 arb
xa4 t4 low low c4 cb4 sf4 vdd 0 arb
xg1 t1 sf1 g1 vdd 0 cmux_gate
xg2 t2 sf2 g2 vdd 0 cmux_gate
xg3 t3 sf3 g3 vdd 0 cmux_gate
xg4 t4 sf4 g4 vdd 0 cmux_gate
ct1 t1 0 2f
ct2 t2 0 2f
ct3 t3 0 2f
ct4 t4 0 2f

* fine line from the same edge as in fdl, an arbiter on every rising node;
* the rails start one inverter apart, so the step is read from stage 3 on
xfi1 in  inf  vdd 0 fdl_invfall
xfi2 inf inr  vdd 0 fdl_invrise
xf0 inf inr p0 n0 vdd 0 fdl_stage
xf1 n0  p0  p1 n1 vdd 0 fdl_stage
xf2 n1  p1  p2 n2 vdd 0 fdl_stage
xf3 n2  p2  p3 n3 vdd 0 fdl_stage
xf4 n3  p3  p4 n4 vdd 0 fdl_stage
xf5 n4  p4  p5 n5 vdd 0 fdl_stage
xf6 n5  p5  p6 n6 vdd 0 fdl_stage
xf7 n6  p6  p7 n7 vdd 0 fdl_stage
xb1 p1 low low fo1 vdd 0 farb
xb2 p2 low low fo2 vdd 0 farb
xb3 p3 low low fo3 vdd 0 farb
xb4 p4 low low fo4 vdd 0 farb
xb5 p5 low low fo5 vdd 0 farb
xb6 p6 low low fo6 vdd 0 farb
xb7 p7 low low fo7 vdd 0 farb

.tran 1p 5n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran tcr trig v(t2) val=$&half rise=1 targ v(t3) val=$&half rise=1
meas tran tcf trig v(t2) val=$&half fall=1 targ v(t3) val=$&half fall=1
* every decision and residue rides a rising tap edge, so t_c is the rising
* step; the falling step is printed only, since the first inverter is small
meas tran tfa trig v(p3) val=$&half rise=1 targ v(p4) val=$&half rise=1
meas tran tfb trig v(p4) val=$&half rise=1 targ v(p5) val=$&half rise=1
meas tran tfc trig v(p5) val=$&half rise=1 targ v(p6) val=$&half rise=1
let t_c_ps = 1e12 * tcr
let t_c_fall_ps = 1e12 * tcf
let t_f_ps = 1e12 * (tfa + tfb + tfc) / 3
let lsb_est_ps = t_c_ps / 16
let gain_target = 16 * t_f_ps / t_c_ps
print t_c_ps t_c_fall_ps t_f_ps lsb_est_ps gain_target
.endc
.end

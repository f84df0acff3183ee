stage: coarse and fine stage delays under their real tap loads
* ------------------------------------------------------------------------------
* stage.sp  coarse and fine stage delays, loaded
* ------------------------------------------------------------------------------
* signoff supplies the models, .temp and vdd. To run by hand, add a .lib line.

.include ../circuit/cdl_stage.sp
.include ../circuit/fdl_stage.sp
.include ../circuit/arb.sp
.include ../circuit/farb.sp

vdd vdd 0 {vdd}
vlow low 0 0
vin src 0 pwl(0 0 0.2n 0 0.24n {vdd} 3n {vdd} 3.04n 0)

* drivers with real edges
xd1 src srcb vdd 0 cdl_stage
xd2 srcb in vdd 0 cdl_stage
xd3 in inb_raw vdd 0 cdl_stage

* coarse line, each tap with its arbiter; the stop stays low
xc0 in  t0 vdd 0 cdl_stage
xc1 t0  t1 vdd 0 cdl_stage
xc2 t1  t2 vdd 0 cdl_stage
xc3 t2  t3 vdd 0 cdl_stage
xc4 t3  t4 vdd 0 cdl_stage
xa1 t1 low low c1 cb1 sf1 vdd 0 arb
xa2 t2 low low c2 cb2 sf2 vdd 0 arb
xa3 t3 low low c3 cb3 sf3 vdd 0 arb
xa4 t4 low low c4 cb4 sf4 vdd 0 arb
ct1 t1 0 2f
ct2 t2 0 2f
ct3 t3 0 2f
ct4 t4 0 2f

* fine line from a split of the same edge, tapped on the rising rail; the
* rails start one inverter apart, so the step is read from stage 3 on
xr1 in inn_raw vdd 0 fdl_stage_split
xf0 in  inn_raw p0 n0 vdd 0 fdl_stage
xf1 p0  n0  p1 n1 vdd 0 fdl_stage
xf2 p1  n1  p2 n2 vdd 0 fdl_stage
xf3 p2  n2  p3 n3 vdd 0 fdl_stage
xf4 p3  n3  p4 n4 vdd 0 fdl_stage
xf5 p4  n4  p5 n5 vdd 0 fdl_stage
xf6 p5  n5  p6 n6 vdd 0 fdl_stage
xf7 p6  n6  p7 n7 vdd 0 fdl_stage
xb1 p1 low low fo1 vdd 0 farb
xb2 n2 low low fo2 vdd 0 farb
xb3 p3 low low fo3 vdd 0 farb
xb4 n4 low low fo4 vdd 0 farb
xb5 p5 low low fo5 vdd 0 farb
xb6 n6 low low fo6 vdd 0 farb
xb7 p7 low low fo7 vdd 0 farb

.subckt fdl_stage_split a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fdl_stage_split

.tran 1p 5n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran tcr trig v(t2) val=$&half rise=1 targ v(t3) val=$&half rise=1
meas tran tcf trig v(t2) val=$&half fall=1 targ v(t3) val=$&half fall=1
meas tran tfa trig v(p3) val=$&half rise=1 targ v(n4) val=$&half rise=1
meas tran tfb trig v(n4) val=$&half rise=1 targ v(p5) val=$&half rise=1
meas tran tfc trig v(p5) val=$&half rise=1 targ v(n6) val=$&half rise=1
let t_c_ps = 1e12 * (tcr + tcf) / 2
let t_f_ps = 1e12 * (tfa + tfb + tfc) / 3
let lsb_est_ps = t_c_ps / 16
let gain_target = 16 * t_f_ps / t_c_ps
print t_c_ps t_f_ps lsb_est_ps gain_target
.endc
.end

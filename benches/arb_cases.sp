arb_cases  coarse arbiter: tap first, stop first, stop after the tap falls, no stop
* ------------------------------------------------------------------------------
* arb_cases.sp  coarse arbiter decision and hold testbench
* ------------------------------------------------------------------------------
* Run with the PDK models loaded ahead of this deck (signoff supplies them, with
* .param vdd). Each case is one 31.25 ns reference period.

.include ../circuit/cdl_stage.sp
.include ../circuit/arb.sp

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
vdrv vdd  0 {vdd}
vdut vdut 0 {vdd}

* ------------------------------------------------------------------------------
* tap: rise, fall at W1, rise at W2, fall with ref
* ------------------------------------------------------------------------------
vtap tin 0 pwl(0 0
+ 0.5n 0 0.54n {vdd} 0.9n {vdd} 0.94n 0 1.6n 0 1.64n {vdd} 15.6n {vdd} 15.64n 0
+ 31.75n 0 31.79n {vdd} 32.15n {vdd} 32.19n 0 32.85n 0 32.89n {vdd} 46.85n {vdd} 46.89n 0
+ 63.0n 0 63.04n {vdd} 63.4n {vdd} 63.44n 0 64.1n 0 64.14n {vdd} 78.1n {vdd} 78.14n 0
+ 94.25n 0 94.29n {vdd} 94.65n {vdd} 94.69n 0 95.35n 0 95.39n {vdd} 109.35n {vdd} 109.39n 0)

* ------------------------------------------------------------------------------
* stop: 0.2 ns after the tap, 0.3 ns before it, 0.6 ns after it, never
* ------------------------------------------------------------------------------
vstop sin 0 pwl(0 0
+ 0.7n 0 0.74n {vdd} 16n {vdd} 16.04n 0
+ 31.45n 0 31.49n {vdd} 47.25n {vdd} 47.29n 0
+ 63.6n 0 63.64n {vdd} 78.5n {vdd} 78.54n 0)

* clear, about 3 ns after each capture, and at start-up
vclr clin 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0
+ 16n 0 16.04n {vdd} 19n {vdd} 19.04n 0
+ 47.25n 0 47.29n {vdd} 50.25n {vdd} 50.29n 0
+ 78.5n 0 78.54n {vdd} 81.5n {vdd} 81.54n 0
+ 109.75n 0 109.79n {vdd} 112.75n {vdd} 112.79n 0)

* ------------------------------------------------------------------------------
* drivers: two coarse stages each, as on the line
* ------------------------------------------------------------------------------
xdt1 tin  tmid vdd 0 cdl_stage
xdt2 tmid tap  vdd 0 cdl_stage
xds1 sin  smid vdd 0 cdl_stage
xds2 smid stop vdd 0 cdl_stage
xdc1 clin cmid vdd 0 cdl_stage
xdc2 cmid clear vdd 0 cdl_stage

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
* zero-volt source reads the charge that the arbiter draws from the tap
vtapi tap tap_dut 0
xdut tap_dut stop clear c cb sf vdut 0 arb

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
* tap node: next coarse stage and one cmux input gate
xnext tap tnext vdd 0 cdl_stage
xgtn gt1 tap gt2 0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgtp gt1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stop node: stop_level fans out to 13 arbiters, as wire and gates
cstop stop 0 12f
* sf: the other input of that gate, plus wire
xgsn gt2 sf  0  0    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgsp gt1 sf  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
csf  sf  0 2f
* c and cb: two tree gates each and the wire to the logic
xcn1 0 c  0 0     sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1 vdd c vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 0 cb 0 0     sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 vdd cb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cc  c  0 8f
ccb cb 0 8f

.tran 20p 125n

* delays from the later input to each output, at vdd/2
.meas tran t_c   trig v(tap)  val='vdd/2' rise=1 targ v(c)  val='vdd/2' rise=1
.meas tran t_sf  trig v(tap)  val='vdd/2' fall=1 targ v(sf) val='vdd/2' rise=1
.meas tran t_sfs trig v(stop) val='vdd/2' rise=2 targ v(sf) val='vdd/2' rise=2

.control
set num_threads=1
save v(vdd) v(tap) v(stop) v(clear) v(c) v(cb) v(sf) i(vdut) i(vtapi)
run

* decisions, read at 10 % and 90 % of the supply
meas tran vdd_v find v(vdd) at=1n
meas tran a_c1  find v(c)  at=1.3n
meas tran a_cb1 find v(cb) at=1.3n
meas tran a_sf1 find v(sf) at=1.3n
meas tran a_sf2 find v(sf) at=1.5n
meas tran a_c2  find v(c)  at=15n
meas tran a_c3  find v(c)  at=25n
meas tran a_cb3 find v(cb) at=25n
meas tran a_sf3 find v(sf) at=25n
meas tran b_c1  find v(c)  at=32.6n
meas tran b_sf1 find v(sf) at=32.6n
meas tran b_c2  find v(c)  at=46n
meas tran b_cb2 find v(cb) at=46n
meas tran b_sf2 find v(sf) at=46n
meas tran c_c1  find v(c)  at=63.7n
meas tran c_sf1 find v(sf) at=63.7n
meas tran c_sf2 find v(sf) at=64.5n
meas tran c_c2  find v(c)  at=77n
meas tran c_sf2b find v(sf) at=77n
meas tran d_c1  find v(c)  at=94.9n
meas tran d_sf1 find v(sf) at=94.9n
meas tran d_c2  find v(c)  at=108n
meas tran d_sf2 find v(sf) at=108n
meas tran d_c3  find v(c)  at=118n

let hi = vdd_v*0.9
let lo = vdd_v*0.1
let errors = 0
let errors = errors + (a_c1 lt hi) + (a_cb1 gt lo) + (a_sf1 gt lo) + (a_sf2 lt hi)
let errors = errors + (a_c2 lt hi) + (a_c3 gt lo) + (a_cb3 lt hi) + (a_sf3 gt lo)
let errors = errors + (b_c1 gt lo) + (b_sf1 lt hi) + (b_c2 gt lo) + (b_cb2 lt hi) + (b_sf2 lt hi)
let errors = errors + (c_c1 lt hi) + (c_sf1 gt lo) + (c_sf2 lt hi) + (c_c2 lt hi) + (c_sf2b lt hi)
let errors = errors + (d_c1 lt hi) + (d_sf1 gt lo) + (d_c2 lt hi) + (d_sf2 gt lo) + (d_c3 gt lo)
print errors

* supply current, one conversion each period, averaged over the first three cases
meas tran q_dut integ i(vdut) from=0.2n to=93.95n
let idd_ua = -q_dut/93.75n*1e6
print idd_ua

* tap load, charge over the first rising edge of the tap
meas tran q_tap integ i(vtapi) from=0.45n to=0.85n
let tap_load_ff = q_tap/vdd_v*1e15
print tap_load_ff
.endc
.end

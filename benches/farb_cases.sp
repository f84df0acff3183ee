farb_cases  fine arbiter: tap first, sample first
* ------------------------------------------------------------------------------
* farb_cases.sp  fine arbiter decision testbench
* ------------------------------------------------------------------------------
* Run with the PDK models loaded ahead of this deck (signoff supplies them, with
* .param vdd). Each case is one 31.25 ns reference period.

.include ../circuit/cdl_stage.sp
.include ../circuit/fdl_stage.sp
.include ../circuit/farb.sp
.include ../circuit/fdl.sp

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
vdrv vdd  0 {vdd}
vdut vdut 0 {vdd}

* ------------------------------------------------------------------------------
* fine line input on both rails, rising once a conversion
* ------------------------------------------------------------------------------
vinp pin 0 pwl(0 0 1n 0 1.04n {vdd} 15n {vdd} 15.04n 0 32.25n 0 32.29n {vdd} 46.25n {vdd} 46.29n 0)
vinn nin 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 15n 0 15.04n {vdd} 32.25n {vdd} 32.29n 0 46.25n 0 46.29n {vdd})

* sample 0.1 ns after the line input, then 0.1 ns before it
vsam sin 0 pwl(0 0 1.1n 0 1.14n {vdd} 16n {vdd} 16.04n 0 32.15n 0 32.19n {vdd} 47.25n {vdd} 47.29n 0)

* clear, about 3 ns after each capture, and at start-up
vclr kin 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0 16n 0 16.04n {vdd} 19n {vdd} 19.04n 0
+ 47.25n 0 47.29n {vdd} 50.25n {vdd} 50.29n 0)

* ------------------------------------------------------------------------------
* drivers: coarse stages into two fine stages, and the sample buffer
* ------------------------------------------------------------------------------
xdp  pin  inp  vdd 0 cdl_stage
xdn  nin  inn  vdd 0 cdl_stage
xf1  inn  inp  f1r  f1f  vdd 0 fdl_stage
xf2  f1f  f1r  tap  tapf vdd 0 fdl_stage
xds1 sin  smid vdd 0 fdl_invfall
xds2 smid sample vdd 0 fdl_invsample
xdk1 kin  kmid vdd 0 cdl_stage
xdk2 kmid clear vdd 0 cdl_stage

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
* zero-volt source reads the charge that the arbiter draws from the tap
vtapi tap tap_dut 0
xdut tap_dut sample clear f vdut 0 farb

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
* tap node: the next fine stage
xnext tapf tap nxr nxf vdd 0 fdl_stage
* sample fans out to 31 more arbiters and 40 fF of wire
csam sample 0 85f
* f: capture flop and wire
cf f 0 4f

.tran 20p 62.5n

.control
set num_threads=1
save v(vdd) v(tap) v(sample) v(f) i(vdut) i(vtapi)
run

* decisions, read at 10 % and 90 % of the supply
meas tran vdd_v find v(vdd) at=0.5n
meas tran a_f1 find v(f) at=2n
meas tran a_f2 find v(f) at=14n
meas tran a_f3 find v(f) at=25n
meas tran b_f1 find v(f) at=33.5n
meas tran b_f2 find v(f) at=45n
let hi = vdd_v*0.9
let lo = vdd_v*0.1
let errors = 0 + (a_f1 lt hi) + (a_f2 lt hi) + (a_f3 gt lo) + (b_f1 gt lo) + (b_f2 gt lo)
print errors

* delay from the tap to f
let half = vdd_v/2
meas tran t_f when v(f)=$&half rise=1
meas tran t_tap when v(tap)=$&half rise=1
let t_f_ps = (t_f - t_tap)*1e12
print t_f_ps

* supply current, one conversion each period
meas tran q_dut integ i(vdut) from=0 to=62.5n
let idd_ua = -q_dut/62.5n*1e6
print idd_ua

* tap load, charge over the rising edge of the tap
meas tran q_tap integ i(vtapi) from=0.9n to=1.4n
let tap_load_ff = q_tap/vdd_v*1e15
print tap_load_ff
.endc
.end

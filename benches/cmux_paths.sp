cmux_paths  coarse tree mux: delay of every path and of the dummy path
* ------------------------------------------------------------------------------
* cmux_paths.sp  tree mux path delay testbench
* ------------------------------------------------------------------------------
* Run with the PDK models loaded ahead of this deck (signoff supplies them, with
* .param vdd). The taps come from a coarse line with its arbiters, and the stop is
* placed halfway between tap j and tap j+1, so the arbiters themselves select path j.

.include ../circuit/cdl_stage.sp
.include ../circuit/arb.sp
.include ../circuit/cmux.sp

.param tstop=20n

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
vdrv vdd  0 {vdd}
vmux vmux 0 {vdd}

* ------------------------------------------------------------------------------
* start pulse, stop, stop residue and clear, each through two coarse stages
* ------------------------------------------------------------------------------
vstart ain 0 pwl(0 0 0.5n 0 0.54n {vdd} 0.9n {vdd} 0.94n 0 1.6n 0 1.64n {vdd})
vstop  sin 0 pwl(0 0 'tstop' 0 'tstop+40p' {vdd})
vres   rin 0 pwl(0 0 'tstop+1.065n' 0 'tstop+1.105n' {vdd})
vclr   kin 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0)
xda1 ain  amid  vdd 0 cdl_stage
xda2 amid start vdd 0 cdl_stage
xds1 sin  smid  vdd 0 cdl_stage
xds2 smid stop  vdd 0 cdl_stage
xdr1 rin  rmid  vdd 0 cdl_stage
xdr2 rmid stop_residue vdd 0 cdl_stage
xdk1 kin  kmid  vdd 0 cdl_stage
xdk2 kmid clear vdd 0 cdl_stage
cstop stop 0 10f
cclr  clear 0 10f

* ------------------------------------------------------------------------------
* coarse line, front dummy, 12 tapped stages, end dummy
* ------------------------------------------------------------------------------
xl_in start t_in  vdd 0 cdl_stage
xl0   t_in  tap0  vdd 0 cdl_stage
xl1   tap0  tap1  vdd 0 cdl_stage
xl2   tap1  tap2  vdd 0 cdl_stage
xl3   tap2  tap3  vdd 0 cdl_stage
xl4   tap3  tap4  vdd 0 cdl_stage
xl5   tap4  tap5  vdd 0 cdl_stage
xl6   tap5  tap6  vdd 0 cdl_stage
xl7   tap6  tap7  vdd 0 cdl_stage
xl8   tap7  tap8  vdd 0 cdl_stage
xl9   tap8  tap9  vdd 0 cdl_stage
xl10  tap9  tap10 vdd 0 cdl_stage
xl11  tap10 tap11 vdd 0 cdl_stage
xl12  tap11 tap12 vdd 0 cdl_stage
xl13  tap12 t_end vdd 0 cdl_stage

* ------------------------------------------------------------------------------
* arbiters, the last one on the end dummy
* ------------------------------------------------------------------------------
xa0  tap0  stop clear c0  cb0  sf0  vdd 0 arb
xa1  tap1  stop clear c1  cb1  sf1  vdd 0 arb
xa2  tap2  stop clear c2  cb2  sf2  vdd 0 arb
xa3  tap3  stop clear c3  cb3  sf3  vdd 0 arb
xa4  tap4  stop clear c4  cb4  sf4  vdd 0 arb
xa5  tap5  stop clear c5  cb5  sf5  vdd 0 arb
xa6  tap6  stop clear c6  cb6  sf6  vdd 0 arb
xa7  tap7  stop clear c7  cb7  sf7  vdd 0 arb
xa8  tap8  stop clear c8  cb8  sf8  vdd 0 arb
xa9  tap9  stop clear c9  cb9  sf9  vdd 0 arb
xa10 tap10 stop clear c10 cb10 sf10 vdd 0 arb
xa11 tap11 stop clear c11 cb11 sf11 vdd 0 arb
xa12 tap12 stop clear c12 cb12 sf12 vdd 0 arb

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
xdut tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
+ cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11
+ stop_residue residue_a residue_b vmux 0 cmux

* ------------------------------------------------------------------------------
* loads: amplifier input inverters and their wire, logic wire on c
* ------------------------------------------------------------------------------
xtap ta_a residue_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtan ta_a residue_a 0   0   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp ta_b residue_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbn ta_b residue_b 0   0   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cra residue_a 0 2f
crb residue_b 0 2f
cc0 c0 0 5f
cc1 c1 0 5f
cc2 c2 0 5f
cc3 c3 0 5f
cc4 c4 0 5f
cc5 c5 0 5f
cc6 c6 0 5f
cc7 c7 0 5f
cc8 c8 0 5f
cc9 c9 0 5f
cc10 c10 0 5f
cc11 c11 0 5f
cc12 c12 0 5f

.control
set num_threads=1
save v(vdd) v(stop) v(stop_residue) v(residue_a) v(residue_b) i(vmux)
+ v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)

* tap and stop timing without a stop in range
alterparam tstop = 2.6n
reset
tran 5p 3.2n
let half = v(vdd)[0]/2
meas tran t_stop when v(stop)=$&half rise=1
let stop_delay = t_stop - 2.62n
set delay = "$&stop_delay"

* one conversion a path, the stop halfway between tap j and tap j+1
set worst_high = -1e6
set worst_low = 1e6
set charge = 0
set errors = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11
  let next = $j + 1
  meas tran t_here when v(tap$j)=$&half rise=1
  meas tran t_next when v(tap$&next)=$&half rise=1
  let at = (t_here + t_next)/2 - $delay - 20p
  alterparam tstop = $&at
  reset
  tran 5p 3.6n
  let half = v(vdd)[0]/2
  meas tran t_tap when v(tap$j)=$&half rise=2
  meas tran t_a   when v(residue_a)=$&half rise=1
  meas tran t_sr  when v(stop_residue)=$&half rise=1
  meas tran t_b   when v(residue_b)=$&half rise=1
  meas tran q_mux integ i(vmux) from=0.4n to=3.6n
  let path_ps = (t_a - t_tap)*1e12
  let dummy_ps = (t_b - t_sr)*1e12
  print path_ps
  print dummy_ps
  if path_ps gt $worst_high
    set worst_high = "$&path_ps"
  end
  if path_ps lt $worst_low
    set worst_low = "$&path_ps"
  end
  * a wrong selection moves residue_a by a whole coarse step
  let skew_ps = abs(path_ps - dummy_ps)
  if skew_ps gt 40
    let count = $errors + 1
    set errors = "$&count"
  end
  let total = $charge - q_mux
  set charge = "$&total"
end

* leakage from the last run, for the rest of the reference period
meas tran i_leak avg i(vmux) from=3.4n to=3.6n
let spread_ps = $worst_high - $worst_low
let errors = $errors
let idd_ua = ($charge/12 - i_leak*(31.25n - 3.2n))/31.25n*1e6
print spread_ps
print errors
print idd_ua
.endc
.end

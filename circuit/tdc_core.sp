* ------------------------------------------------------------------------------
* tdc_core.sp  analog core of the converter
* ------------------------------------------------------------------------------


.subckt tdc_core ref stop pd sleep trim0 trim1 trim2 trim3 trim4 trim5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 vdd vss

* front and coarse line
xfront ref stop pd sleep start stop_level stop_residue clear vdd vss front
xcdl start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vdd vss cdl

* coarse arbiters, the last one on the end dummy flags over-range
xarb0  tap0  stop_level clear c0  cb0  sf0  vdd vss arb
xarb1  tap1  stop_level clear c1  cb1  sf1  vdd vss arb
xarb2  tap2  stop_level clear c2  cb2  sf2  vdd vss arb
xarb3  tap3  stop_level clear c3  cb3  sf3  vdd vss arb
xarb4  tap4  stop_level clear c4  cb4  sf4  vdd vss arb
xarb5  tap5  stop_level clear c5  cb5  sf5  vdd vss arb
xarb6  tap6  stop_level clear c6  cb6  sf6  vdd vss arb
xarb7  tap7  stop_level clear c7  cb7  sf7  vdd vss arb
xarb8  tap8  stop_level clear c8  cb8  sf8  vdd vss arb
xarb9  tap9  stop_level clear c9  cb9  sf9  vdd vss arb
xarb10 tap10 stop_level clear c10 cb10 sf10 vdd vss arb
xarb11 tap11 stop_level clear c11 cb11 sf11 vdd vss arb
xarb12 tap12 stop_level clear c12 cb12 sf12 vdd vss arb

* tree mux to the amplifier
xcmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 stop_residue residue_a residue_b vdd vss cmux
* tap 12 feeds no tree input, so a gate of the tree's own kind gives it the
* load of every other tap; without it the last stage ran 2 ps fast
xgate12 tap12 sf12 gate12 vdd vss cmux_gate
xta residue_a residue_b trim0 trim1 trim2 trim3 trim4 trim5 amp_a amp_b vdd vss ta_core

* fine line and arbiters
xfdl amp_a amp_b ftap0 ftap1 ftap2 ftap3 ftap4 ftap5 ftap6 ftap7 ftap8 ftap9 ftap10 ftap11 ftap12 ftap13 ftap14 ftap15 ftap16 ftap17 ftap18 ftap19 ftap20 ftap21 ftap22 ftap23 ftap24 ftap25 ftap26 ftap27 ftap28 ftap29 ftap30 ftap31 sample vdd vss fdl
xfarb0  ftap0  sample clear f0  vdd vss farb
xfarb1  ftap1  sample clear f1  vdd vss farb
xfarb2  ftap2  sample clear f2  vdd vss farb
xfarb3  ftap3  sample clear f3  vdd vss farb
xfarb4  ftap4  sample clear f4  vdd vss farb
xfarb5  ftap5  sample clear f5  vdd vss farb
xfarb6  ftap6  sample clear f6  vdd vss farb
xfarb7  ftap7  sample clear f7  vdd vss farb
xfarb8  ftap8  sample clear f8  vdd vss farb
xfarb9  ftap9  sample clear f9  vdd vss farb
xfarb10 ftap10 sample clear f10 vdd vss farb
xfarb11 ftap11 sample clear f11 vdd vss farb
xfarb12 ftap12 sample clear f12 vdd vss farb
xfarb13 ftap13 sample clear f13 vdd vss farb
xfarb14 ftap14 sample clear f14 vdd vss farb
xfarb15 ftap15 sample clear f15 vdd vss farb
xfarb16 ftap16 sample clear f16 vdd vss farb
xfarb17 ftap17 sample clear f17 vdd vss farb
xfarb18 ftap18 sample clear f18 vdd vss farb
xfarb19 ftap19 sample clear f19 vdd vss farb
xfarb20 ftap20 sample clear f20 vdd vss farb
xfarb21 ftap21 sample clear f21 vdd vss farb
xfarb22 ftap22 sample clear f22 vdd vss farb
xfarb23 ftap23 sample clear f23 vdd vss farb
xfarb24 ftap24 sample clear f24 vdd vss farb
xfarb25 ftap25 sample clear f25 vdd vss farb
xfarb26 ftap26 sample clear f26 vdd vss farb
xfarb27 ftap27 sample clear f27 vdd vss farb
xfarb28 ftap28 sample clear f28 vdd vss farb
xfarb29 ftap29 sample clear f29 vdd vss farb
xfarb30 ftap30 sample clear f30 vdd vss farb
xfarb31 ftap31 sample clear f31 vdd vss farb

* wire estimates on the tap runs, about 20 um of met1 each
cw_tap0  tap0  vss 2f
cw_tap1  tap1  vss 2f
cw_tap2  tap2  vss 2f
cw_tap3  tap3  vss 2f
cw_tap4  tap4  vss 2f
cw_tap5  tap5  vss 2f
cw_tap6  tap6  vss 2f
cw_tap7  tap7  vss 2f
cw_tap8  tap8  vss 2f
cw_tap9  tap9  vss 2f
cw_tap10 tap10 vss 2f
cw_tap11 tap11 vss 2f
cw_tap12 tap12 vss 2f
cw_ra residue_a vss 5f
cw_rb residue_b vss 5f

.ends tdc_core

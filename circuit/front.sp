* ------------------------------------------------------------------------------
* front.sp  input gating, start pulse, stop capture, clear
* ------------------------------------------------------------------------------
* Every pfet is at least 0.18 um long, because at ff_hot a 0.15 um pfet leaks
* about 40 nA per um and the front keeps hundreds of um of them off in
* power-down.

* ------------------------------------------------------------------------------
* gates
* ------------------------------------------------------------------------------

.subckt front_inv a y vdd vss wn=0.42 wp=0.84 l=0.15 lp=0.18
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends front_inv

.subckt front_nand2 a b y vdd vss wn=0.84 wp=0.84 l=0.15 lp=0.18
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends front_nand2

.subckt front_nand3 a b c y vdd vss wn=1.26 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends front_nand3

.subckt front_nor2 a b y vdd vss wn=0.42 wp=0.84
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends front_nor2

.subckt front_nor3 a b c y vdd vss wn=0.42 wp=1.26
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends front_nor3

* ------------------------------------------------------------------------------
* W2 chain, start pulse and coarse stage copies
* ------------------------------------------------------------------------------

* Only the rising input edge is timed, so each stage has one long device that
* drives it and a minimum one that only resets the chain while ref is low.
* The long device alone sets the stage delay and the mismatch. W1 is taken
* after the first stage, because the coarse line narrows the low pulse by
* about 30 ps a stage at tt and the last taps need it long enough for their
* stop-first outputs to rise before the second edge.
.subckt front_w2chain in w1 w2 vdd vss
x1  in  w1  vdd vss front_inv wn=0.84 wp=0.42 l=0.5  lp=0.18
x2  w1  o2  vdd vss front_inv wn=0.42 wp=1.68 l=0.15 lp=0.5
x3  o2  o3  vdd vss front_inv wn=0.84 wp=0.42 l=0.5  lp=0.18
x4  o3  o4  vdd vss front_inv wn=0.42 wp=1.68 l=0.15 lp=0.5
x5  o4  o5  vdd vss front_inv wn=0.84 wp=0.42 l=0.5  lp=0.18
x6  o5  o6  vdd vss front_inv wn=0.42 wp=1.68 l=0.15 lp=0.5
x7  o6  o7  vdd vss front_inv wn=0.84 wp=0.42 l=0.5  lp=0.18
x8  o7  o8  vdd vss front_inv wn=0.42 wp=1.68 l=0.15 lp=0.5
x9  o8  o9  vdd vss front_inv wn=0.84 wp=0.42 l=0.5  lp=0.18
x10 o9  o10 vdd vss front_inv wn=0.42 wp=1.68 l=0.15 lp=0.5
x11 o10 w2  vdd vss front_inv wn=0.84 wp=0.42 l=0.5  lp=0.18
.ends front_w2chain

* start pulse: rise when a rises, fall at W1, rise again at W2. The 4/4 NAND
* drives the first coarse stage.
.subckt front_pulse in a y vdd vss
xw2 in w1 w2 vdd vss front_w2chain
xp1 a w1 p1_n vdd vss front_nand2 wn=1.0 wp=1.0
xp2 p1_n w2 y vdd vss front_nand2 wn=4.0 wp=4.0
.ends front_pulse

* coarse stage copy; 0.18 um pfets where cdl_stage has 0.15 um, for leakage
.subckt front_stage in out vdd vss
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cmid mid vss 1.0f
cout out vss 1.5f
.ends front_stage

* clear timing needs no matching. Long, narrow stages make a long delay
* cheaply, because the energy of a stage grows with L and its delay with L^2.
.subckt front_slowchain in o2 o3 vdd vss
x1 in o1 vdd vss front_inv wn=0.42 wp=0.42 l=1.0 lp=1.0
x2 o1 o2 vdd vss front_inv wn=0.42 wp=0.42 l=1.0 lp=1.0
x3 o2 o3 vdd vss front_inv wn=0.42 wp=0.42 l=6.5 lp=6.5
.ends front_slowchain

* ------------------------------------------------------------------------------
* front
* ------------------------------------------------------------------------------

.subckt front ref stop pd sleep start stop_level stop_residue clear vdd vss

* power-down gating at the first gates; 2/2 and 2/4 because r drives the
* start pulse and the clear chain
xpdi  pd   pd_n  vdd vss front_inv
xgr   ref  pd_n  ref_n vdd vss front_nand2 wn=2.0 wp=2.0
xir   ref_n r    vdd vss front_inv wn=2.0 wp=4.0

* stop path. The window opens at the end of the clear and closes on capture.
* Only s0 to s toggle at the DCO rate, so they are minimum or narrow. A long
* first gate was tried and lost the 217 ps low phase of the DCO at ss_cold.
xwin  clear stop_q pd stop_en vdd vss front_nor3
xgs   stop stop_en s0 vdd vss front_nand2 wn=0.84 wp=0.84
xis1  s0 s1 vdd vss front_inv
xis2  s1 s_n vdd vss front_inv
xis3  s_n s vdd vss front_inv

* arming: set once ref is high and the stop is low, so that the stop latch
* takes the first rising stop edge after ref and never a level. The arming
* gate takes ref from the pin, so that four stop stages keep the arming
* point ahead of a stop at ref. In power-down sleep holds the clear, which
* keeps it disarmed. A 0.84 um stack here could not set the latch within a
* DCO low phase at ss_hot.
xcl   clear clear_n vdd vss front_inv wn=0.84 wp=1.68
xas   ref s_n clear_n arm_set_n vdd vss front_nand3 wn=1.26 wp=0.42
xa1   arm_set_n arm_n armed vdd vss front_nand2 wn=1.0 wp=2.0
xa2   clear_n armed arm_n vdd vss front_nand2

* stop set latch
xss   s armed clear_n stop_set_n vdd vss front_nand3 wn=1.26 wp=0.42
xq1   stop_set_n stop_qn stop_q vdd vss front_nand2 wn=2.0 wp=2.0
xq2   clear_n stop_q stop_qn vdd vss front_nand2

* stop_level drives 13 arbiters and about 40 fF of wire
xsb1  stop_q sl_a vdd vss front_inv wn=2.0 wp=4.0
xsb2  sl_a stop_level vdd vss front_inv wn=4.0 wp=8.0

* start pulse. The buffer sets where a stop at ref lands, about one coarse
* step past tap 0. The W2 chain is entered through four more inverters than
* the replica; with the stop_level buffer against the pulse NANDs and the
* replica's coarse stage they set the t_c / 2. xwa1 is long to trim the
* offset at tt.
xrd1  r rd1 vdd vss front_inv
xrd2  rd1 rd vdd vss front_inv wn=1.0 wp=2.0
xwa1  rd wa1 vdd vss front_inv l=0.25 lp=0.25
xwa2  wa1 wa2 vdd vss front_inv l=0.2 lp=0.2
xwa3  wa2 wa3 vdd vss front_inv wn=1.0 wp=2.0
xwa4  wa3 wa vdd vss front_inv wn=1.0 wp=2.0
xps   wa rd start vdd vss front_pulse

* stop residue, stop + W2 - t_c / 2. The replica takes the W2 edge through
* the same chain, NANDs and coarse stage as the start side, in the same
* direction and into the same loads. Its first NAND is held off, so only the
* W2 edge reaches the dummy tree path.
xrb1  stop_q sq1 vdd vss front_inv wn=1.0 wp=2.0
xrb2  sq1 sq vdd vss front_inv wn=1.0 wp=2.0
xpr   sq vss pr vdd vss front_pulse
xrs1  pr stop_residue vdd vss front_stage

* stop_residue is loaded as a tap: the next stage, an arbiter input and the
* tap wire, beside the dummy tree gate in cmux
xrl1  stop_residue rl1 vdd vss front_inv wn=2.0 wp=4.0
xrl2  stop_residue rl2 vdd vss front_inv wn=0.84 wp=0.42
cw_sr stop_residue vss 2f

* clear: from about 3 ns to 7 ns after ref falls at tt, and held by sleep.
* Its end opens the stop window, so a late end keeps the DCO out of the stop
* path for most of the period. At ss_hot it ends about 2.5 ns before ref
* rises, which assumes a ref duty cycle near 50 %.
xrs   r rs_n vdd vss front_inv
xsc   rs_n k2 k3 vdd vss front_slowchain
xsl   sleep sleep_n vdd vss front_inv
xc1   k2 k3 pulse_n vdd vss front_nand2 l=0.5 lp=0.5
xc2   pulse_n sleep_n clear_raw vdd vss front_nand2 wn=1.0 wp=1.0

* clear drives the 13 coarse hold latches and about 60 fF of wire; the fine
* arbiters leave their clear pins unused
xcb1  clear_raw cb_a vdd vss front_inv wn=1.0 wp=2.0
xcb2  cb_a clear vdd vss front_inv wn=3.0 wp=6.0

* wire estimates
cw_sl stop_level vss 40f
cw_cl clear vss 60f
.ends front

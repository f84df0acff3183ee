* ------------------------------------------------------------------------------
* front.sp  input gating, start pulse, stop capture, clear
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* gates
* ------------------------------------------------------------------------------

.subckt front_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends front_inv

.subckt front_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends front_nand2

.subckt front_nand3 a b c y vdd vss wn=1.26 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends front_nand3

.subckt front_nor3 a b c y vdd vss wn=0.42 wp=1.26
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends front_nor3

* ------------------------------------------------------------------------------
* delay chains
* ------------------------------------------------------------------------------

* W2 chain and its stop replica are the same subcircuit. l = 0.5 gives about
* 140 ps an inverter here, and the doubled width halves the mismatch of the pair.
.subckt front_w2chain in o3 o7 vdd vss
x1 in o1 vdd vss front_inv wn=0.84 wp=1.68 l=0.5
x2 o1 o2 vdd vss front_inv wn=0.84 wp=1.68 l=0.5
x3 o2 o3 vdd vss front_inv wn=0.84 wp=1.68 l=0.5
x4 o3 o4 vdd vss front_inv wn=0.84 wp=1.68 l=0.5
x5 o4 o5 vdd vss front_inv wn=0.84 wp=1.68 l=0.5
x6 o5 o6 vdd vss front_inv wn=0.84 wp=1.68 l=0.5
x7 o6 o7 vdd vss front_inv wn=0.84 wp=1.68 l=0.5
.ends front_w2chain

* clear timing needs no matching, so slow long-channel stages keep it short
.subckt front_slowchain in o2 o8 vdd vss
x1 in o1 vdd vss front_inv wn=0.42 wp=0.84 l=1.0
x2 o1 o2 vdd vss front_inv wn=0.42 wp=0.84 l=1.0
x3 o2 o3 vdd vss front_inv wn=0.42 wp=0.84 l=1.0
x4 o3 o4 vdd vss front_inv wn=0.42 wp=0.84 l=1.0
x5 o4 o5 vdd vss front_inv wn=0.42 wp=0.84 l=1.0
x6 o5 o6 vdd vss front_inv wn=0.42 wp=0.84 l=1.0
x7 o6 o7 vdd vss front_inv wn=0.42 wp=0.84 l=1.0
x8 o7 o8 vdd vss front_inv wn=0.42 wp=0.84 l=1.0
.ends front_slowchain

* ------------------------------------------------------------------------------
* front
* ------------------------------------------------------------------------------

.subckt front ref stop pd sleep start stop_level stop_residue clear vdd vss

* power-down gating at the first gates; 2/2 and 2/4 because r drives the W2
* chain, the start pulse and the arm latch
xpdi  pd   pd_n  vdd vss front_inv
xgr   ref  pd_n  ref_n vdd vss front_nand2 wn=2.0 wp=2.0
xir   ref_n r    vdd vss front_inv wn=2.0 wp=4.0

* stop path: the window blocks the stop pin outside ref-high-until-captured
* and after capture, so a free-running DCO toggles only a few minimum gates
xwin  clear stop_q pd stop_en vdd vss front_nor3
* 0.84/0.84 keeps rise and fall equal, so a 2.4 GHz stop keeps its low phase
* at ss_cold. The five minimum stages, minimum because they toggle at the DCO
* rate, put the arming point about 45 ps ahead of a stop at ref.
xgs   stop stop_en s0 vdd vss front_nand2 wn=0.84 wp=0.84
xis1  s0 s1 vdd vss front_inv
xis2  s1 s2 vdd vss front_inv
xis3  s2 s3 vdd vss front_inv
xis4  s3 s_n vdd vss front_inv
xis5  s_n s vdd vss front_inv

* arming: set once ref is high and the stop is low, so that the stop latch
* takes the first rising stop edge after ref and never a level. The wide
* NAND3 stacks keep the arming and the capture within one gate delay.
xcl   clear clear_n vdd vss front_inv wn=0.84 wp=1.68
xas   r s_n clear_n arm_set_n vdd vss front_nand3 wn=2.0 wp=1.0
xa1   arm_set_n arm_n armed vdd vss front_nand2 wn=1.0 wp=1.0
xa2   clear_n armed arm_n vdd vss front_nand2

* stop set latch
xss   s armed clear_n stop_set_n vdd vss front_nand3 wn=2.0 wp=1.0
xq1   stop_set_n stop_qn stop_q vdd vss front_nand2 wn=1.0 wp=1.0
xq2   clear_n stop_q stop_qn vdd vss front_nand2

* stop_level drives 13 arbiters and about 40 fF of wire
xsb1  stop_q sl_a vdd vss front_inv wn=2.0 wp=4.0
xsb2  sl_a stop_level vdd vss front_inv wn=4.0 wp=8.0

* start pulse: rise at ref, fall at W1, rise again at W2. The buffer sets
* where a stop at ref lands, about 1.9 coarse steps past tap 0, and the 4/4
* NAND drives the first coarse stage.
xrd1  r rd1 vdd vss front_inv
xrd2  rd1 rd vdd vss front_inv wn=1.0 wp=2.0
xw2   rd d3 d7 vdd vss front_w2chain
xp1   rd d3 p1_n vdd vss front_nand2 wn=1.0 wp=1.0
xp2   p1_n d7 start vdd vss front_nand2 wn=4.0 wp=4.0

* stop residue, stop + W2 - t_c / 2, through the same chain; the three
* buffers stand for the stop_level buffer and the pulse NAND less t_c / 2
xrb1  stop_q sq1 vdd vss front_inv wn=1.0 wp=2.0
xrb2  sq1 sq2 vdd vss front_inv wn=1.0 wp=2.0
xrb3  sq2 sq_n vdd vss front_inv wn=1.0 wp=2.0
xrc   sq_n e3 stop_residue vdd vss front_w2chain

* clear: 1 ns after ref falls, about 3 ns long, and held by sleep
xrs   r rs_n vdd vss front_inv
xsc   rs_n k2 k8 vdd vss front_slowchain
xk8   k8 k8_n vdd vss front_inv
xsl   sleep sleep_n vdd vss front_inv
xc1   k2 k8_n pulse_n vdd vss front_nand2
xc2   pulse_n sleep_n clear_raw vdd vss front_nand2 wn=1.0 wp=1.0

* clear drives 45 hold latches and about 60 fF of wire
xcb1  clear_raw cb_a vdd vss front_inv wn=1.0 wp=2.0
xcb2  cb_a clear vdd vss front_inv wn=3.0 wp=6.0

* wire estimates
cw_sl stop_level vss 40f
cw_cl clear vss 60f
.ends front

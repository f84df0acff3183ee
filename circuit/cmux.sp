* ------------------------------------------------------------------------------
* cmux.sp  coarse residue tree mux with dummy path
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* input gate, AND of tap and its stop-first output
* ------------------------------------------------------------------------------
* Every pfet of the tree is 0.18 long. The gates and every other level buffer
* rest with their pfet off in power-down, where a 0.15 pfet leaks about
* 40 nA/um at ff_hot.
* tap input on top with nfet 0.84 and pfet 0.42, about 1.5 fF on the line node
.subckt cmux_gate tap sf out vdd vss
xpt nb  tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps nb  sf  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt nb  tap mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns mid sf  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpo out nb  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno out nb  vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmux_gate

* ------------------------------------------------------------------------------
* transmission gate, on when en is high
* ------------------------------------------------------------------------------
.subckt cmux_tg a b en enb vdd vss
xn a en  b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmux_tg

* ------------------------------------------------------------------------------
* level buffer
* ------------------------------------------------------------------------------
* Four passive gates in series gave about 330 ps of RC delay, so every level is
* buffered. The inverter count is even, so residue_a follows the tap's edge.
.subckt cmux_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmux_inv

* ------------------------------------------------------------------------------
* 2:1 mux and its buffer, upper input when sel is high
* ------------------------------------------------------------------------------
.subckt cmux_mux upper lower out sel selb vdd vss
xup upper node sel  selb vdd vss cmux_tg
xlo lower node selb sel  vdd vss cmux_tg
xbf node  out  vdd vss cmux_inv
cnode node vss 0.5f
.ends cmux_mux

* always-on gate with an off gate beside it, so its node matches a mux node
.subckt cmux_pass in out vdd vss
xon in  node vdd vss vdd vss cmux_tg
xof vss node vss vdd vdd vss cmux_tg
xbf node out vdd vss cmux_inv
cnode node vss 0.5f
.ends cmux_pass

.subckt cmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
+ cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11
+ stop_residue residue_a residue_b vdd vss

* ------------------------------------------------------------------------------
* input gates
* ------------------------------------------------------------------------------
xg0  tap0  sf0  g0  vdd vss cmux_gate
xg1  tap1  sf1  g1  vdd vss cmux_gate
xg2  tap2  sf2  g2  vdd vss cmux_gate
xg3  tap3  sf3  g3  vdd vss cmux_gate
xg4  tap4  sf4  g4  vdd vss cmux_gate
xg5  tap5  sf5  g5  vdd vss cmux_gate
xg6  tap6  sf6  g6  vdd vss cmux_gate
xg7  tap7  sf7  g7  vdd vss cmux_gate
xg8  tap8  sf8  g8  vdd vss cmux_gate
xg9  tap9  sf9  g9  vdd vss cmux_gate
xg10 tap10 sf10 g10 vdd vss cmux_gate
xg11 tap11 sf11 g11 vdd vss cmux_gate

* ------------------------------------------------------------------------------
* first level, always-on gates on leaves 0, 3, 6 and 9
* ------------------------------------------------------------------------------
xm11 g11 g10 n11 c11 cb11 vdd vss cmux_mux
xm8  g8  g7  n8  c8  cb8  vdd vss cmux_mux
xm5  g5  g4  n5  c5  cb5  vdd vss cmux_mux
xm2  g2  g1  n2  c2  cb2  vdd vss cmux_mux
xp9  g9  x9  vdd vss cmux_pass
xp6  g6  x6  vdd vss cmux_pass
xp3  g3  x3  vdd vss cmux_pass
xp0  g0  x0  vdd vss cmux_pass

* ------------------------------------------------------------------------------
* upper levels
* ------------------------------------------------------------------------------
xm10 n11 x9  n10 c10 cb10 vdd vss cmux_mux
xm7  n8  x6  n7  c7  cb7  vdd vss cmux_mux
xm4  n5  x3  n4  c4  cb4  vdd vss cmux_mux
xm1  n2  x0  n1  c1  cb1  vdd vss cmux_mux
xm9  n10 n7  n9  c9  cb9  vdd vss cmux_mux
xm3  n4  n1  n3  c3  cb3  vdd vss cmux_mux
xm6  n9  n3  residue_a c6 cb6 vdd vss cmux_mux

* ------------------------------------------------------------------------------
* dummy gate and path for the stop residue
* ------------------------------------------------------------------------------
xgd  stop_residue vdd gd vdd vss cmux_gate
xd1  gd  d1  vdd vss cmux_pass
xd2  d1  d2  vdd vss cmux_pass
xd3  d2  d3  vdd vss cmux_pass
xd4  d3  residue_b vdd vss cmux_pass

* ------------------------------------------------------------------------------
* wire estimates, the same on each level of both paths
* ------------------------------------------------------------------------------
* leaves, 10 um
cg0  g0  vss 1.0f
cg1  g1  vss 1.0f
cg2  g2  vss 1.0f
cg3  g3  vss 1.0f
cg4  g4  vss 1.0f
cg5  g5  vss 1.0f
cg6  g6  vss 1.0f
cg7  g7  vss 1.0f
cg8  g8  vss 1.0f
cg9  g9  vss 1.0f
cg10 g10 vss 1.0f
cg11 g11 vss 1.0f
cgd  gd  vss 1.0f
* first level, 15 um
cn11 n11 vss 1.5f
cn8  n8  vss 1.5f
cn5  n5  vss 1.5f
cn2  n2  vss 1.5f
cx9  x9  vss 1.5f
cx6  x6  vss 1.5f
cx3  x3  vss 1.5f
cx0  x0  vss 1.5f
cd1  d1  vss 1.5f
* second level, 30 um
cn10 n10 vss 3.0f
cn7  n7  vss 3.0f
cn4  n4  vss 3.0f
cn1  n1  vss 3.0f
cd2  d2  vss 3.0f
* third level, 50 um to the middle of the line
cn9  n9  vss 5.0f
cn3  n3  vss 5.0f
cd3  d3  vss 5.0f
.ends cmux

* ------------------------------------------------------------------------------
* cdl_stage.sp  coarse delay line stage, two inverters
* ------------------------------------------------------------------------------

.subckt cdl_stage in out vdd vss
* The rising tap edge, which every decision and residue uses, runs through n1
* and p2; 2.0 um nfets and the 5.0 um p2 hold the stage-delay sigma near 0.1 LSB.
* p1 carries the falling edge and must keep it as fast as the rising one. With
* p1 at 2.0 um the fall lagged 29 ps a stage, so the stop-first output of the
* upper taps rose after their second edge and the residue left late.
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 is off in power-down, with the line resting low. At L = 0.17 the line
* leaks about 30 times less at ff_hot than at 0.15, and the extra width keeps t_c.
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.17 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate, 10 um of met1 between stages
cmid mid vss 1.0f
cout out vss 1.5f
.ends cdl_stage

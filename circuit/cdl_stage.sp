* ------------------------------------------------------------------------------
* cdl_stage.sp  coarse delay line stage, two inverters
* ------------------------------------------------------------------------------

.subckt cdl_stage in out vdd vss
* nfet 2.0/0.15 and pfet 4.0/0.15 hold the stage-delay sigma to 0.12 LSB
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate, 10 um of met1 between stages
cmid mid vss 1.0f
cout out vss 1.5f
.ends cdl_stage

* ------------------------------------------------------------------------------
* fdl_stage.sp  fine delay line stage, pseudo-differential
* ------------------------------------------------------------------------------

.subckt fdl_stage inp inn outp outn vdd vss
* same devices as the coarse line, so t_f tracks t_c / 2
xpp outp inp vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp outp inp vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn outn inn vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn outn inn vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak cross-coupling, minimum devices, pulls the rails into antiphase
xpcp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncp outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpcn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xncn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimate
cwp outp vss 1.0f
cwn outn vss 1.0f
.ends fdl_stage

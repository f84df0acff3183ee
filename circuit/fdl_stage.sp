* ------------------------------------------------------------------------------
* fdl_stage.sp  fine delay line stage, pseudo-differential
* ------------------------------------------------------------------------------

* Within a conversion inp falls and outp rises, while inn rises and outn falls.
* Every rail flips once a conversion and back at the clear, so each inverter is
* sized only for its conversion edge and its other device is minimum. This
* halves the gate load. The line alternates the rising rail by how the stages
* are connected, not by their devices.
.subckt fdl_stage inp inn outp outn vdd vss

* rising rail, pfet 0.18 long because it is off in power-down
xpp outp inp vdd vdd sky130_fd_pr__pfet_01v8 w=2.8  l=0.18 ad=0.812  as=0.812  pd=6.18 ps=6.18
xnp outp inp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* falling rail
xpn outn inn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn outn inn vss vss sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78

* Minimum cross-coupling pulls the rails into antiphase. Both pairs are needed,
* because without the devices that oppose each edge the two rails stay one
* inverter apart and the steps alternate between about 16 and 40 ps.
xpcp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncp outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cwp outp vss 1.0f
cwn outn vss 1.0f
.ends fdl_stage

* ------------------------------------------------------------------------------
* farb.sp  fine arbiter, NAND pair and output inverter
* ------------------------------------------------------------------------------

.subckt farb tap sample clear f vdd vss

* ------------------------------------------------------------------------------
* NAND arbiter, q1 falls when the tap wins
* ------------------------------------------------------------------------------
* The tap and the sample stay high from the decision until after the capture,
* so the pair holds its own result. It needs no filter or hold latch, and the
* clear pin is unused. Both inputs low at rest leave q1 and q2 high.
* input devices nfet 0.84 and pfet 0.42, about 1.3 fF on the line node
xp1a q1  tap    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1a q1  tap    s1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2a q2  sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2a q2  sample s2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Cross-coupled devices are standard-Vt. The pair has several ns before the
* capture, so a slow regeneration at ss_cold is harmless. The pfets are off at
* rest, so they are 0.18 long.
xp1b q1  q2     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1b s1  q2     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2b q2  q1     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2b s2  q1     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* output inverter, one capture flop and its wire, with a matching dummy on q2
* ------------------------------------------------------------------------------
xpfo f   q1     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfo f   q1     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdo fd  q2     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndo fd  q2     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cq1 q1 vss 0.3f
cq2 q2 vss 0.3f
.ends farb

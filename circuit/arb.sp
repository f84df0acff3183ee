* ------------------------------------------------------------------------------
* arb.sp  coarse arbiter with filter and hold latch
* ------------------------------------------------------------------------------

.subckt arb tap stop clear c cb sf vdd vss

* ------------------------------------------------------------------------------
* NAND arbiter, q1 falls when the tap wins
* ------------------------------------------------------------------------------
* input devices nfet 0.84 and pfet 0.42 keep the tap load near 1.5 fF
* Cross-coupled devices are low-Vt at 2.52 um. With standard devices the pair sits
* near threshold at ss_cold, where tau grew from 23 ps to 107 ps. Low-Vt brings it
* to 31 ps. They carry no leakage path at rest, with both inputs low.
xp1a q1  tap  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b q1  q2   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn1a q1  tap  s1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1b s1  q2   vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

xp2a q2  stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b q2  q1   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn2a q2  stop s2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2b s2  q1   vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* ------------------------------------------------------------------------------
* metastability filter
* ------------------------------------------------------------------------------
* Every pfet from here on is 0.18 long. Most of them are off in power-down,
* where a 0.15 pfet leaks about 40 nA/um at ff_hot and 0.18 about 40 times less.
* Those that pull the resolved edges up are 30 % wider to keep their speed.
* Each output rises only when its own NAND output is a threshold below the other, so
* both stay low while the pair hovers. The two halves are identical to avoid offset,
* and the pfets are minimum to keep load off q1 and q2.
xpft tf  q1   q2  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xnft tf  q1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfs sfr q2   q1  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xnfs sfr q2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first buffers, minimum, equal on both sides
xptb tfb tf   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xntb tfb tf   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsb sfb sfr  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsb sfb sfr  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second buffers, sf drives one cmux gate and its wire
xpto set tfb  vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.18 ad=0.3190 as=0.3190 pd=2.78 ps=2.78
xnto set tfb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpso sf  sfb  vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.6380 as=0.6380 pd=4.98 ps=4.98
xnso sf  sfb  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* hold latch, reset-dominant
* ------------------------------------------------------------------------------
* hold = NOR(clear, holdb), holdb = NOT(hold + set . clearb)
xpcl clearb clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xncl clearb clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xph1 h1   clear vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph2 hold holdb h1   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnh1 hold clear vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnh2 hold holdb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xpb1 h2    hold   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb2 holdb set    h2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb3 holdb clearb h2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb1 holdb hold   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2 holdb set    h3  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb3 h3    clearb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output drivers, each steers two tree gates and a wire to the logic
xpco c    holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.6380 as=0.6380 pd=4.98 ps=4.98
xnco c    holdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcb cb   hold  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xncb cb   hold  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimates
cq1 q1 vss 0.3f
cq2 q2 vss 0.3f
.ends arb

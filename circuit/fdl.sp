* ------------------------------------------------------------------------------
* fdl.sp  fine delay line and its sampling replica
* ------------------------------------------------------------------------------

.subckt fdl amp_a amp_b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 sample vdd vss

* rail drivers: the falling rail leads by one inverter until the
* cross-coupling of the two front dummies pulls the rails together
xai1 amp_a af    vdd vss fdl_invfall
xai2 af    ar    vdd vss fdl_invrise
xbi1 amp_b bf    vdd vss fdl_invfall
xbi2 bf    br    vdd vss fdl_invrise

* main line, stage ports: falling in, rising in, rising out, falling out
xad0  af     ar     adr0   adf0   vdd vss fdl_stage
xad1  adf0   adr0   adr1   adf1   vdd vss fdl_stage
xa0   adf1   adr1   tap0   af0    vdd vss fdl_stage
xa1   af0    tap0   tap1   af1    vdd vss fdl_stage
xa2   af1    tap1   tap2   af2    vdd vss fdl_stage
xa3   af2    tap2   tap3   af3    vdd vss fdl_stage
xa4   af3    tap3   tap4   af4    vdd vss fdl_stage
xa5   af4    tap4   tap5   af5    vdd vss fdl_stage
xa6   af5    tap5   tap6   af6    vdd vss fdl_stage
xa7   af6    tap6   tap7   af7    vdd vss fdl_stage
xa8   af7    tap7   tap8   af8    vdd vss fdl_stage
xa9   af8    tap8   tap9   af9    vdd vss fdl_stage
xa10  af9    tap9   tap10  af10   vdd vss fdl_stage
xa11  af10   tap10  tap11  af11   vdd vss fdl_stage
xa12  af11   tap11  tap12  af12   vdd vss fdl_stage
xa13  af12   tap12  tap13  af13   vdd vss fdl_stage
xa14  af13   tap13  tap14  af14   vdd vss fdl_stage
xa15  af14   tap14  tap15  af15   vdd vss fdl_stage
xa16  af15   tap15  tap16  af16   vdd vss fdl_stage
xa17  af16   tap16  tap17  af17   vdd vss fdl_stage
xa18  af17   tap17  tap18  af18   vdd vss fdl_stage
xa19  af18   tap18  tap19  af19   vdd vss fdl_stage
xa20  af19   tap19  tap20  af20   vdd vss fdl_stage
xa21  af20   tap20  tap21  af21   vdd vss fdl_stage
xa22  af21   tap21  tap22  af22   vdd vss fdl_stage
xa23  af22   tap22  tap23  af23   vdd vss fdl_stage
xa24  af23   tap23  tap24  af24   vdd vss fdl_stage
xa25  af24   tap24  tap25  af25   vdd vss fdl_stage
xa26  af25   tap25  tap26  af26   vdd vss fdl_stage
xa27  af26   tap26  tap27  af27   vdd vss fdl_stage
xa28  af27   tap27  tap28  af28   vdd vss fdl_stage
xa29  af28   tap28  tap29  af29   vdd vss fdl_stage
xa30  af29   tap29  tap30  af30   vdd vss fdl_stage
xa31  af30   tap30  tap31  af31   vdd vss fdl_stage
* end dummy loads tap 31 like every other tap
xae   af31   tap31  aer    aef    vdd vss fdl_stage

* Replica on amp_b. Its stages are smaller and carry no tap loads, so each
* is about 1.17 fine steps and uses two thirds of the charge of a line
* stage. The ratio holds within 1.5 % from ff_cold to ss_hot, which moves
* the sample by less than 0.3 of a fine step. The sample fires 12 stages
* after amp_b, near the middle of the fine span.
xbd0  bf     br     bdr0   bdf0   vdd vss fdl_rstage
xbd1  bdf0   bdr0   bdr1   bdf1   vdd vss fdl_rstage
xb0   bdf1   bdr1   br0    bf0    vdd vss fdl_rstage
xb1   bf0    br0    br1    bf1    vdd vss fdl_rstage
xb2   bf1    br1    br2    bf2    vdd vss fdl_rstage
xb3   bf2    br2    br3    bf3    vdd vss fdl_rstage
xb4   bf3    br3    br4    bf4    vdd vss fdl_rstage
xb5   bf4    br4    br5    bf5    vdd vss fdl_rstage
xb6   bf5    br5    br6    bf6    vdd vss fdl_rstage
xb7   bf6    br6    br7    bf7    vdd vss fdl_rstage
xb8   bf7    br7    br8    bf8    vdd vss fdl_rstage
xb9   bf8    br8    br9    bf9    vdd vss fdl_rstage

* the first sample inverter loads the last replica node like a next stage,
* the second drives 32 fine arbiters and about 40 fF of wire
xsb1 br9   sb_n   vdd vss fdl_rinvfall
xsb2 sb_n  sample vdd vss fdl_invsample
cw_sample sample vss 40f

.ends fdl

* ------------------------------------------------------------------------------
* inverters sized for one edge a conversion, as the stage rails
* ------------------------------------------------------------------------------
.subckt fdl_invfall a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
.ends fdl_invfall

.subckt fdl_invrise a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.8  l=0.18 ad=0.812  as=0.812  pd=6.18 ps=6.18
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fdl_invrise

.subckt fdl_invsample a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.18 ad=1.16   as=1.16   pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fdl_invsample

* replica stage, ports and orientation as fdl_stage
.subckt fdl_rstage inp inn outp outn vdd vss
xpp  outp inp  vdd vdd sky130_fd_pr__pfet_01v8 w=1.9  l=0.18 ad=0.551  as=0.551  pd=4.38 ps=4.38
xnp  outp inp  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn  outn inn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn  outn inn  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpcp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncp outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwp  outp vss 1.0f
cwn  outn vss 1.0f
.ends fdl_rstage

.subckt fdl_rinvfall a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends fdl_rinvfall

* Gate load equal to one fine arbiter input. Drains sit on the rails, so
* the load has no leakage path in power-down.
.subckt fdl_tapload a vdd vss
xp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn vss a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fdl_tapload

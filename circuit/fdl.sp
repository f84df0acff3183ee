* ------------------------------------------------------------------------------
* fdl.sp  fine delay line and its sampling replica
* ------------------------------------------------------------------------------

.subckt fdl amp_a amp_b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 sample vdd vss

* rail drivers: the complement rail leads by one inverter until the
* cross-coupling of the two front dummies pulls the rails together
xai1 amp_a an vdd vss fdl_inv
xai2 an ap vdd vss fdl_inv
xbi1 amp_b bn vdd vss fdl_inv
xbi2 bn bp vdd vss fdl_inv

* main line, tapped on the rising rail
xad0  ap     an     adp0   adn0   vdd vss fdl_stage
xad1  adp0   adn0   adp1   adn1   vdd vss fdl_stage
xa0  adp1   adn1   ap0    tap0   vdd vss fdl_stage
xa1  ap0    tap0   tap1   an1    vdd vss fdl_stage
xa2  tap1   an1    ap2    tap2   vdd vss fdl_stage
xa3  ap2    tap2   tap3   an3    vdd vss fdl_stage
xa4  tap3   an3    ap4    tap4   vdd vss fdl_stage
xa5  ap4    tap4   tap5   an5    vdd vss fdl_stage
xa6  tap5   an5    ap6    tap6   vdd vss fdl_stage
xa7  ap6    tap6   tap7   an7    vdd vss fdl_stage
xa8  tap7   an7    ap8    tap8   vdd vss fdl_stage
xa9  ap8    tap8   tap9   an9    vdd vss fdl_stage
xa10 tap9   an9    ap10   tap10  vdd vss fdl_stage
xa11 ap10   tap10  tap11  an11   vdd vss fdl_stage
xa12 tap11  an11   ap12   tap12  vdd vss fdl_stage
xa13 ap12   tap12  tap13  an13   vdd vss fdl_stage
xa14 tap13  an13   ap14   tap14  vdd vss fdl_stage
xa15 ap14   tap14  tap15  an15   vdd vss fdl_stage
xa16 tap15  an15   ap16   tap16  vdd vss fdl_stage
xa17 ap16   tap16  tap17  an17   vdd vss fdl_stage
xa18 tap17  an17   ap18   tap18  vdd vss fdl_stage
xa19 ap18   tap18  tap19  an19   vdd vss fdl_stage
xa20 tap19  an19   ap20   tap20  vdd vss fdl_stage
xa21 ap20   tap20  tap21  an21   vdd vss fdl_stage
xa22 tap21  an21   ap22   tap22  vdd vss fdl_stage
xa23 ap22   tap22  tap23  an23   vdd vss fdl_stage
xa24 tap23  an23   ap24   tap24  vdd vss fdl_stage
xa25 ap24   tap24  tap25  an25   vdd vss fdl_stage
xa26 tap25  an25   ap26   tap26  vdd vss fdl_stage
xa27 ap26   tap26  tap27  an27   vdd vss fdl_stage
xa28 tap27  an27   ap28   tap28  vdd vss fdl_stage
xa29 ap28   tap28  tap29  an29   vdd vss fdl_stage
xa30 tap29  an29   ap30   tap30  vdd vss fdl_stage
xa31 ap30   tap30  tap31  an31   vdd vss fdl_stage
xae0  tap31  an31   aep0   aen0   vdd vss fdl_stage
xae1  aep0   aen0   aep1   aen1   vdd vss fdl_stage

* idle rail of the main line carries the same tap load
xal0  ap0   vdd vss fdl_tapload
xal1  an1   vdd vss fdl_tapload
xal2  ap2   vdd vss fdl_tapload
xal3  an3   vdd vss fdl_tapload
xal4  ap4   vdd vss fdl_tapload
xal5  an5   vdd vss fdl_tapload
xal6  ap6   vdd vss fdl_tapload
xal7  an7   vdd vss fdl_tapload
xal8  ap8   vdd vss fdl_tapload
xal9  an9   vdd vss fdl_tapload
xal10 ap10  vdd vss fdl_tapload
xal11 an11  vdd vss fdl_tapload
xal12 ap12  vdd vss fdl_tapload
xal13 an13  vdd vss fdl_tapload
xal14 ap14  vdd vss fdl_tapload
xal15 an15  vdd vss fdl_tapload
xal16 ap16  vdd vss fdl_tapload
xal17 an17  vdd vss fdl_tapload
xal18 ap18  vdd vss fdl_tapload
xal19 an19  vdd vss fdl_tapload
xal20 ap20  vdd vss fdl_tapload
xal21 an21  vdd vss fdl_tapload
xal22 ap22  vdd vss fdl_tapload
xal23 an23  vdd vss fdl_tapload
xal24 ap24  vdd vss fdl_tapload
xal25 an25  vdd vss fdl_tapload
xal26 ap26  vdd vss fdl_tapload
xal27 an27  vdd vss fdl_tapload
xal28 ap28  vdd vss fdl_tapload
xal29 an29  vdd vss fdl_tapload
xal30 ap30  vdd vss fdl_tapload
xal31 an31  vdd vss fdl_tapload

* replica on amp_b: the sample fires 14 stages late, near the middle
* of the fine span, with the same stage and tap loads
xbd0  bp     bn     bdp0   bdn0   vdd vss fdl_stage
xbd1  bdp0   bdn0   bdp1   bdn1   vdd vss fdl_stage
xb0  bdp1   bdn1   bp0    bn0    vdd vss fdl_stage
xb1  bp0    bn0    bp1    bn1    vdd vss fdl_stage
xb2  bp1    bn1    bp2    bn2    vdd vss fdl_stage
xb3  bp2    bn2    bp3    bn3    vdd vss fdl_stage
xb4  bp3    bn3    bp4    bn4    vdd vss fdl_stage
xb5  bp4    bn4    bp5    bn5    vdd vss fdl_stage
xb6  bp5    bn5    bp6    bn6    vdd vss fdl_stage
xb7  bp6    bn6    bp7    bn7    vdd vss fdl_stage
xb8  bp7    bn7    bp8    bn8    vdd vss fdl_stage
xb9  bp8    bn8    bp9    bn9    vdd vss fdl_stage
xb10 bp9    bn9    bp10   bn10   vdd vss fdl_stage
xb11 bp10   bn10   bp11   bn11   vdd vss fdl_stage
xb12 bp11   bn11   bp12   bn12   vdd vss fdl_stage
xb13 bp12   bn12   bp13   bn13   vdd vss fdl_stage
xb14 bp13   bn13   bp14   bn14   vdd vss fdl_stage
xb15 bp14   bn14   bp15   bn15   vdd vss fdl_stage
xblp0  bp0   vdd vss fdl_tapload
xbln0  bn0   vdd vss fdl_tapload
xblp1  bp1   vdd vss fdl_tapload
xbln1  bn1   vdd vss fdl_tapload
xblp2  bp2   vdd vss fdl_tapload
xbln2  bn2   vdd vss fdl_tapload
xblp3  bp3   vdd vss fdl_tapload
xbln3  bn3   vdd vss fdl_tapload
xblp4  bp4   vdd vss fdl_tapload
xbln4  bn4   vdd vss fdl_tapload
xblp5  bp5   vdd vss fdl_tapload
xbln5  bn5   vdd vss fdl_tapload
xblp6  bp6   vdd vss fdl_tapload
xbln6  bn6   vdd vss fdl_tapload
xblp7  bp7   vdd vss fdl_tapload
xbln7  bn7   vdd vss fdl_tapload
xblp8  bp8   vdd vss fdl_tapload
xbln8  bn8   vdd vss fdl_tapload
xblp9  bp9   vdd vss fdl_tapload
xbln9  bn9   vdd vss fdl_tapload
xblp10 bp10  vdd vss fdl_tapload
xbln10 bn10  vdd vss fdl_tapload
xblp11 bp11  vdd vss fdl_tapload
xbln11 bn11  vdd vss fdl_tapload
xblp12 bp12  vdd vss fdl_tapload
xbln12 bn12  vdd vss fdl_tapload
xblp13 bp13  vdd vss fdl_tapload
xbln13 bn13  vdd vss fdl_tapload
xblp14 bp14  vdd vss fdl_tapload
xbln14 bn14  vdd vss fdl_tapload
xblp15 bp15  vdd vss fdl_tapload
xbln15 bn15  vdd vss fdl_tapload

* sample buffer drives 32 fine arbiters and about 40 fF of wire
xsb1 bp13 sb_n vdd vss fdl_inv
xsb2 sb_n sample vdd vss fdl_invx4
cw_sample sample vss 40f

.ends fdl

* 2/4 inverter, as in the line
.subckt fdl_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fdl_inv

* sample driver, four times the line inverter
.subckt fdl_invx4 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends fdl_invx4

* dummy load equal to one fine arbiter input
.subckt fdl_tapload a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends fdl_tapload

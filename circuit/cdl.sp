* ------------------------------------------------------------------------------
* cdl.sp  coarse delay line, 12 stages and end dummies
* ------------------------------------------------------------------------------

.subckt cdl start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vdd vss

* front dummy gives tap 0 a line-like input edge
xd0 start head vdd vss cdl_stage

x0  head  tap0  vdd vss cdl_stage
x1  tap0  tap1  vdd vss cdl_stage
x2  tap1  tap2  vdd vss cdl_stage
x3  tap2  tap3  vdd vss cdl_stage
x4  tap3  tap4  vdd vss cdl_stage
x5  tap4  tap5  vdd vss cdl_stage
x6  tap5  tap6  vdd vss cdl_stage
x7  tap6  tap7  vdd vss cdl_stage
x8  tap7  tap8  vdd vss cdl_stage
x9  tap8  tap9  vdd vss cdl_stage
x10 tap9  tap10 vdd vss cdl_stage
x11 tap10 tap11 vdd vss cdl_stage
x12 tap11 tap12 vdd vss cdl_stage

* end dummy loads tap 12 like every other tap
xe1 tap12 tail1 vdd vss cdl_stage

.ends cdl

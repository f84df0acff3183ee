* ------------------------------------------------------------------------------
* tdc_top.sp  converter macro with its pins
* ------------------------------------------------------------------------------


.subckt tdc_top vdda vddd vss ref stop pd rst_n trim0 trim1 trim2 trim3 trim4 trim5 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid ovr unr

xcore ref stop pd sleep trim0 trim1 trim2 trim3 trim4 trim5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 vdda vss tdc_core
xlogic ref pd rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid ovr unr sleep vddd vss tdc_logic

.ends tdc_top

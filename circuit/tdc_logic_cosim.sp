* ------------------------------------------------------------------------------
* tdc_logic_cosim.sp  logic as a compiled Icarus model in ngspice
* ------------------------------------------------------------------------------
.subckt tdc_logic
+ ref pd rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 f0 f1 f2 f3 f4 f5 f6 f7 f8
+ f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ f30 f31 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid ovr unr sleep vddd
+ vss

* ==============================================================================
* input bridges
* ==============================================================================
* One threshold at half of the vddd parameter. The inputs are read against
* ground, so vss must be the deck's ground.
ain [
+ ref pd rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 f0 f1 f2 f3 f4 f5 f6 f7 f8
+ f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ f30 f31
+ ] [
+ d_ref d_pd d_rst_n d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11
+ d_c12 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13
+ d_f14 d_f15 d_f16 d_f17 d_f18 d_f19 d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27
+ d_f28 d_f29 d_f30 d_f31
+ ] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* ==============================================================================
* logic
* ==============================================================================
* The image is found from the folder that ngspice runs in, so decks run from
* the repository root or link build/ into their run folder. ngspice lowers the
* case of the path. The 300 ps delay stands for the cells' clock-to-output.
* The shim carries 32 bits a port, so the image splits the 48 inputs in two.
acore [
+ d_ref d_pd d_rst_n d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11
+ d_c12 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13
+ d_f14 d_f15 d_f16 d_f17 d_f18 d_f19 d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27
+ d_f28 d_f29 d_f30 d_f31
+ ] [
+ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_valid d_ovr d_unr
+ d_sleep
+ ] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["build/logic/tdc_logic.vvp"]
+ delay=300p

* ==============================================================================
* output bridges
* ==============================================================================
* Levels follow the vddd parameter rather than the pin, and no supply current
* is drawn, so power is taken from the cell netlist instead.
aout [
+ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_valid d_ovr d_unr
+ d_sleep
+ ] [
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid ovr unr sleep
+ ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=40p t_fall=40p
.ends tdc_logic

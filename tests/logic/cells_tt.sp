* ------------------------------------------------------------------------------
* cells_tt.sp  synthesised logic on kit cells, one code at tt
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/logic/tdc_logic_cells.spice

.param vdd=1.8
.param vddd=1.8
.temp 27

* ==============================================================================
* supply and controls
* ==============================================================================
vsupply vddd 0 {vddd}
vref    ref  0 pulse(0 {vddd} 2n 100p 100p 15.525n 31.25n)
vrst    rst_n 0 pwl(0 0 1n 0 1.1n {vddd})

* ==============================================================================
* one pattern, held
* ==============================================================================
* Taps 0 to 6 before the stop and 21 fine ones give 16*6 + 21 - 8 = 109.
xlogic ref 0 rst_n
+ vddd vddd vddd vddd vddd vddd vddd 0 0 0 0 0 0
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd 0 0 0 0 0 0 0 0 0 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid ovr unr sleep vddd 0
+ tdc_logic

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(valid) v(ovr) v(unr) v(sleep) v(vddd)
tran 100p 72n
meas tran sleep_reset find v(sleep) at=0.5n
meas tran sleep_awake find v(sleep) at=25n
meas tran valid_first find v(valid) at=62n
meas tran valid_second find v(valid) at=72n
meas tran flag_ovr find v(ovr) at=72n
meas tran flag_unr find v(unr) at=72n
let half = v(vddd)[0] / 2
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let level = v(dout$bit)[length(time) - 1]
  if level > half
    let code = code + weight
  end
  let weight = weight * 2
end
echo "dout_code = $&code"
echo "expected_code = 109"
.endc
.end

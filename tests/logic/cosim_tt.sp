* ------------------------------------------------------------------------------
* cosim_tt.sp  two conversions through the d_cosim logic at tt
* ------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/tdc_logic_cosim.sp

.param vdd=1.8
.param vddd=1.8
.temp 27

* ==============================================================================
* supply and controls
* ==============================================================================
vsupply vddd 0 {vddd}
vref    ref  0 pulse(0 {vddd} 10n 100p 100p 15.525n 31.25n)
vrst    rst_n 0 pwl(0 0 5n 0 5.1n {vddd})

* ==============================================================================
* codes from the analog core
* ==============================================================================
* The first conversion has taps 0 to 6 and 21 fine ones (16*6 + 21 - 8 = 109).
* The second has taps 0 to 10 and 14 fine ones with a bubble at f13 and f14
* (16*10 + 14 - 8 = 166).
vc7 c7 0 pwl(0 0 77.5n 0 77.6n {vddd})
vc8 c8 0 pwl(0 0 77.5n 0 77.6n {vddd})
vc9 c9 0 pwl(0 0 77.5n 0 77.6n {vddd})
vc10 c10 0 pwl(0 0 77.5n 0 77.6n {vddd})
vf13 f13 0 pwl(0 {vddd} 77.5n {vddd} 77.6n 0)
vf14 f14 0 pwl(0 {vddd} 77.5n {vddd} 77.6n 0)
vf16 f16 0 pwl(0 {vddd} 77.5n {vddd} 77.6n 0)
vf17 f17 0 pwl(0 {vddd} 77.5n {vddd} 77.6n 0)
vf18 f18 0 pwl(0 {vddd} 77.5n {vddd} 77.6n 0)
vf19 f19 0 pwl(0 {vddd} 77.5n {vddd} 77.6n 0)
vf20 f20 0 pwl(0 {vddd} 77.5n {vddd} 77.6n 0)

xlogic ref 0 rst_n
+ vddd vddd vddd vddd vddd vddd vddd c7 c8 c9 c10 0 0
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd f13 f14 vddd f16
+ f17 f18 f19 f20 0 0 0 0 0 0 0 0 0 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid ovr unr sleep vddd 0
+ tdc_logic

* ==============================================================================
* loads
* ==============================================================================
cldout0 dout0 0 5f
cldout1 dout1 0 5f
cldout2 dout2 0 5f
cldout3 dout3 0 5f
cldout4 dout4 0 5f
cldout5 dout5 0 5f
cldout6 dout6 0 5f
cldout7 dout7 0 5f
clvalid valid 0 5f
clovr ovr 0 5f
clunr unr 0 5f
clsleep sleep 0 5f

.control
set num_threads=1
tran 20p 112n
meas tran sleep_reset find v(sleep) at=8n
meas tran sleep_awake find v(sleep) at=30n
meas tran valid_before find v(valid) at=70n
meas tran valid_first find v(valid) at=100n
meas tran valid_second find v(valid) at=110n
meas tran unr_first find v(unr) at=100n
meas tran ovr_second find v(ovr) at=110n
let half = v(vddd)[0] / 2
foreach when 100n 110n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(dout$bit) at=$when
    if level > half
      let code = code + weight
    end
    let weight = weight * 2
  end
  echo "code_at_$when = $&code"
end
echo "expected_at_100n = 109"
echo "expected_at_110n = 166"
.endc
.end

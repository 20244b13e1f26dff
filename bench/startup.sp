Channel start-up from supply ramp and reset release
.include $ROOT/circuit/rectifier.spice
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/host.spice

* supply ramps, then the host releases reset
VDD vdd 0 pwl(0 0 100u {vdd})
XREF vdd iref host_iref
VRANGE range 0 0
VRST rst_n 0 pwl(0 0 1m 0 1.00002m {vdd})
VSUPPLY supply 0 {vdd}

* mid trim codes
VDUTY5 duty5 0 {vdd}
VDELAY4 delay4 0 {vdd}

* audio input at rest through the host's 10 kOhm
VCM cm 0 0.9
RINP cm inp 10k
RINN cm inn 10k

* logic in Icarus
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huiband_logic.vvp"]
.model to_digital adc_bridge in_low=0.5 in_high=1.1
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model clock d_osc cntl_array=[-1 1] freq_array=[64k 64k]
ACLK 0 clk clock
AIN [rst_n range spike] [rst_d range_d spike_d] to_digital
ALOGIC [clk rst_d range_d spike_d] [triclk_d sqr_d valid_d c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] logic
AOUT [triclk_d sqr_d] [triclk sqr] to_analog

XCH vdd 0 inp inn iref range rst_n triclk sqr 0 0 0 0 0 duty5 0 0 0 0 delay4 spike rect channel

.control
set num_threads=1
save v(xch.triref) v(supply)
set release = 1e-3

* settle time in range A
tran 1u 12m 0 4u
meas tran final avg v(xch.triref) from=10m to=12m
let error = abs(v(xch.triref) - final)
meas tran last when error=2m cross=last
let settle_a = (last - $release) * 1e3
if settle_a < 0
  let settle_a = 0
end
echo "settle_a_ms = $&settle_a"

* settle time in range B
let vsup = v(supply)[0]
alter vrange dc = $&vsup
tran 0.5u 12m 0 2u
meas tran final avg v(xch.triref) from=10m to=12m
let error = abs(v(xch.triref) - final)
meas tran last when error=2m cross=last
let settle_b = (last - $release) * 1e3
if settle_b < 0
  let settle_b = 0
end
echo "settle_b_ms = $&settle_b"
.endc
.end

Channel logic in d_cosim with 400 MHz ring phases
* ============================================================================
* cosim_smoke.sp -- channel logic in d_cosim, 400 MHz phases
* ============================================================================

* Run from the project root, after build/cosim/cosim_top.so is built.
* Every valid code must be 256 (16 sixteenths x 400 MHz x 40 ns).

.param period=2.5n
.param first={period/32}

* clock and reset
Vclk clk   0 PULSE(0 1.2 20n 50p 50p 19.95n 40n)
Vrst rst_n 0 PWL(0 0 90n 0 90.05n 1.2)

* ring phases, each clk edge half-way between two phase edges
Vp0  p0  0 PULSE(0 1.2 {first + 0*period/16} 20p 20p {period/2 - 20p} {period})
Vp1  p1  0 PULSE(0 1.2 {first + 1*period/16} 20p 20p {period/2 - 20p} {period})
Vp2  p2  0 PULSE(0 1.2 {first + 2*period/16} 20p 20p {period/2 - 20p} {period})
Vp3  p3  0 PULSE(0 1.2 {first + 3*period/16} 20p 20p {period/2 - 20p} {period})
Vp4  p4  0 PULSE(0 1.2 {first + 4*period/16} 20p 20p {period/2 - 20p} {period})
Vp5  p5  0 PULSE(0 1.2 {first + 5*period/16} 20p 20p {period/2 - 20p} {period})
Vp6  p6  0 PULSE(0 1.2 {first + 6*period/16} 20p 20p {period/2 - 20p} {period})
Vp7  p7  0 PULSE(0 1.2 {first + 7*period/16} 20p 20p {period/2 - 20p} {period})
Vp8  p8  0 PULSE(0 1.2 {first + 8*period/16} 20p 20p {period/2 - 20p} {period})
Vp9  p9  0 PULSE(0 1.2 {first + 9*period/16} 20p 20p {period/2 - 20p} {period})
Vp10 p10 0 PULSE(0 1.2 {first + 10*period/16} 20p 20p {period/2 - 20p} {period})
Vp11 p11 0 PULSE(0 1.2 {first + 11*period/16} 20p 20p {period/2 - 20p} {period})
Vp12 p12 0 PULSE(0 1.2 {first + 12*period/16} 20p 20p {period/2 - 20p} {period})
Vp13 p13 0 PULSE(0 1.2 {first + 13*period/16} 20p 20p {period/2 - 20p} {period})
Vp14 p14 0 PULSE(0 1.2 {first + 14*period/16} 20p 20p {period/2 - 20p} {period})
Vp15 p15 0 PULSE(0 1.2 {first + 15*period/16} 20p 20p {period/2 - 20p} {period})

* logic
Ain    [rst_n clk p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0]
+      [drst dclk dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0] to_digital
Alogic [drst dclk dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0]
+      [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] channel
Aout   [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+      [valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog

* XSPICE bridges default to 1 ns of delay
.model to_digital adc_bridge (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge (out_low=0 out_high=1.2 out_undef=0.6 t_rise=10p t_fall=10p)
.model channel    d_cosim    (simulation="build/cosim/cosim_top.so")

.control
set num_threads=1
tran 10p 480n
let code = (1*v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9)) / 1.2
meas tran valid_330 find v(valid) at=330n
meas tran valid_370 find v(valid) at=370n
meas tran code_370  find code at=370n
meas tran code_410  find code at=410n
meas tran code_450  find code at=450n
echo code_valid_330 = $&valid_330
echo code_valid_370 = $&valid_370
echo code = $&code_370
echo code = $&code_410
echo code = $&code_450

* a failed measure leaves its name undefined and the product at 0
let passed = 0
let passed = (valid_330 lt 0.6) * (valid_370 gt 0.6) * (abs(code_370 - 256) lt 0.5)
let passed = passed * (abs(code_410 - 256) lt 0.5) * (abs(code_450 - 256) lt 0.5)
if passed eq 0
  echo cosim_smoke failed
  quit 1
end
echo cosim_smoke passed
quit 0
.endc

.end

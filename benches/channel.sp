* channel bench: full-scale ramp over 100 clocks, logic in d_cosim

* ============================================================================
* channel.sp -- whole channel with its logic, ramp of the input
* ============================================================================

.include ../cells/channel.spice
.include bridge.spice

.param vdd=1.2 vdda=3.3
.param tstart=0.4u tramp=4u

* supplies
Vdd   vdd  0 dc {vdd}
Vdda  vdda 0 dc {vdda}
Vbrg  vbrg 0 dc {vdd}

* bridge imbalance: -0.4 to 0.4 over 100 clocks
Vx    x 0 pwl(0 -0.4 {tstart} -0.4 {tstart + tramp} 0.4)
Xbrg  vbrg mid 0 x bridge

Xdut  mid p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda vdd 0 channel

* phase wiring and the logic's pins, p0 and p8 clock flops too
Cp0  p0  0 38f
Cp1  p1  0 27f
Cp2  p2  0 27f
Cp3  p3  0 27f
Cp4  p4  0 27f
Cp5  p5  0 27f
Cp6  p6  0 27f
Cp7  p7  0 27f
Cp8  p8  0 32f
Cp9  p9  0 27f
Cp10 p10 0 27f
Cp11 p11 0 27f
Cp12 p12 0 27f
Cp13 p13 0 27f
Cp14 p14 0 27f
Cp15 p15 0 27f

* ----------------------------------------------------------------------------
* Operating point hints
* ----------------------------------------------------------------------------

* Newton needs a start near the working point of the bias and both buffers
* at ss_cold, because their weak start-up leg is a fold for gmin and source
* stepping. These guide the solver only. The ring settles at its metastable
* point and leaves it within a few periods.
.nodeset v(xdut.vin)={0.3*vdd} v(xdut.vls)={0.575*vdd} v(xdut.tap)={0.575*vdd} v(xdut.ib_in)=1.76 v(xdut.ib_ls)=1.76
.nodeset v(xdut.xbias.vbn)=0.955 v(xdut.xbias.vbp)=1.75 v(xdut.xbias.su)=0.005 v(xdut.xbias.ns)=0.119
.nodeset v(xdut.xinput.n1)={1.14 - 0.39*0.3} v(xdut.xinput.nd)=0.873 v(xdut.xinput.tail)={1.46 + 0.8*0.3}
.nodeset v(xdut.xlevel.n1)={0.86 + 0.2*0.3} v(xdut.xlevel.nd)=0.873 v(xdut.xlevel.tail)=1.86

* Any event-driven instance in the deck, even the input bridge alone, holds
* the steps near 60 ps and rejects about a quarter of them, whatever the
* maximum step. The row counts whole codes, so the deck runs at reltol 1e-2,
* which takes a third of the Newton iterations off a run at 5e-3. KLU takes
* 12% off a run of the extracted core at ff_cold.
.option method=trap reltol=1e-2 klu

* 25 MHz clock and reset, 0.5 ns edges through 100 Ohm
Vclk  clks 0 pulse(0 {vdd} 0 0.5n 0.5n 19.5n 40n)
Rclk  clks clk 100
Cclk  clk 0 20f
Vrst  rsts 0 pwl(0 0 200n 0 200.5n {vdd})
Rrst  rsts rst_n 100
Crst  rst_n 0 20f

* logic in co-simulation
Ain   [rst_n clk p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0]
+     [drst dclk d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] sense
Alog  [drst dclk d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+     [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] null logic
Aout  [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+     [code_valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] drive

.model sense adc_bridge(in_low={vdd/2 - 1m} in_high={vdd/2 + 1m} rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model logic d_cosim simulation="$ROOT/build/cosim/cosim_top.so"

* The last clock period inside the ramp ends at 4.36 us, so the run ends
* there. The logic's event nodes are not kept, since only the bridged codes
* are written.
.control
set num_threads=1
esave none
save clk code_valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 100p 4.37u
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(code_valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end

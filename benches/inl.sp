ring frequency against the bridge input, seventeen steps
* ============================================================================
* inl.sp -- input to frequency of the channel, seventeen steps
* ============================================================================

.include ../cells/channel.spice

* supplies
VDD   vdd    0 {vdd}
VDDA  vdda   0 {vdda}

* ----------------------------------------------------------------------------
* Bridge model, 10 kOhm arms as a Thevenin source through 5 kOhm
* ----------------------------------------------------------------------------

* 0.3 VDD for the 200 ns preset, then k = 0.3 + 0.025 n for n = 0 to 16,
* 200 ns a step with 1 ns edges. Node bridge is the programmed midpoint.
Vbr   bridge 0 pwl(
+  0     {0.300*vdd}  200n  {0.300*vdd}
+  400n  {0.300*vdd}  401n  {0.325*vdd}  600n  {0.325*vdd}  601n  {0.350*vdd}
+  800n  {0.350*vdd}  801n  {0.375*vdd}  1000n {0.375*vdd}  1001n {0.400*vdd}
+  1200n {0.400*vdd}  1201n {0.425*vdd}  1400n {0.425*vdd}  1401n {0.450*vdd}
+  1600n {0.450*vdd}  1601n {0.475*vdd}  1800n {0.475*vdd}  1801n {0.500*vdd}
+  2000n {0.500*vdd}  2001n {0.525*vdd}  2200n {0.525*vdd}  2201n {0.550*vdd}
+  2400n {0.550*vdd}  2401n {0.575*vdd}  2600n {0.575*vdd}  2601n {0.600*vdd}
+  2800n {0.600*vdd}  2801n {0.625*vdd}  3000n {0.625*vdd}  3001n {0.650*vdd}
+  3200n {0.650*vdd}  3201n {0.675*vdd}  3400n {0.675*vdd}  3401n {0.700*vdd}
+  3600n {0.700*vdd})
Rbr   bridge mid 5k

* ----------------------------------------------------------------------------
* Channel and the logic's load on each phase
* ----------------------------------------------------------------------------

Xdut  mid p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda vdd 0 channel

* 25 fF of wiring and a flip-flop D input each
XCw0  p0  0 cparasitic c=25f
XCw1  p1  0 cparasitic c=25f
XCw2  p2  0 cparasitic c=25f
XCw3  p3  0 cparasitic c=25f
XCw4  p4  0 cparasitic c=25f
XCw5  p5  0 cparasitic c=25f
XCw6  p6  0 cparasitic c=25f
XCw7  p7  0 cparasitic c=25f
XCw8  p8  0 cparasitic c=25f
XCw9  p9  0 cparasitic c=25f
XCw10 p10 0 cparasitic c=25f
XCw11 p11 0 cparasitic c=25f
XCw12 p12 0 cparasitic c=25f
XCw13 p13 0 cparasitic c=25f
XCw14 p14 0 cparasitic c=25f
XCw15 p15 0 cparasitic c=25f
XCd0  p0  0 cparasitic c=2f
XCd1  p1  0 cparasitic c=2f
XCd2  p2  0 cparasitic c=2f
XCd3  p3  0 cparasitic c=2f
XCd4  p4  0 cparasitic c=2f
XCd5  p5  0 cparasitic c=2f
XCd6  p6  0 cparasitic c=2f
XCd7  p7  0 cparasitic c=2f
XCd8  p8  0 cparasitic c=2f
XCd9  p9  0 cparasitic c=2f
XCd10 p10 0 cparasitic c=2f
XCd11 p11 0 cparasitic c=2f
XCd12 p12 0 cparasitic c=2f
XCd13 p13 0 cparasitic c=2f
XCd14 p14 0 cparasitic c=2f
XCd15 p15 0 cparasitic c=2f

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

* ----------------------------------------------------------------------------
* Step control in the measuring windows
* ----------------------------------------------------------------------------

* Three sines of frequency pace on small capacitors, switched on from 2 ns
* before each window to its end, hold the steps there near a length that
* their own truncation error sets, while the tran line's limit covers the
* settling half of each step. Three phases keep the step within 12% of its
* mean. pace = 0 leaves every step to the tran line. At 5.2 GHz the windows
* run near 30 ps, which keeps the INL within 0.07% of span of the converged
* reference at every corner, at 42% of the CPU time of a 10 ps step (window
* study, section 12).
.param pace=5.2g
Vwindow window 0 pulse(0 1 297n 1n 1n 102n 200n)
Bpace1  pace1  0 V = v(window) * sin(2*pi*pace*time)
Bpace2  pace2  0 V = v(window) * sin(2*pi*pace*time + 2*pi/3)
Bpace3  pace3  0 V = v(window) * sin(2*pi*pace*time + 4*pi/3)
Cpace1  pace1  0 1p
Cpace2  pace2  0 1p
Cpace3  pace3  0 1p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Trapezoidal steps, because gear's damping costs more accuracy per step on
* the ring. KLU gives the same figures about 1.2 times faster.
.options method=trap reltol=1e-3 klu

.control
set num_threads=1
save p0 bridge xdut.vin xdut.vls xdut.xcore.ctl8 xdut.xcore.ctl7 xdut.xcore.vleg
tran 50p 3.6u
let vin  = v(xdut.vin)
let vls  = v(xdut.vls)
let ctl8 = v(xdut.xcore.ctl8)
let ctl7 = v(xdut.xcore.ctl7)
let vleg = v(xdut.xcore.vleg)
set wr_singlescale
set wr_vecnames
wrdata wave.txt p0 bridge vin vls ctl8 ctl7 vleg
rusage time tranpoints traniter
.endc

.end

ring frequency against the bridge input, every stage on the input
* ============================================================================
* inl_baseline.sp -- input to frequency without the ladder
* ============================================================================

.include ../cells/bias.spice
.include ../cells/buffer.spice
.include ../cells/divider.spice
.include ../cells/ring.spice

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
* Channel as cells/channel.spice, the ring in place of the core
* ----------------------------------------------------------------------------

* Every stage takes the buffered input, so this is the converter without its
* preweighting ladder.

Xbias    vdda 0 ib_in ib_ls bias
Xinput   mid  vin vin ib_in vdda vdd 0 buffer
Xlevel   tap  vls vls ib_ls vdda vdd 0 buffer
Xdivider vdd  0 tap divider
Xring    vin vin vin vin vin vin vin vin vls
+        p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd 0 ring

* buffer outputs to the core, 150 um of Metal2 each
XCwin    vin  0 cparasitic c=15f
XCwls    vls  0 cparasitic c=15f

* phase loads, 25 fF of wiring and a flip-flop D input each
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

* As in inl.sp, these guide Newton only, and the ring leaves its metastable
* point by itself.
.nodeset v(vin)={0.3*vdd} v(vls)={0.575*vdd} v(tap)={0.575*vdd} v(ib_in)=1.76 v(ib_ls)=1.76
.nodeset v(xbias.vbn)=0.955 v(xbias.vbp)=1.75 v(xbias.su)=0.005 v(xbias.ns)=0.119
.nodeset v(xinput.n1)={1.14 - 0.39*0.3} v(xinput.nd)=0.873 v(xinput.tail)={1.46 + 0.8*0.3}
.nodeset v(xlevel.n1)={0.86 + 0.2*0.3} v(xlevel.nd)=0.873 v(xlevel.tail)=1.86

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Trapezoidal steps at a relative tolerance of 1e-3 run the ring slow by
* about the same fraction at every step, which the best-fit line takes up.
.options method=trap reltol=1e-3

.control
set num_threads=1
save p0 bridge vin vls
tran 50p 3.6u
set wr_singlescale
set wr_vecnames
wrdata wave.txt p0 bridge vin vls
.endc

.end

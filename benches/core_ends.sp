ring frequency of the core alone at both ends of the input range

* ============================================================================
* core_ends.sp -- core frequency at 0.3 and 0.7 VDD
* ============================================================================

.include ../cells/core.spice
.include ../cells/divider.spice

.param vdd=1.2 ratio=0.5

VDD   vdd  0 {vdd}

* The level source takes its ratio from an operating point of the divider
* cell before the run, so the bench follows every change of the divider.
Xdivider vdd 0 tap divider

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* The buffers of the channel stand in here as 5 kOhm in parallel with
* 50 uH. Their closed-loop output is near 0 Ohm at DC and several kOhm above
* their 10 to 30 MHz unity-gain frequency, where the ring's kicks land. A
* plain 5 kOhm would carry the ladder's DC current and take about a fifth
* off vin - vls at the core.
Vin   source 0 pwl(0 {0.3*vdd}  200n {0.3*vdd}  201n {0.7*vdd})
Rin   source vin 5k
Lin   source vin 50u
Vls   level  0 {ratio*vdd}
Rls   level  vls 5k
Lls   level  vls 50u

Xcore vin vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd 0 core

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
* Start of the ring
* ----------------------------------------------------------------------------

* The operating point is the latched common-mode state, and a 1 mV
* imbalance on stage 1 stands in for noise.
.nodeset v(xcore.xring.a1)=0 v(xcore.xring.b1)=0 v(xcore.xring.a2)={vdd} v(xcore.xring.b2)={vdd}
.nodeset v(xcore.xring.a3)=0 v(xcore.xring.b3)=0 v(xcore.xring.a4)={vdd} v(xcore.xring.b4)={vdd}
.nodeset v(xcore.xring.a5)=0 v(xcore.xring.b5)=0 v(xcore.xring.a6)={vdd} v(xcore.xring.b6)={vdd}
.nodeset v(xcore.xring.a7)=0 v(xcore.xring.b7)=0 v(xcore.xring.a8)={vdd} v(xcore.xring.b8)={vdd}
.ic v(xcore.xring.b1)=1m

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* 0.3 VDD until 200 ns, 0.7 VDD after. Each end is measured over the periods
* that follow 80 ns of settling, four periods at each.
.options method=trap reltol=3e-4
.save v(p0) v(tap) v(vdd)

* The measures run in the control section, because ngspice in batch mode
* repeats netlist measures after the last command and fails on the second
* pass once the deck has been reset.
.control
set num_threads=1

* level ratio of the divider
op
let ratio = v(tap) / v(vdd)
echo level_ratio = $&ratio
alterparam ratio = $&ratio
reset

* both ends of the range
tran 50p 340n
let half = v(vdd)[0] / 2
meas tran low_period  trig v(p0) val=$&half td=120n rise=1 targ v(p0) val=$&half td=120n rise=5
meas tran high_period trig v(p0) val=$&half td=280n rise=1 targ v(p0) val=$&half td=280n rise=5
let f_min_mhz = 4 / low_period / 1e6
let f_max_mhz = 4 / high_period / 1e6
echo f_min_mhz = $&f_min_mhz
echo f_max_mhz = $&f_max_mhz
rusage time
.endc

.end

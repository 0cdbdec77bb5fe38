* start-up bench: supplies ramp together, then the ring from its latched state

* ============================================================================
* startup.sp -- bias and ring start-up, latched common-mode runs
* ============================================================================

.include ../cells/bias.spice
.include ../cells/buffer.spice
.include ../cells/divider.spice
.include ../cells/core.spice
.include bridge.spice

.param vdd=1.2 vdda=3.3
.param ramp=10u held=0 x=-0.4

* ----------------------------------------------------------------------------
* Supplies and bridge
* ----------------------------------------------------------------------------

* Both supplies ramp from 0 in the first run. With held=1 they stand at
* their full value from the start.
Vdd   vdd  0 pwl(0 {held * vdd}  {ramp} {vdd})
Vdda  vdda 0 pwl(0 {held * vdda} {ramp} {vdda})
Vx    x    0 {x}
Xbrg  vdd mid 0 x bridge

* ----------------------------------------------------------------------------
* Channel, wired as cells/channel.spice, with ammeters on the bias outputs
* ----------------------------------------------------------------------------

Xbias    vdda 0 ib_in_meter ib_ls_meter bias
Vmin     ib_in ib_in_meter 0
Vmls     ib_ls ib_ls_meter 0
Xinput   mid vin vin ib_in vdda vdd 0 buffer
Xlevel   tap vls vls ib_ls vdda vdd 0 buffer
Xdivider vdd 0 tap divider
Xcore    vin vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd 0 core
XCwin    vin 0 cparasitic c=15f
XCwls    vls 0 cparasitic c=15f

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
* Initial state of the ring
* ----------------------------------------------------------------------------

* Common mode latched: both outputs of a stage equal, alternating from stage
* to stage. Stage 1 carries a 1 mV imbalance in place of noise, and nothing
* else breaks the symmetry. In the ramp run (held=0) every node starts at 0
* with the supplies.
.ic v(xcore.xring.a1)={held * 0}          v(xcore.xring.b1)={held * 1m}
.ic v(xcore.xring.a2)={held * vdd}        v(xcore.xring.b2)={held * vdd}
.ic v(xcore.xring.a3)={held * 0}          v(xcore.xring.b3)={held * 0}
.ic v(xcore.xring.a4)={held * vdd}        v(xcore.xring.b4)={held * vdd}
.ic v(xcore.xring.a5)={held * 0}          v(xcore.xring.b5)={held * 0}
.ic v(xcore.xring.a6)={held * vdd}        v(xcore.xring.b6)={held * vdd}
.ic v(xcore.xring.a7)={held * 0}          v(xcore.xring.b7)={held * 0}
.ic v(xcore.xring.a8)={held * vdd}        v(xcore.xring.b8)={held * vdd}

* ----------------------------------------------------------------------------
* Operating point hints
* ----------------------------------------------------------------------------

* In the latched runs Newton needs a start near the working point of the
* bias and both buffers at ss_cold, because their weak start-up leg is a
* fold for gmin and source stepping. These guide the solver only. In the ramp
* run (held=0) they are 0, as the supplies are.
.param k={(1 + x) / 2}
.nodeset v(vin)={held*k*vdd} v(vls)={held*0.575*vdd} v(tap)={held*0.575*vdd} v(ib_in)={held*1.76} v(ib_ls)={held*1.76}
.nodeset v(xbias.vbn)={held*0.955} v(xbias.vbp)={held*1.75} v(xbias.su)={held*0.005} v(xbias.ns)={held*0.119}
.nodeset v(xinput.n1)={held*(1.14 - 0.39*k)} v(xinput.nd)={held*0.873} v(xinput.tail)={held*(1.46 + 0.8*k)}
.nodeset v(xlevel.n1)={held*(0.86 + 0.2*k)} v(xlevel.nd)={held*0.873} v(xlevel.tail)={held*1.86}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Trapezoidal steps at reltol 2e-3, with steps of at most 0.3 ns in the ramp
* run and 100 ps in the latched runs, where the step control sets them anyway
* once the ring runs. These runs only ask when the ring runs and the bias
* settles. A latched run of 0.6 us can show a start anywhere within the
* 0.5 us that the row allows. Looser settings stop the ramp run at "timestep
* too small" on node mid once the ring runs: reltol 5e-3 at ff_cold, and
* steps of 0.5 ns at ss, -40 C, 1.32 V.
.option method=trap reltol=2e-3 klu

.control
set num_threads=1
save p0 vdd vin vls i(vmin) i(vmls)
set wr_singlescale
set wr_vecnames

* supplies ramp together, input at the bottom of the range
* The ramp run pauses 100 ns after the ramp. A ring that rises at least ten
* times in those 100 ns (100 MHz, the lowest frequency of the window) has
* started, so the run ends there. Any other run goes on to 10.6 us, and the
* post script judges the record either way.
stop when time > 10.1u
tran 1n 10.6u 0 0.3n
delete all
let points = length(time)
let high = v(p0) gt 0.5 * v(vdd)
let rises = high[1,points-1] gt high[0,points-2]
let after = time[1,points-1] gt 10u
let count = mean(rises * after) * (points - 1)
if count lt 10
  resume
end
wrdata ramp.txt v(p0) v(vdd) v(vin) v(vls) i(vmin) i(vmls)

* latched common mode at full supply, input at each end
alterparam held=1
reset
tran 100p 0.6u
wrdata latched_low.txt v(p0)

alterparam x=0.4
reset
tran 100p 0.6u
wrdata latched_high.txt v(p0)
.endc
.end

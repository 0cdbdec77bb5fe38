core at seventeen dc input steps
* ============================================================================
* core_steps.sp -- whole core stepped over the input range
* ============================================================================

* The run folder supplies header.sp, candidate.sp (the level select as
* vls_ratio) and any variant of a core cell, which it finds ahead of cells/.
* The ring starts at 0.175 VDD and runs 200 ns while the leg filter forgets
* the start. The input then climbs in steps of 0.025 VDD and 40 ns, and the
* 17 steps from 0.3 to 0.7 VDD are measured. Each step is still settling by
* a few tenths of a percent when it is measured, and the tail of that
* settling adds up over several earlier steps, so four unmeasured steps go
* first and every measured step has the same history.

.include header.sp
.include candidate.sp
.include core.spice

Vdd   vdd  0 {vdd}
Vls   lss  0 {vls_ratio*vdd}
Rls   lss  vls 100
Rin   ins  vin 100
Vin   ins  0 pwl(
+  0 {0.175*vdd}  200n {0.175*vdd}  201n {0.200*vdd}  240n {0.200*vdd}
+  241n {0.225*vdd}  280n {0.225*vdd}  281n {0.250*vdd}  320n {0.250*vdd}
+  321n {0.275*vdd}  360n {0.275*vdd}  361n {0.300*vdd}  400n {0.300*vdd}
+  401n {0.325*vdd}  440n {0.325*vdd}  441n {0.350*vdd}  480n {0.350*vdd}
+  481n {0.375*vdd}  520n {0.375*vdd}  521n {0.400*vdd}  560n {0.400*vdd}
+  561n {0.425*vdd}  600n {0.425*vdd}  601n {0.450*vdd}  640n {0.450*vdd}
+  641n {0.475*vdd}  680n {0.475*vdd}  681n {0.500*vdd}  720n {0.500*vdd}
+  721n {0.525*vdd}  760n {0.525*vdd}  761n {0.550*vdd}  800n {0.550*vdd}
+  801n {0.575*vdd}  840n {0.575*vdd}  841n {0.600*vdd}  880n {0.600*vdd}
+  881n {0.625*vdd}  920n {0.625*vdd}  921n {0.650*vdd}  960n {0.650*vdd}
+  961n {0.675*vdd}  1000n {0.675*vdd}  1001n {0.700*vdd}  1040n {0.700*vdd}
+  1060n {0.700*vdd})

Xcore vin vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd 0 core

* phase loads, wiring and a flip-flop input each
XCl0  p0  0 cparasitic c=27f
XCl1  p1  0 cparasitic c=27f
XCl2  p2  0 cparasitic c=27f
XCl3  p3  0 cparasitic c=27f
XCl4  p4  0 cparasitic c=27f
XCl5  p5  0 cparasitic c=27f
XCl6  p6  0 cparasitic c=27f
XCl7  p7  0 cparasitic c=27f
XCl8  p8  0 cparasitic c=27f
XCl9  p9  0 cparasitic c=27f
XCl10 p10 0 cparasitic c=27f
XCl11 p11 0 cparasitic c=27f
XCl12 p12 0 cparasitic c=27f
XCl13 p13 0 cparasitic c=27f
XCl14 p14 0 cparasitic c=27f
XCl15 p15 0 cparasitic c=27f

* differential start, so no run waits on the common-mode latch
.ic v(xcore.xring.a1)={vdd} v(xcore.xring.b1)=0 v(xcore.xring.a2)={vdd} v(xcore.xring.b2)=0

.control
save v(p0) v(xcore.vleg) v(vls)
tran 40p 1060n
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(p0)
wrdata legs.txt v(xcore.vleg) v(vls)
rusage time
.endc

.end

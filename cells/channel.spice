* ============================================================================
* channel.spice -- bias, buffers, divider and core of the channel
* ============================================================================

.include bias.spice
.include buffer.spice
.include divider.spice
.include core.spice

.subckt channel mid p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda vdd vss

Xbias   vdda vss ib_in ib_ls bias

* input and level buffers at unity gain
Xinput  mid vin vin ib_in vdda vdd vss buffer
Xlevel  tap vls vls ib_ls vdda vdd vss buffer
Xdiv    vdd vss tap divider

Xcore   vin vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd vss core

* buffer outputs to the core, 150 um of Metal2 each
XCwin   vin vss cparasitic c=15f
XCwls   vls vss cparasitic c=15f

.ends channel

* ============================================================================
* core.spice -- preweighting ladder and ring
* ============================================================================

.include ladder.spice
.include ring.spice

.subckt core vin vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd vss

Xladder vin vls ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 vss ladder

* stage 8 takes the input itself
Xring   ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 vin vls
+       p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd vss ring

.ends core

* ============================================================================
* core.spice -- preweighting ladder, ring and their decoupling
* ============================================================================

* The buffers' outputs carry no capacitor inside their loops. The kicks of
* the ring are held instead behind the ladder's series units (ctl8, ctl7) and
* behind a long resistor on the leg gates, which carry no DC.

.include ladder.spice
.include ring.spice

.subckt core vin vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd vss

Xladder vin vls ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 vss ladder

Xring   ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 vleg
+       p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd vss ring

* leg gate filter, five units in series
XRg1  vls  g1   vss rppd w=1u l=77u b=0    $ 100 kOhm in all, with Cg and the leg gates a corner below 1 MHz
XRg2  g1   g2   vss rppd w=1u l=77u b=0
XRg3  g2   g3   vss rppd w=1u l=77u b=0
XRg4  g3   g4   vss rppd w=1u l=77u b=0
XRg5  g4   vleg vss rppd w=1u l=77u b=0
XCg   vleg vss  cap_cmim w=26u l=26u       $ 1 pF

* upper ladder nodes
XC8   ctl8 vss  cap_cmim w=18u l=18u       $ 0.5 pF, 5 ns through the 10 kOhm of the node
XC7   ctl7 vss  cap_cmim w=18u l=18u

.ends core

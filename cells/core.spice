* ============================================================================
* core.spice -- preweighting ladder, ring and their decoupling
* ============================================================================

* The buffers' outputs carry no capacitor inside their loops. The kicks of
* the ring are held instead behind the ladder's units and behind a resistor
* on the leg gates, which carry no DC. Every ladder node gets a capacitor,
* because a starving gate on a bare ladder node (10 to 13 kOhm) follows its
* drain through the channel capacitance and runs the ring 13% faster than a
* stiff control does, by an amount that any wiring or driver change moves.
* The leg resistor is kept short. The mean gate charge of the legs moves
* whenever the ring starts or changes frequency, and vleg returns to vls only
* at the filter's time constant, which must be well inside one 200 ns step.

.include ladder.spice
.include ring.spice

.subckt core vin vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd vss

Xladder vin vls ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 vss ladder

Xring   ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 vleg
+       p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd vss ring

* leg gate filter
XRg   vls  vleg vss rppd w=1u l=77u b=0    $ one unit, about 60 ns with Cg and the sixteen leg gates
XCg   vleg vss  cap_cmim w=26u l=26u       $ 1 pF, 5 MHz corner with the unit

* ladder nodes
XC8   ctl8 vss  cap_cmim w=18u l=18u       $ 0.5 pF, 5 ns through the 10 kOhm of the node
XC7   ctl7 vss  cap_cmim w=18u l=18u
XC6   ctl6 vss  cap_cmim w=18u l=18u
XC5   ctl5 vss  cap_cmim w=18u l=18u
XC4   ctl4 vss  cap_cmim w=18u l=18u
XC3   ctl3 vss  cap_cmim w=18u l=18u
XC2   ctl2 vss  cap_cmim w=18u l=18u
XC1   ctl1 vss  cap_cmim w=18u l=18u

.ends core

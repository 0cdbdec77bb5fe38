* ============================================================================
* ring.spice -- eight-stage ring with sixteen phase buffers
* ============================================================================

* Every stage follows its input (outp with inp), and the closure from stage 8
* back to stage 1 is crossed, so the differential loop inverts once. Node a(k)
* is outp of stage k and b(k) its outn. p(k) buffers a(k+1) and p(k+8)
* buffers b(k+1), so p(k) rises k/16 of a period after p0 at mid-scale, where
* every stage has the same control. Elsewhere the ladder gives the stages
* unequal delays and the phase spacing follows them.

.include delay_cell.spice
.include phase_buffer.spice

.subckt ring ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 vls
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd vss

* stages
X1   b8  a8  a1  b1  ctl1 vls vdd vss delay_cell  $ crossed closure
X2   a1  b1  a2  b2  ctl2 vls vdd vss delay_cell
X3   a2  b2  a3  b3  ctl3 vls vdd vss delay_cell
X4   a3  b3  a4  b4  ctl4 vls vdd vss delay_cell
X5   a4  b4  a5  b5  ctl5 vls vdd vss delay_cell
X6   a5  b5  a6  b6  ctl6 vls vdd vss delay_cell
X7   a6  b6  a7  b7  ctl7 vls vdd vss delay_cell
X8   a7  b7  a8  b8  ctl8 vls vdd vss delay_cell

* phase buffers
XB0   a1  p0   vdd vss phase_buffer
XB1   a2  p1   vdd vss phase_buffer
XB2   a3  p2   vdd vss phase_buffer
XB3   a4  p3   vdd vss phase_buffer
XB4   a5  p4   vdd vss phase_buffer
XB5   a6  p5   vdd vss phase_buffer
XB6   a7  p6   vdd vss phase_buffer
XB7   a8  p7   vdd vss phase_buffer
XB8   b1  p8   vdd vss phase_buffer
XB9   b2  p9   vdd vss phase_buffer
XB10  b3  p10  vdd vss phase_buffer
XB11  b4  p11  vdd vss phase_buffer
XB12  b5  p12  vdd vss phase_buffer
XB13  b6  p13  vdd vss phase_buffer
XB14  b7  p14  vdd vss phase_buffer
XB15  b8  p15  vdd vss phase_buffer

.ends ring

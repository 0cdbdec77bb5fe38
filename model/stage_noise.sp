delay cell noise at its crossing, for the jitter estimate
* ============================================================================
* stage_noise.sp -- delay cell noise and crossing slope, schematic
* ============================================================================

* The core is simulated from its extraction, so the delay cell's schematic
* comes from the project here. Neither the cell nor the ring is in the
* signoff netlist.
.include @HEADER@
.include @ROOT@/cells/ring.spice

.param vtrip=0.6
.param ctlmid={0.575*vdd + (0.5 - 0.575)*vdd*(1 - 1/256)/8}

* supplies and controls, the mean ladder node at a mid-scale input
VDD   vdd  0 {vdd}
Vctl  ctl  0 {ctlmid}
Vls   vls  0 {0.575*vdd}

* ----------------------------------------------------------------------------
* Ring at mid-scale, for the crossing point and slope
* ----------------------------------------------------------------------------

Xring ctl ctl ctl ctl ctl ctl ctl ctl vls
+     q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 ring

XCq0  q0  0 cparasitic c=27f
XCq1  q1  0 cparasitic c=27f
XCq2  q2  0 cparasitic c=27f
XCq3  q3  0 cparasitic c=27f
XCq4  q4  0 cparasitic c=27f
XCq5  q5  0 cparasitic c=27f
XCq6  q6  0 cparasitic c=27f
XCq7  q7  0 cparasitic c=27f
XCq8  q8  0 cparasitic c=27f
XCq9  q9  0 cparasitic c=27f
XCq10 q10 0 cparasitic c=27f
XCq11 q11 0 cparasitic c=27f
XCq12 q12 0 cparasitic c=27f
XCq13 q13 0 cparasitic c=27f
XCq14 q14 0 cparasitic c=27f
XCq15 q15 0 cparasitic c=27f

* ----------------------------------------------------------------------------
* One stage held at the crossing, loaded as in the ring
* ----------------------------------------------------------------------------

Vp    dp   0 dc {vtrip} ac 1
Vn    dn   0 dc {vtrip}
Xcell dp dn op on ctl vls vdd 0 delay_cell
Xnext op on np nn ctl vls vdd 0 delay_cell
Xbp   op qp vdd 0 phase_buffer
Xbn   on qn vdd 0 phase_buffer
Xnbp  np qnp vdd 0 phase_buffer
Xnbn  nn qnn vdd 0 phase_buffer
XCqp  qp  0 cparasitic c=27f
XCqn  qn  0 cparasitic c=27f

.control
set num_threads=1

* crossing point from the ring's metastable operating point
op
let crossing = v(xring.a1)
echo "crossing_v = $&crossing"
alterparam vtrip = $&crossing
reset

* differential output noise from 1 MHz up
noise v(op,on) Vp dec 20 1meg 100g
setplot noise2
print all
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt density

* crossing slope of stage 1 in the running ring
tran 5p 30n 0 5p
set wr_singlescale
set wr_vecnames
wrdata crossing.txt xring.a1 xring.b1
.endc

.end

ring and phase buffer power at mid-scale
* ============================================================================
* ring_power.sp -- ring and phase buffer power at mid-scale
* ============================================================================

* The stages and phase buffers of cells/ring.spice, wired as there but with
* a supply each, so the two parts of the core's power can be read apart. The
* ladder takes 0.5 VDD around a level select of 0.575 VDD. The run folder
* supplies header.sp and a .spiceinit that puts cells/ and any -cells
* variant on the source path.

.include header.sp
.include ladder.spice
.include delay_cell.spice
.include phase_buffer.spice
.csparam supply={vdd}

Vring  vring  0 {vdd}
Vphase vphase 0 {vdd}
Vin    vin    0 {0.5*vdd}
Vls    vls    0 {0.575*vdd}

* ladder, node capacitors and leg filter as in cells/core.spice
Xladder vin vls ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 0 ladder
XC8   ctl8 0 cap_cmim w=18u l=18u
XC7   ctl7 0 cap_cmim w=18u l=18u
XC6   ctl6 0 cap_cmim w=18u l=18u
XC5   ctl5 0 cap_cmim w=18u l=18u
XC4   ctl4 0 cap_cmim w=18u l=18u
XC3   ctl3 0 cap_cmim w=18u l=18u
XC2   ctl2 0 cap_cmim w=18u l=18u
XC1   ctl1 0 cap_cmim w=18u l=18u
XRg   vls  vleg 0 rppd w=1u l=77u b=0
XCg   vleg 0  cap_cmim w=26u l=26u

* stages
X1   b8  a8  a1  b1  ctl1 vleg vring 0 delay_cell
X2   a1  b1  a2  b2  ctl2 vleg vring 0 delay_cell
X3   a2  b2  a3  b3  ctl3 vleg vring 0 delay_cell
X4   a3  b3  a4  b4  ctl4 vleg vring 0 delay_cell
X5   a4  b4  a5  b5  ctl5 vleg vring 0 delay_cell
X6   a5  b5  a6  b6  ctl6 vleg vring 0 delay_cell
X7   a6  b6  a7  b7  ctl7 vleg vring 0 delay_cell
X8   a7  b7  a8  b8  ctl8 vleg vring 0 delay_cell

* phase buffers
XB0   a1  p0   vphase 0 phase_buffer
XB1   a2  p1   vphase 0 phase_buffer
XB2   a3  p2   vphase 0 phase_buffer
XB3   a4  p3   vphase 0 phase_buffer
XB4   a5  p4   vphase 0 phase_buffer
XB5   a6  p5   vphase 0 phase_buffer
XB6   a7  p6   vphase 0 phase_buffer
XB7   a8  p7   vphase 0 phase_buffer
XB8   b1  p8   vphase 0 phase_buffer
XB9   b2  p9   vphase 0 phase_buffer
XB10  b3  p10  vphase 0 phase_buffer
XB11  b4  p11  vphase 0 phase_buffer
XB12  b5  p12  vphase 0 phase_buffer
XB13  b6  p13  vphase 0 phase_buffer
XB14  b7  p14  vphase 0 phase_buffer
XB15  b8  p15  vphase 0 phase_buffer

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

.ic v(a1)={vdd} v(b1)=0 v(a2)={vdd} v(b2)=0

.control
save v(p0) i(vring) i(vphase)
tran 40p 300n
let mid = supply / 2
meas tran first when v(p0)=$&mid rise=40
meas tran last when v(p0)=$&mid rise=60
meas tran ring_amps avg i(vring) from=$&first to=$&last
meas tran phase_amps avg i(vphase) from=$&first to=$&last
let ring_mw = -1000 * ring_amps * supply
let phase_mw = -1000 * phase_amps * supply
let ring_mhz = 20 / (last - first) / 1e6
print ring_mw phase_mw ring_mhz
rusage time
.endc

.end

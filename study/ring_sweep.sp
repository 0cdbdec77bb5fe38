ring delay against control voltage
* ============================================================================
* ring_sweep.sp -- ring frequency against a common control voltage
* ============================================================================

* The run folder supplies header.sp (models, temperature, vdd) and
* points.sp (first and last control value and step as fractions of vdd, the
* leg gate as a fraction of vdd, and the lowest frequency wanted). Every
* stage gets the same control, and the period is taken over two cycles after
* one, so each stage delay is a sixteenth of it. Its .spiceinit puts cells/
* on the source path.

.include header.sp
.include ring.spice
.include points.sp

Vdd   vdd  0 {vdd}
Vctl  ctl  0 {0.7*vdd}
Vls   vls  0 {vls_ratio*vdd}

Xring ctl ctl ctl ctl ctl ctl ctl ctl vls
+     p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd 0 ring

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
.ic v(xring.a1)={vdd} v(xring.b1)=0 v(xring.a2)={vdd} v(xring.b2)=0

.control
* sweep from the top down, each run sized from the last two periods
* A run that shows fewer than five edges is repeated 2.5 times longer, up
* to three times, and a point that never shows them is reported as 0. The
* time step stays near a hundredth of the period, because a coarser step
* moves the frequency by about 1%.
let period = 1.2n
let fraction = first
let level = 0
let tries = 0
let done = 0
let tstop = 0
let tstep = 0
let mid = supply / 2
let t1 = 0
let t2 = 0
let frequency = 0
let growth = 1.3
while fraction > last - step / 2
  let level = fraction * supply
  alter vctl dc = $&level
  let tries = 0
  let done = 0
  while done = 0
    let tstop = 4.6 * period
    let tstep = period / 120
    tran $&tstep $&tstop 0 uic
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(xring.a1)=$&mid rise=2
    meas tran t2 when v(xring.a1)=$&mid rise=4
    if t2 > t1
      if frequency > 0
        let growth = frequency * (t2 - t1) / 2
      end
      let frequency = 2 / (t2 - t1)
      echo "POINT $&fraction $&level $&frequency"
      let period = 1.1 * growth / frequency
      let done = 1
    else
      let period = 2.5 * period
      let tries = tries + 1
      if tries > 3
        echo "POINT $&fraction $&level 0"
        let frequency = 0
        let done = 1
      end
    end
    destroy all
  end
  let fraction = fraction - step
  if frequency < lowest
    let fraction = -1
  end
end
.endc

.end

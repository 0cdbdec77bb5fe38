* power bench: mid-scale input, analog blocks of the channel

* ============================================================================
* power.sp -- supply power of the channel at mid-scale
* ============================================================================

.include ../cells/channel.spice
.include bridge.spice

.param vdd=1.2 vdda=3.3

* The bridge has a supply of its own, so its current stays out of the figure.
Vdd   vdd  0 dc {vdd}
Vdda  vdda 0 dc {vdda}
Vbrg  vbrg 0 dc {vdd}
Vx    x 0 dc 0
Xbrg  vbrg mid 0 x bridge

Xdut  mid p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda vdd 0 channel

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
* Operating point hints
* ----------------------------------------------------------------------------

* Newton needs a start near the working point of the bias and both buffers
* at ss_cold, because their weak start-up leg is a fold for gmin and source
* stepping. These guide the solver only. The ring settles at its metastable
* point and leaves it within a few periods.
.nodeset v(xdut.vin)={0.5*vdd} v(xdut.vls)={0.575*vdd} v(xdut.tap)={0.575*vdd} v(xdut.ib_in)=1.76 v(xdut.ib_ls)=1.76
.nodeset v(xdut.xbias.vbn)=0.955 v(xdut.xbias.vbp)=1.75 v(xdut.xbias.su)=0.005 v(xdut.xbias.ns)=0.119
.nodeset v(xdut.xinput.n1)={1.14 - 0.39*0.5} v(xdut.xinput.nd)=0.873 v(xdut.xinput.tail)={1.46 + 0.8*0.5}
.nodeset v(xdut.xlevel.n1)={0.86 + 0.2*0.5} v(xdut.xlevel.nd)=0.873 v(xdut.xlevel.tail)=1.86

.option method=trap reltol=1e-3

.meas tran vdd_amps    avg i(vdd)  from=300n to=500n
.meas tran vdda_amps   avg i(vdda) from=300n to=500n
.meas tran ring_period trig v(p0) val='0.5*vdd' rise=20 targ v(p0) val='0.5*vdd' rise=30
.meas tran vdd_mw      param='-1000 * vdd_amps * vdd'
.meas tran vdda_mw     param='-1000 * vdda_amps * vdda'
.meas tran analog_mw   param='vdd_mw + vdda_mw'
.meas tran ring_mhz    param='10 / ring_period / 1e6'

.save i(vdd) i(vdda) p0
.tran 100p 500n
.end

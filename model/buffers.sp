buffer offset and gain over the input range
* ============================================================================
* buffers.sp -- DC sweep of the bridge midpoint through the channel
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

* supplies
VDD   vdd    0 {vdd}
VDDA  vdda   0 {vdda}

* bridge midpoint through its source resistance
Vbr   bridge 0 {0.5*vdd}
Rbr   bridge mid 5k

Xdut  mid p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda vdd 0 channel

* ----------------------------------------------------------------------------
* Logic load on each phase
* ----------------------------------------------------------------------------

@LOADS@

* ----------------------------------------------------------------------------
* Operating point hints
* ----------------------------------------------------------------------------

* The same starting point as the INL bench, at the bottom of the sweep,
* because the bias and both buffers fold under gmin and source stepping at
* ss_cold. The ring stays at its metastable point in a DC sweep.
.nodeset v(xdut.vin)={0.3*vdd} v(xdut.vls)={0.575*vdd} v(xdut.tap)={0.575*vdd} v(xdut.ib_in)=1.76 v(xdut.ib_ls)=1.76
.nodeset v(xdut.xbias.vbn)=0.955 v(xdut.xbias.vbp)=1.75 v(xdut.xbias.su)=0.005 v(xdut.xbias.ns)=0.119
.nodeset v(xdut.xinput.n1)={1.14 - 0.39*0.3} v(xdut.xinput.nd)=0.873 v(xdut.xinput.tail)={1.46 + 0.8*0.3}
.nodeset v(xdut.xlevel.n1)={0.86 + 0.2*0.3} v(xdut.xlevel.nd)=0.873 v(xdut.xlevel.tail)=1.86

.control
set num_threads=1
dc Vbr @FROM@ @TO@ @STEP@
let bridge = v(bridge)
let vin = v(xdut.vin)
let vls = v(xdut.vls)
let tap = v(xdut.tap)
let vleg = v(xdut.xcore.vleg)
let ctl1 = v(xdut.xcore.ctl1)
let ctl2 = v(xdut.xcore.ctl2)
let ctl3 = v(xdut.xcore.ctl3)
let ctl4 = v(xdut.xcore.ctl4)
let ctl5 = v(xdut.xcore.ctl5)
let ctl6 = v(xdut.xcore.ctl6)
let ctl7 = v(xdut.xcore.ctl7)
let ctl8 = v(xdut.xcore.ctl8)
set wr_singlescale
set wr_vecnames
wrdata buffers.txt bridge vin vls tap vleg ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8
.endc

.end

ring phase spacings in place, one short run an input
* ============================================================================
* ring_in_place.sp -- phase spacings of the extracted core per input
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

.param level=0.5
.param ic_vleg=0 ic_ctl1=0 ic_ctl2=0 ic_ctl3=0 ic_ctl4=0 ic_ctl5=0 ic_ctl6=0 ic_ctl7=0 ic_ctl8=0

* supplies
VDD   vdd    0 {vdd}
VDDA  vdda   0 {vdda}

* bridge midpoint through its source resistance
Vbr   bridge 0 {level*vdd}
Rbr   bridge mid 5k

Xdut  mid p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda vdd 0 channel

* ----------------------------------------------------------------------------
* Logic load on each phase
* ----------------------------------------------------------------------------

@LOADS@

* ----------------------------------------------------------------------------
* Operating point hints
* ----------------------------------------------------------------------------

* The INL bench's starting point, moved with the input
.nodeset v(xdut.vin)={level*vdd} v(xdut.vls)={0.575*vdd} v(xdut.tap)={0.575*vdd} v(xdut.ib_in)=1.76 v(xdut.ib_ls)=1.76
.nodeset v(xdut.xbias.vbn)=0.955 v(xdut.xbias.vbp)=1.75 v(xdut.xbias.su)=0.005 v(xdut.xbias.ns)=0.119
.nodeset v(xdut.xinput.n1)={1.14 - 0.39*level} v(xdut.xinput.nd)=0.873 v(xdut.xinput.tail)={1.46 + 0.8*level}
.nodeset v(xdut.xlevel.n1)={0.86 + 0.2*level} v(xdut.xlevel.nd)=0.873 v(xdut.xlevel.tail)=1.86

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Every input starts from its own operating point, so buffers and ladder
* begin settled. A starting ring pulls the ladder nodes and the leg filter
* down by up to 40 mV (ff_hot), and they return with time constants of 13 to
* 30 ns, far longer than the run. Each of those nodes is therefore started
* above its operating point by its measured kick (the ic_ parameters, set
* per input from the DC sweep's operating point), so that it lands near its
* operating point once the ring runs.
.ic v(xdut.xcore.vleg)={ic_vleg}
.ic v(xdut.xcore.ctl1)={ic_ctl1} v(xdut.xcore.ctl2)={ic_ctl2} v(xdut.xcore.ctl3)={ic_ctl3} v(xdut.xcore.ctl4)={ic_ctl4}
.ic v(xdut.xcore.ctl5)={ic_ctl5} v(xdut.xcore.ctl6)={ic_ctl6} v(xdut.xcore.ctl7)={ic_ctl7} v(xdut.xcore.ctl8)={ic_ctl8}
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 xdut.vin xdut.vls xdut.xcore.vleg xdut.xcore.ctl1 xdut.xcore.ctl2 xdut.xcore.ctl3 xdut.xcore.ctl4 xdut.xcore.ctl5 xdut.xcore.ctl6 xdut.xcore.ctl7 xdut.xcore.ctl8

@RUNS@
.endc

.end

ring phase spacings in place, one held step an input
* ============================================================================
* ring_steps.sp -- phase spacings of the extracted core, stepped input
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

* supplies
VDD   vdd    0 {vdd}
VDDA  vdda   0 {vdda}

* bridge midpoint through its source resistance, held at each input
Vbr   bridge 0 pwl(@STEPS@)
Rbr   bridge mid 5k

Xdut  mid p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda vdd 0 channel

* ----------------------------------------------------------------------------
* Logic load on each phase
* ----------------------------------------------------------------------------

@LOADS@

* ----------------------------------------------------------------------------
* Operating point hints
* ----------------------------------------------------------------------------

* The INL bench's starting point at the lowest input
.nodeset v(xdut.vin)={@LOWEST@*vdd} v(xdut.vls)={0.575*vdd} v(xdut.tap)={0.575*vdd} v(xdut.ib_in)=1.76 v(xdut.ib_ls)=1.76
.nodeset v(xdut.xbias.vbn)=0.955 v(xdut.xbias.vbp)=1.75 v(xdut.xbias.su)=0.005 v(xdut.xbias.ns)=0.119
.nodeset v(xdut.xinput.n1)={1.14 - 0.39*@LOWEST@} v(xdut.xinput.nd)=0.873 v(xdut.xinput.tail)={1.46 + 0.8*@LOWEST@}
.nodeset v(xdut.xlevel.n1)={0.86 + 0.2*@LOWEST@} v(xdut.xlevel.nd)=0.873 v(xdut.xlevel.tail)=1.86

* ----------------------------------------------------------------------------
* Step control in the measuring windows
* ----------------------------------------------------------------------------

* Window pacing as in the INL bench: three sines on small capacitors hold
* the steps short from 2 ns before each window to its end, by their own
* truncation error. The pacing frequency and the tran line's step limit
* come from model/run.tcl (at 14 GHz, steps near 10 ps).
.param pace=@PACE@
Vwindow window 0 @WINDOW@
Bpace1  pace1  0 V = v(window) * sin(2*pi*pace*time)
Bpace2  pace2  0 V = v(window) * sin(2*pi*pace*time + 2*pi/3)
Bpace3  pace3  0 V = v(window) * sin(2*pi*pace*time + 4*pi/3)
Cpace1  pace1  0 1p
Cpace2  pace2  0 1p
Cpace3  pace3  0 1p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.options method=trap reltol=1e-3 klu

.control
set num_threads=1
save p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 xdut.vin xdut.vls
tran @LIMIT@ @STOP@
let vin = v(xdut.vin)
let vls = v(xdut.vls)
set wr_singlescale
set wr_vecnames
wrdata ring_steps.txt vin vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
rusage time tranpoints traniter
.endc

.end

ring speed against the impedance of its control nodes
* ============================================================================
* kick.sp -- ring speed against the impedance of its control nodes
* ============================================================================

* Every stage gets 0.5 VDD through its own resistor and capacitor, and the
* legs get 0.575 VDD from a stiff source. The run folder supplies header.sp
* and a .spiceinit that puts cells/ on the source path, as study/run.tcl
* writes them. Four cases are run: a stiff control, a bare ladder node, a
* ladder node with 0.5 pF and one with 1 pF.

.include header.sp
.include ring.spice
.param rnode=1 cnode=1f
.csparam supply={vdd}

Vdd   vdd  0 {vdd}
Vctl  ctl  0 {0.5*vdd}
Vleg  vleg 0 {0.575*vdd}

* control nodes
R1    ctl  c1 {rnode}
R2    ctl  c2 {rnode}
R3    ctl  c3 {rnode}
R4    ctl  c4 {rnode}
R5    ctl  c5 {rnode}
R6    ctl  c6 {rnode}
R7    ctl  c7 {rnode}
R8    ctl  c8 {rnode}
C1    c1   0  {cnode}
C2    c2   0  {cnode}
C3    c3   0  {cnode}
C4    c4   0  {cnode}
C5    c5   0  {cnode}
C6    c6   0  {cnode}
C7    c7   0  {cnode}
C8    c8   0  {cnode}

Xring c1 c2 c3 c4 c5 c6 c7 c8 vleg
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

.ic v(xring.a1)={vdd} v(xring.b1)=0 v(xring.a2)={vdd} v(xring.b2)=0

.control
* cases: node resistance and capacitance
compose rnodes values 1 12e3 12e3 12e3
compose cnodes values 1e-15 1e-15 0.5e-12 1e-12
let case = 0
while case < 4
  let rvalue = rnodes[case]
  let cvalue = cnodes[case]
  alterparam rnode = $&rvalue
  alterparam cnode = $&cvalue
  reset
  tran 40p 160n
  let mid = supply / 2
  meas tran first when v(p0)=$&mid rise=20
  meas tran last when v(p0)=$&mid rise=28
  let frequency = 8 / (last - first)
  echo "CASE $&rvalue $&cvalue $&frequency"
  destroy all
  let case = case + 1
end
rusage time
.endc

.end

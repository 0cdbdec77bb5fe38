* ============================================================================
* delay_cell.spice -- pseudo-differential current-starved ring stage
* ============================================================================

* Each half is an inverter whose pull-down is starved by its own tail. The
* halves never share a tail node, because a shared tail ties outp to outn
* through both pull-downs when both inputs are high, and that keeps the
* common-mode latch of the ring stable.

* The tail is kept well below what the inverters can carry. A tail near the
* inverter current adds a fixed delay at the fast end, which bends the top of
* the transfer down by several percent of span.

.subckt delay_cell inp inn outp outn ctl vls vdd vss

* inverters
XMpn  outn inp  vdd   vdd sg13_lv_pmos w=4.4u l=0.13u as=1.496p ad=1.496p ps=9.48u  pd=9.48u   $ unstarved rise
XMpp  outp inn  vdd   vdd sg13_lv_pmos w=4.4u l=0.13u as=1.496p ad=1.496p ps=9.48u  pd=9.48u
XMnn  outn inp  tailn vss sg13_lv_nmos w=6.6u l=0.13u as=2.244p ad=2.244p ps=13.88u pd=13.88u  $ several times the tail, so the tail sets the fall
XMnp  outp inn  tailp vss sg13_lv_nmos w=6.6u l=0.13u as=2.244p ad=2.244p ps=13.88u pd=13.88u

* starving devices
XMsn  tailn ctl vss   vss sg13_lv_nmos w=4u   l=2u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ main, 2 um for a current law close to square and for matching
XMsp  tailp ctl vss   vss sg13_lv_nmos w=4u   l=2u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMln  tailn vls vss   vss sg13_lv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ leg, half of the main device
XMlp  tailp vls vss   vss sg13_lv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* cross-coupling
XMcn  outn outp vdd   vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u  pd=3.48u   $ sources more than a full tail, so the latched common mode is unstable
XMcp  outp outn vdd   vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u  pd=3.48u

* wire loads
XCwp  outp vss cparasitic c=2f
XCwn  outn vss cparasitic c=2f

.ends delay_cell

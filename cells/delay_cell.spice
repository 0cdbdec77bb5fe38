* ============================================================================
* delay_cell.spice -- pseudo-differential current-starved ring stage
* ============================================================================

* Each half is an inverter whose pull-down is starved by its own tail. The
* halves never share a tail node, because a shared tail ties outp to outn
* through both pull-downs when both inputs are high, and that keeps the
* common-mode latch of the ring stable.

* The tail is kept well below what the inverters can carry. A tail near the
* inverter current adds a fixed delay at the fast end, which bends the top of
* the transfer down by several percent of span. Every width is 0.85 of the
* first cut's, which keeps the ring within 0.35 mW at mid-scale.

.subckt delay_cell inp inn outp outn ctl vls vdd vss

* inverters
XMpn  outn inp  vdd   vdd sg13_lv_pmos w=3.74u l=0.13u as=1.272p ad=1.272p ps=8.16u  pd=8.16u   $ unstarved rise
XMpp  outp inn  vdd   vdd sg13_lv_pmos w=3.74u l=0.13u as=1.272p ad=1.272p ps=8.16u  pd=8.16u
XMnn  outn inp  tailn vss sg13_lv_nmos w=5.61u l=0.13u as=1.907p ad=1.907p ps=11.9u  pd=11.9u  $ several times the tail, so the tail sets the fall
XMnp  outp inn  tailp vss sg13_lv_nmos w=5.61u l=0.13u as=1.907p ad=1.907p ps=11.9u  pd=11.9u

* starving devices
XMsn  tailn ctl vss   vss sg13_lv_nmos w=3.4u  l=2u    as=1.156p ad=1.156p ps=7.48u  pd=7.48u   $ main, 2 um for a current law close to square and for matching
XMsp  tailp ctl vss   vss sg13_lv_nmos w=3.4u  l=2u    as=1.156p ad=1.156p ps=7.48u  pd=7.48u
XMln  tailn vls vss   vss sg13_lv_nmos w=1.7u  l=2u    as=0.578p ad=0.578p ps=4.08u  pd=4.08u   $ leg, half of the main device
XMlp  tailp vls vss   vss sg13_lv_nmos w=1.7u  l=2u    as=0.578p ad=0.578p ps=4.08u  pd=4.08u

* cross-coupling
XMcn  outn outp vdd   vdd sg13_lv_pmos w=1.19u l=0.13u as=0.405p ad=0.405p ps=3.06u  pd=3.06u   $ sources more than a full tail, so the latched common mode is unstable
XMcp  outp outn vdd   vdd sg13_lv_pmos w=1.19u l=0.13u as=0.405p ad=0.405p ps=3.06u  pd=3.06u

.ends delay_cell

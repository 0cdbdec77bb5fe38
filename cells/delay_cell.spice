* ============================================================================
* delay_cell.spice -- pseudo-differential current-starved ring stage
* ============================================================================

* Each half is an inverter whose pull-down is starved by its own tail. The
* halves never share a tail node, because a shared tail ties outp to outn
* through both pull-downs when both inputs are high, and that keeps the
* common-mode latch of the ring stable.

* The tail is kept well below what the inverters can carry. A tail near the
* inverter current adds a fixed delay at the fast end, which bends the top of
* the transfer down, most at -40 C and 1.32 V, where the ring runs fastest.
* The rise is unstarved, and the wider its PMOS, the smaller the upward bow
* that the starved fall's current law gives the transfer at 27 C. The widths
* set these two against each other and against the ladder's weights
* (design failures, section 5).

.subckt delay_cell inp inn outp outn ctl vls vdd vss

* inverters
XMpn  outn inp  vdd   vdd sg13_lv_pmos w=4.68u l=0.13u as=1.591p ad=1.591p ps=10.04u pd=10.04u  $ unstarved rise, 4.68 um for a small bow at 27 C
XMpp  outp inn  vdd   vdd sg13_lv_pmos w=4.68u l=0.13u as=1.591p ad=1.591p ps=10.04u pd=10.04u
XMnn  outn inp  tailn vss sg13_lv_nmos w=5.61u l=0.13u as=1.907p ad=1.907p ps=11.9u  pd=11.9u  $ several times the tail, so the tail sets the fall
XMnp  outp inn  tailp vss sg13_lv_nmos w=5.61u l=0.13u as=1.907p ad=1.907p ps=11.9u  pd=11.9u

* starving devices
XMsn  tailn ctl vss   vss sg13_lv_nmos w=3.23u l=2u    as=1.098p ad=1.098p ps=7.14u  pd=7.14u   $ main, 2 um for a square law and matching, 3.23 um to keep the top straight at -40 C
XMsp  tailp ctl vss   vss sg13_lv_nmos w=3.23u l=2u    as=1.098p ad=1.098p ps=7.14u  pd=7.14u
XMln  tailn vls vss   vss sg13_lv_nmos w=1.62u l=2u    as=0.5508p ad=0.5508p ps=3.92u pd=3.92u  $ leg, half of the main device
XMlp  tailp vls vss   vss sg13_lv_nmos w=1.62u l=2u    as=0.5508p ad=0.5508p ps=3.92u pd=3.92u

* cross-coupling
XMcn  outn outp vdd   vdd sg13_lv_pmos w=1.19u l=0.13u as=0.405p ad=0.405p ps=3.06u  pd=3.06u   $ sources more than a full tail, so the latched common mode is unstable
XMcp  outp outn vdd   vdd sg13_lv_pmos w=1.19u l=0.13u as=0.405p ad=0.405p ps=3.06u  pd=3.06u

.ends delay_cell

* ============================================================================
* buffer.spice -- two-stage Miller buffer, PMOS input pair
* ============================================================================

* The output stage is an NMOS common source with an rppd load to VDD, so the
* output can never rise above the core supply in any order of power-up. Its
* current is smallest at the top of the range, where the load resistor must
* still carry the ladder current, and the compensation is set for that case.

.subckt buffer inp inn out ibias vdda vdd vss

* bias mirror
XMpd  ibias ibias vdda vdda sg13_hv_pmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ takes the 10 uA of the bias, Vsg near 1.25 V
XMpt  tail  ibias vdda vdda sg13_hv_pmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ half of the diode, 5 uA tail

* input pair and mirror load
XMp1  nd    inn   tail vdda sg13_hv_pmos w=20u l=2u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u  $ weak inversion at 2.5 uA for gm, long for gain
XMp2  n1    inp   tail vdda sg13_hv_pmos w=20u l=2u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u  $ matched to XMp1
XMn1  nd    nd    vss  vss  sg13_hv_nmos w=4u  l=4u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ nd near 0.8 V leaves the pair 0.6 V of Vsd at 0.32 V in
XMn2  n1    nd    vss  vss  sg13_hv_nmos w=4u  l=4u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ matched to XMn1

* output stage
XMn3  out   n1    vss  vss  sg13_hv_nmos w=20u l=1u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u  $ 15 to 165 uA over the range, n1 within 0.7 to 1.05 V
XRl   vdd   out   vss rppd w=1u l=28u b=0                                                          $ 8.0 kOhm at wcs, passes 40 uA at 0.7 VDD and 1.08 V

* compensation
XCc   n1    nz    cap_cmim w=10u l=10u                                                             $ 0.15 pF, unity gain above 10 MHz at ss, 125 C and the top
XRz   nz    out   vss rppd w=1u l=120u b=0                                                        $ 30 kOhm, zero near 35 MHz keeps 60 degrees with the 16 leg gates on vls

* wire loads
XCw1  n1    vss cparasitic c=5f
XCw2  nd    vss cparasitic c=3f
XCw3  tail  vss cparasitic c=3f
XCw4  out   vss cparasitic c=5f

.ends buffer

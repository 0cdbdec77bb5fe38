* ============================================================================
* bias.spice -- constant-gm bias generator with start-up
* ============================================================================

.subckt bias vdda vss ib_in ib_ls

* PMOS mirror
XMp1  vbn   vbp   vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ long, so VDDA moves the current by about 2% over 3.0 to 3.6 V
XMp2  vbp   vbp   vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ matched to XMp1

* NMOS pair, K = 4
XMn1  vbn   vbn   vss  vss  sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ unit device, 5 uA at typical
XMn2a vbp   vbn   ns   vss  sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ four units in parallel
XMn2b vbp   vbn   ns   vss  sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn2c vbp   vbn   ns   vss  sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn2d vbp   vbn   ns   vss  sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRs   ns    vss   vss  rppd w=1u l=109u b=0                                                       $ 28 kOhm sets 5 uA a branch at typical

* outputs, two units each
XMo1a ib_in vbn   vss  vss  sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 10 uA, twice XMn1
XMo1b ib_in vbn   vss  vss  sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo2a ib_ls vbn   vss  vss  sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 10 uA, twice XMn1
XMo2b ib_ls vbn   vss  vss  sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* XMs1 keeps su high while vbn is low, and XMs3 then pulls current out of
* the PMOS diode into the NMOS diode. Once vbn is up, XMs2 holds su near
* ground and XMs3 is reverse biased.
XMs1  su    vss   vdda vdda sg13_hv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and narrow, under 1 uA once started
XMs2  su    vbn   vss  vss  sg13_hv_nmos w=2u   l=1u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ overpowers XMs1 by far at the working vbn
XMs3  vbp   su    vbn  vss  sg13_hv_nmos w=1u   l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ injector

* wire loads
XCw1  vbn   vss cparasitic c=8f
XCw2  vbp   vss cparasitic c=5f
XCw3  su    vss cparasitic c=2f

.ends bias

* ============================================================================
* phase_buffer.spice -- two-inverter buffer of one ring phase
* ============================================================================

.subckt phase_buffer in out vdd vss

XMp1  mid  in   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small, to load the ring node lightly
XMn1  mid  in   vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp2  out  mid  vdd vdd sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives the phase wiring and a flop input
XMn2  out  mid  vss vss sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends phase_buffer

.. ===========================================================================
.. crossings.rst -- block benches at the crossings of the operating range
.. ===========================================================================

===========================================
Block benches at the crossings of the range
===========================================

1. Runs
=======

The specification's corners pair slow devices with cold and low supply and
fast devices with high supply, and typical devices with 1.2 V and 27 C.
``make crossings`` runs the shortest bench of each block once at the twelve
crossings below, eight with slow and fast devices and four with typical
devices and passives, on the extracted core, with ``signoff sim
study/crossings.toml loop startup inl --samples 0``: ``loop`` for the
buffers, ``startup`` for the bias and ring, and ``inl`` for the core. It
gates nothing and is not part of CI, whose 40 minutes and 300 CPU minutes
hold the four corners only, and it exits 1 because the frequency-span row
is missed. The figures below come from the same command at the eight slow
and fast crossings on commit b166b88 (``make crossings JOBS=7``) and at the
four typical ones on the tree of commit 20e1ecd (``-j 4``), which carry the
same circuit: inverter PMOS 4.68 um, starving devices 3.23 um, ladder with
2R/3 at ctl7, INL deck with 5.2 GHz window pacing, start-up ramp steps of
at most 0.3 ns.

=============  =======  ========  ========  ==========  ==========
Crossing       Process  VDD (V)   VDDA (V)  Temp (C)    Passives
=============  =======  ========  ========  ==========  ==========
ss_hot_lv      ss       1.08      3.0       125         wcs
ff_cold_lv     ff       1.08      3.0       -40         bcs
ff_hot_lv      ff       1.08      3.0       125         bcs
ss_cold_hv     ss       1.32      3.6       -40         wcs
ss_hot_hv      ss       1.32      3.6       125         wcs
ss_cold_bcs    ss       1.08      3.0       -40         bcs
ff_hot_wcs     ff       1.32      3.6       125         wcs
ff_cold_wcs    ff       1.32      3.6       -40         wcs
tt_cold_hv     tt       1.32      3.6       -40         typical
tt_cold_lv     tt       1.08      3.0       -40         typical
tt_hot_hv      tt       1.32      3.6       125         typical
tt_hot_lv      tt       1.08      3.0       125         typical
=============  =======  ========  ========  ==========  ==========

2. Figures
==========

The following table gives each bench's figures against the specification's
limits: INL at most 1.0% of span, the ring within 100 to 800 MHz, a phase
margin of at least 55 degrees (the lowest of both buffers at 0.3, 0.5 and
0.7 VDD), and ring start at most 0.5 us.

=============  =======  ===========  ===========  ==========  ==========  ===========
Crossing       INL (%)  f_min (MHz)  f_max (MHz)  Span (MHz)  PM (deg)    Start (ns)
=============  =======  ===========  ===========  ==========  ==========  ===========
ss_hot_lv      0.37     115.8        134.3        18.5        74.4        4.7
ff_cold_lv     0.48     275.6        335.9        60.3        71.5        2.6
ff_hot_lv      0.38     179.4        202.7        23.4        69.1        2.9
ss_cold_hv     0.45     282.5        348.3        65.8        79.1        2.5
ss_hot_hv      0.30     172.0        198.2        26.3        75.8        3.1
ss_cold_bcs    0.64     144.8        181.2        36.4        71.9        4.3
ff_hot_wcs     0.45     241.3        271.8        30.5        75.7        2.1
ff_cold_wcs    0.50     442.4        535.4        92.9        78.8        1.7
tt_cold_hv     0.54     366.2        447.7        81.6        76.1        2.1
tt_cold_lv     0.15     206.7        255.1        48.4        74.8        3.3
tt_hot_hv      0.19     207.8        237.2        29.5        73.2        2.6
tt_hot_lv      0.23     147.2        168.7        21.5        71.9        3.7
=============  =======  ===========  ===========  ==========  ==========  ===========

Every start-up run reached its end, with the bias started 0 us after the
ramp and the buffer outputs at most 0.021 mV above VDD. The ring runs in
the ramp at every crossing, so the ramp runs ended 100 ns after it.

The INL at tt, -40 C, 1.32 V reads 0.5405%, the same figure as the whole
CI run of commit 7573cc9, which then ran the four typical crossings in a
configuration of their own. The earlier stage and ladder (inverter PMOS
3.74 um, starving devices 3.4 um, 3R/7 at ctl7) read 1.2236% there on
commit c1da36f (design failures, section 5).

3. Findings
===========

- The INL is within the specification's 1.0% and the design point's 0.7%
  at every crossing, worst 0.64% at ss, -40 C, 1.08 V with best-case
  passives, and 0.54% at tt, -40 C, 1.32 V, the worst typical crossing.
- The ring stays within 115.8 to 535.4 MHz at every crossing, so the
  frequency window holds, and the slowest crossing (ss, 125 C, 1.08 V)
  keeps 5.8 MHz above the 110 MHz that the design point asks for.
- Both buffers keep at least 69.1 degrees of margin, at ff, 125 C and
  1.08 V, and the ring starts within 4.7 ns at every crossing.
- Every ramp run ends at every crossing.

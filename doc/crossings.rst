.. ===========================================================================
.. crossings.rst -- block benches at the crossings of the operating range
.. ===========================================================================

===========================================
Block benches at the crossings of the range
===========================================

1. Runs
=======

The specification's corners pair slow devices with cold and low supply and
fast devices with high supply. ``make crossings`` runs the shortest bench of
each block once at the crossings below, on the extracted core, with
``signoff sim study/crossings.toml loop startup inl --samples 0``:
``loop`` for the buffers, ``startup`` for the bias and ring, and ``inl`` for
the core. It gates nothing, and it exits 1 because the frequency-span row
is missed. The figures below come from ``make crossings JOBS=6`` on commit
23ca85f (ladder with 3R/7 at ctl7, INL deck with 5.2 GHz window pacing,
start-up ramp steps of at most 0.3 ns).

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
ss_hot_lv      0.19     124.9        143.0        18.1        73.6        4.5
ff_cold_lv     0.56     302.9        365.2        62.3        70.7        2.5
ff_hot_lv      0.28     189.5        211.9        22.3        68.2        2.8
ss_cold_hv     0.85     311.8        378.9        67.2        78.2        2.4
ss_hot_hv      0.19     183.8        209.5        25.7        74.9        3.0
ss_cold_bcs    0.52     159.3        195.4        36.1        71.0        4.1
ff_hot_wcs     0.42     253.1        282.0        28.9        74.8        2.1
ff_cold_wcs    0.47     486.1        584.0        97.9        77.9        1.7
=============  =======  ===========  ===========  ==========  ==========  ===========

Every start-up run reached its end, with the bias started 0 us after the
ramp and the buffer outputs at most 0.020 mV above VDD. The ring runs in
the ramp at every crossing, so the ramp runs ended 100 ns after it.

The same command with the R/3 ladder (commit 0eb8f7e, in two parts) read
1.04% at ss_cold_hv and 0.71% at ss_cold_bcs, which set the ladder's
balance (``doc/window_study.rst``, section 13).

3. Findings
===========

- The INL is within the specification's 1.0% at every crossing, worst
  0.85% at ss, -40 C, 1.32 V, where the transfer still compresses over the
  last steps of the range. It exceeds the design point's 0.7% there, the one
  crossing that does, and the miss is listed on ``signoff/pending``.
- The ring stays within 124.9 to 584.0 MHz at every crossing, so the
  frequency window holds, and the slowest crossing (ss, 125 C, 1.08 V)
  keeps 14.9 MHz above the 110 MHz that the design point asks for.
- Both buffers keep at least 68.2 degrees of margin, at ff, 125 C and
  1.08 V with the final shunts, against 71.1 degrees with the 2R ladder.
- The ramp runs that stopped at "timestep too small" with the earlier deck
  (ss_cold_hv, ss_cold_bcs) now end at every crossing.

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
the core. It gates nothing. The figures below come from that run on commit
bf300c6, except where a note names a rerun.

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
ss_hot_lv      1.16     119.5        145.6        26.1        76.5        4.6
ff_cold_lv     2.09     285.7        376.7        91.0        73.6        2.4
ff_hot_lv      0.85     182.5        214.5        32.1        71.1        2.9
ss_cold_hv     1.41     292.5        389.9        97.4        81.1 (a)    (b)
ss_hot_hv      1.24     176.0        212.9        36.9        77.9        3.1
ss_cold_bcs    0.93     149.4        201.1        51.7        73.9        (b)
ff_hot_wcs     0.74     243.3        284.4        41.1        77.7        2.1
ff_cold_wcs    1.84     461.5        611.4        149.9       80.8 (a)    1.7
=============  =======  ===========  ===========  ==========  ==========  ===========

In every run that finished, the bias starts with the supplies (0 us after
the ramp) and the buffer outputs stay at most 0.021 mV above VDD.

(a) In ``make crossings`` the loop deck found no operating point at 0.7 VDD
at ss_cold_hv and ff_cold_wcs and stopped at its time-out. Its node sets
then held the buffers' bias lines and tails at ss_cold values. They now
follow VDDA and the input (``benches/loop.sp``), and the deck was rerun from
the same run folders with ngspice at all eight crossings, the four corners
and the four corners with the Miller capacitor left out: every run reaches
a figure. The margins in the table come from those reruns.

(b) The start-up ramp run stopped at "timestep too small" on node mid at
7.1 us (ss_cold_hv) and 10.4 us (ss_cold_bcs). The ramp run of the same
folders reaches its end with gear steps, with trapezoidal steps at reltol
1e-3, and with steps of at most 0.2 ns, so the stop is numerical. The deck
now limits the ramp run to 0.2 ns steps; ``make crossings`` has not been
rerun with it, so the two start-up cells stay open on ``signoff/pending``.

3. Findings
===========

- The ring stays within 119.5 to 611.4 MHz at every crossing, so the
  frequency window holds.
- Both buffers keep at least 71.1 degrees of margin, at ff, 125 C and
  1.08 V.
- The INL misses 1.0% at six of the eight crossings, worst 2.09% at ff,
  -40 C and 1.08 V, as it does at the corners on the extracted core
  (window study, section 10). The crossings stay on ``signoff/pending``
  with the INL row.

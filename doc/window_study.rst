.. ===========================================================================
.. window_study.rst -- frequency window and linearity of the ring
.. ===========================================================================

==========================================
Frequency window and linearity of the ring
==========================================

1. Design
=========

The core converts its input to a ring frequency. The ladder gives stage k
the control level

.. math::

   c_k = V_{LS} + w \, 2^{\,k-8} \, (V_{in} - V_{LS}), \qquad k = 1 \ldots 8,

where w is the top weight. The input reaches ctl8 through one series unit,
so w is one half in a plain R-2R ladder, and stage 1 stays within 1/256 of
the input step of V_LS. The shunt at ctl7 (2R/3) sets w to 0.462 and the
weight of ctl7 to 0.154.
A stage delay depends on its own control, and the ring period is twice the
sum of the eight delays. Each stage is a pair of inverters whose pull-downs
are starved by their own tails. A tail is a main device gated by the
control and a leg gated by V_LS, so a stage at the bottom of the range never
runs on the subthreshold current of the main device alone.

The design is set for linearity first. The following table gives the chosen
point, which holds the INL within 0.55% of span at every corner and
crossing of section 5 and the ring within 114 to 526 MHz in the stepped
runs of the schematic core. On the extracted core the ladder's lower stages
were then made lighter (sections 11 and 13), and later the stage's widths
and the shunt at ctl7 were set again for typical devices at -40 C and
1.32 V (design failures, section 5). The INL bench's deck has a measured
step error (section 12).

=====================  ==========================================
Quantity               Value
=====================  ==========================================
Level select V_LS      0.575 VDD, 23 of the divider's 40 units
Top ladder weight w    0.462, one series unit from vin to ctl8
Shunt at ctl7          2R/3, one unit and a branch of two
Leg                    0.5 of the main starving device
Ladder node capacitor  0.5 pF cmim on each of ctl1 to ctl8
Leg gate filter        one 20 kOhm unit and 1 pF cmim
=====================  ==========================================

The stage sizes are those of ``cells/delay_cell.spice`` and are listed in
the next table. The sections below ran the earlier stage, whose widths were
0.85 of the first cut's (section 6.2): inverter PMOS 3.74 um, main starving
device 3.4 um and leg 1.7 um, the others as now.

========================  ===========  ========  ==========
Device                    W (um)       L (um)    Per stage
========================  ===========  ========  ==========
Inverter PMOS             4.68         0.13      2
Inverter NMOS             5.61         0.13      2
Main starving NMOS        3.23         2.0       2
Leg NMOS                  1.62         2.0       2
Cross-coupled PMOS        1.19         0.13      2
========================  ===========  ========  ==========

2. Method
=========

2.1 Stepped runs of the whole core
----------------------------------

Each candidate is a level select q (V_LS = q VDD), a leg ratio r and a top
weight w. ``study/run.tcl`` runs ``study/core_steps.sp`` for each candidate
at each condition, in a folder of its own that holds the candidate's ladder
and delay cell. The deck runs the whole of ``cells/core.spice``, with its
node capacitors and leg filter, from sources through 100 Ohm, with 27 fF on
each phase. The ring starts at 0.175 VDD and runs for 200 ns. The input then
climbs in steps of 0.025 VDD and 40 ns, and the 17 steps from 0.3 to
0.7 VDD are measured. ``tools/window.tcl`` takes the mean frequency over the
last 25 ns of each step from the phase of p0 at both ends of that window,
fits the best line, and ranks the candidates.

The steps are short, so each is still settling by a few tenths of a percent
of the step when it is measured. Two details keep that residue equal at
every step, where it only moves the offset. The four unmeasured steps give
the first measured step the same history as the others, because the tail of
the settling adds up over several earlier steps. Without them the first
point stood 0.3 to 0.6% of span off the line. The frequency is taken from
the phase at the window's ends rather than from the edges inside it, because
a count of whole periods weighs each step's settling differently and added
0.1 to 0.3% of span of scatter.

A run takes 3 to 9 CPU minutes at one condition (gear, relative tolerance
1e-4, steps of at most 40 ps). The whole study is one make target, with
``JOBS`` runs at once::

    make window JOBS=4

2.2 Agreement with the INL bench
--------------------------------

The INL bench runs the channel's analog path (bias, both buffers, divider
and core) from a 5 kOhm bridge source in steps of 200 ns. The following
table compares its figures at tt with the stepped core runs for the same
core, all with the first cut's stage (section 6.2). The bench figures are
recomputed from its record against the programmed input.

=====================================  ==========  ===========
Run at tt                              INL (%)     f (MHz)
=====================================  ==========  ===========
core_steps.sp, q 0.5, r 0.75, w 1/2    0.36        177.1-216.9
inl bench, same core                   0.40        177.8-216.7
core_steps.sp, q 0.575, r 0.5, w 1/2   0.45        227.1-283.6
inl bench, same core, gear 1e-4        0.41        228.9-284.6
inl bench, same core, trap 3e-4        1.19        228.1-283.9
=====================================  ==========  ===========

The error profiles of the stepped runs and of the bench at gear 1e-4 agree
within 0.15% of span at every step but the first, where they differ by up
to 0.3%. The bench as it stands runs trapezoidal steps at a relative
tolerance of 3e-4 (the last row). Its ring period then wanders by up to
0.05% for tens of periods at a time, so the frequency of a 100 ns window
scatters by up to 0.5% of span from step to step. The scatter is numerical,
because the same deck at gear 1e-4 (the row above it, with the
``.options`` line of the deck removed) gives a smooth profile. It took
1274 s of CPU against 547 s. The figures of this document are taken at
gear 1e-4, and the bench figures of section 6.1 carry the scatter.

2.3 Conditions
--------------

Every candidate runs at the four corners. The chosen point also runs at
the crossings of the operating range and with passives opposite to the
transistors, as the following table lists.

=============  =======  ========  ========  ==========  ==========================
Condition      Process  VDD (V)   VDDA (V)  Temp (C)    Passives
=============  =======  ========  ========  ==========  ==========================
tt             tt       1.20      3.3       27          typ
ss_cold        ss       1.08      3.0       -40         wcs
ff_hot         ff       1.32      3.6       125         bcs
ff_cold        ff       1.32      3.6       -40         bcs
ss_hot_lv      ss       1.08      3.0       125         wcs
ff_cold_lv     ff       1.08      3.0       -40         bcs
ff_hot_lv      ff       1.08      3.0       125         bcs
ss_cold_hv     ss       1.32      3.6       -40         wcs
ss_hot_hv      ss       1.32      3.6       125         wcs
ss_cold_bcs    ss       1.08      3.0       -40         bcs
ff_cold_wcs    ff       1.32      3.6       -40         wcs
=============  =======  ========  ========  ==========  ==========================

3. Decoupling of the core
=========================

3.1 Ladder node capacitors
--------------------------

The starving device of each stage sits in triode between discharges, so its
gate sees its drain through half the channel capacitance. On a bare ladder
node the gate follows the tail's jump at the start of each discharge, and
the stage draws more current than its control asks for. ``study/kick.sp``
gives each of the eight controls the same resistor and capacitor and runs
the ring at tt with every control at 0.5 VDD and the legs at 0.575 VDD. The
following table gives the frequency of each case.

============================  =================  ====================
Control node                  Frequency (MHz)    Against stiff (%)
============================  =================  ====================
Stiff                         185.8              0
12 kOhm, no capacitor         215.2              +15.9
12 kOhm and 0.5 pF            191.7              +3.2
12 kOhm and 1 pF              189.1              +1.8
============================  =================  ====================

A bare node makes the transfer depend on every picofarad of wiring and on
the driver's impedance, and a ring whose controls are stiff no longer
predicts the core. Every ladder node therefore carries 0.5 pF of cmim,
which leaves a fifth of the effect and costs 2600 um2 of the core. The same
effect is why the first cut's sweeps of a ring on one stiff control could
not predict the core, and why the study now runs the whole core.

3.2 Leg gate filter
-------------------

The sixteen leg gates take vls through a filter so that their kicks stay off
the level buffer. The mean gate charge of the legs is not the same in the
ring's DC state and while it oscillates, and it moves a little whenever the
frequency changes. After each such change vleg returns to vls only at the
filter's time constant, near 150 ns behind 100 kOhm, which is most of a
200 ns input step. ``study/core_steps.sp`` records vleg
and vls. The following table gives vleg - vls at tt for the chosen design,
with the filter of one unit and with five units in series (a variant of
``cells/core.spice``, run with ``-cells``).

=================================  ==============  ==============
Time after the ring starts         One unit (mV)   Five units (mV)
=================================  ==============  ==============
0 to 40 ns                         3.72            5.46
120 to 160 ns                      0.29            2.77
360 to 400 ns (first step)         0.07            0.46
680 to 1060 ns (steps 9 to 17)     0.03 to 0.04    -0.19 to -0.27
INL of the run (%)                 0.35            0.43
=================================  ==============  ==============

Behind five units vleg lags the rising frequency by a quarter of a
millivolt, and the INL rises by 0.08% of span. One unit with the 1 pF
settles with about 45 ns, and the ripple on vleg is 1.2 to 2.6 mV peak to
peak over the measured steps.

4. Candidates
=============

4.1 Level select and leg
------------------------

V_LS and the leg were taken along the ridge where the legs carry a similar
current, with the top weight at one half. The following table gives the INL
at each corner, the lowest and highest frequency over the corners and the
smallest span at a corner, from the stepped runs with the first cut's stage
(every width 1/0.85 of the present one, commit "Window study: span judged at
the corners"). ``make window`` runs the same grid on the present stage.

========  =====  =====  =======  ======  =======  ======  ===========  ==========
V_LS      Leg    tt     ss_cold  ff_hot  ff_cold  Worst   f (MHz)      Span (MHz)
(VDD)            (%)    (%)      (%)     (%)      (%)
========  =====  =====  =======  ======  =======  ======  ===========  ==========
0.500     0.750  0.36   0.62     0.26    0.81     0.81    101.0-415.0  30.9
0.525     0.625  0.23   0.44     0.52    0.53     0.53    113.3-444.8  32.9
0.550     0.500  0.27   0.82     0.79    0.08     0.82    124.0-467.7  34.9
0.550     0.625  0.83   0.41     0.16    0.97     0.97    138.1-522.2  36.4
0.575     0.500  0.45   0.34     0.51    0.41     0.51    149.3-541.7  38.2
0.600     0.375  0.23   0.79     0.98    0.50     0.98    157.3-550.1  39.7
0.600     0.500  0.92   0.53     0.18    0.39     0.92    178.3-627.2  42.5
========  =====  =====  =======  ======  =======  ======  ===========  ==========

The curvature does not move with one corner alone. Fast and hot bows the
transfer down in the middle and fast and cold bows it up, and a change of
V_LS or leg that straightens one bends the other, so the best candidates
balance the two near 0.5%. V_LS = 0.575 VDD with a leg of one half has the
lowest worst INL, the wider span of the two within 0.8%, and the higher
frequency at the slow end, which the crossings need.

4.2 Top weight
--------------

A top weight of two thirds (two series units in parallel) passes more of the
input to the ring. The following table gives its two best candidates.

========  =====  ======  =====  =======  ======  =======  ======  ==========
V_LS      Leg    Weight  tt     ss_cold  ff_hot  ff_cold  Worst   Span (MHz)
(VDD)                    (%)    (%)      (%)     (%)      (%)
========  =====  ======  =====  =======  ======  =======  ======  ==========
0.575     0.500  2/3     0.70   0.73     0.48    0.65     0.73    50.9
0.525     0.625  2/3     0.44   0.57     0.68    0.70     0.70    43.7
========  =====  ======  =====  =======  ======  =======  ======  ==========

The first of them reaches 0.91% at ff, 1.08 V and -40 C, and 0.78% at ss_cold
with best-case passives, so a weight of two thirds leaves no room at the
crossings. The weight stays at one half.

5. Chosen design at every condition
===================================

The following table gives the chosen design, with the stage of section 1, at
every condition of section 2.3, from the stepped runs. The error columns
are the distance from the best line at 0.3, 0.4, 0.5, 0.6 and 0.7 VDD.

=============  ===========  ===========  ===========  ========  ==============================
Condition      f_min (MHz)  f_max (MHz)  Span (MHz)   INL (%)   Error at 0.3 .. 0.7 VDD (%)
=============  ===========  ===========  ===========  ========  ==============================
tt             220.7        275.0        54.3         0.35      0.29 -0.03 -0.20 -0.03 0.35
ss_cold        143.3        190.0        46.7         0.47      0.05 -0.12 0.27 0.10 -0.47
ff_hot         231.2        268.4        37.2         0.54      -0.54 0.11 0.29 0.10 -0.52
ff_cold        417.9        526.0        108.1        0.50      0.50 -0.11 -0.31 0.00 0.24
ss_hot_lv      114.3        137.9        23.6         0.24      -0.21 0.17 0.12 0.06 -0.17
ff_cold_lv     266.2        340.2        74.0         0.55      0.55 -0.10 -0.35 -0.08 0.41
ff_hot_lv      173.1        201.8        28.8         0.48      -0.43 0.06 0.25 0.10 -0.48
ss_cold_hv     272.3        353.0        80.7         0.11      -0.06 0.05 0.04 0.07 -0.11
ss_hot_hv      166.4        199.0        32.7         0.39      -0.26 -0.07 0.25 0.06 -0.37
ss_cold_bcs    145.9        193.9        48.0         0.46      -0.05 -0.10 0.20 0.08 -0.46
ff_cold_wcs    410.5        515.4        104.8        0.43      0.43 -0.07 -0.29 -0.00 0.24
=============  ===========  ===========  ===========  ========  ==============================

The lowest frequency is 114.3 MHz at ss, 125 C and 1.08 V, and the highest
526.0 MHz at ff_cold. The smallest span at a corner is 37.2 MHz at ff_hot.

6. Confirmation and limits of the design
========================================

6.1 INL bench
-------------

The INL bench was run on the chosen design at the four corners with
``signoff sim signoff/orgringbridge.toml inl --corner C --samples 0``, one
thread each on a shared machine. The following table gives its figures as
the bench stands (trapezoidal steps at 3e-4, INL against the buffered
input).

=========  ===========  ===========  ===========  ========  =======
Corner     f_min (MHz)  f_max (MHz)  Span (MHz)   INL (%)   CPU (s)
=========  ===========  ===========  ===========  ========  =======
tt         221.6        274.7        53.2         0.72      527
ss_cold    144.4        191.3        46.9         0.46      392
ff_hot     231.6        267.8        36.2         0.74      641
ff_cold    420.0        527.1        107.1        0.58      899
=========  ===========  ===========  ===========  ========  =======

The frequencies agree with the stepped runs within 0.8%. The INL is up to
0.4% of span above them, in the step-to-step scatter of section 2.2 (at tt
the profile jumps by 0.4% between neighbouring steps), and every corner is
within the 1.0% of the specification. The runs take 392 to 899 s against
the 6 CPU minutes that CI has for each. The ring now runs about 15% faster
than the first cut's at every corner, and the deck's time follows it.

6.2 Power
---------

``study/ring_power.sp`` runs the stages and the phase buffers of the ring
on a supply each, at tt and mid-scale, with the ladder, node capacitors and
leg filter of the core. The first cut's stage drew 0.392 mW in the ring at
256 MHz, over the ring's 0.35 mW, so every width of the stage was scaled by
0.85. The chosen stage draws 0.328 mW in the ring and 0.193 mW in the phase
buffers at 249 MHz. The scaling moved the frequencies down by 3 to 4% and
the INL by at most 0.13% of span at the four corners.

6.3 Span
--------

The frequency span stays far below the specification's 400 MHz, as section 8
explains. The design keeps the span that a worst INL near 0.5% allows, 37 to
108 MHz over the corners.

7. Mismatch
===========

7.1 Groups of devices
---------------------

``study/run.tcl -mismatch`` runs the chosen design at tt with the kit's
mismatch models on one group of devices at a time, every other device
having ``mm_ok=0``, for seeds 1 to 3. The following table gives the INL of
each run beside the nominal 0.35%.

=====================================  ================  ==================
Group                                  INL, seeds 1-3    Worst change (%)
=====================================  ================  ==================
Ladder units (25 rppd)                 0.34 0.35 0.34    0.00
Starving devices, main and leg         0.41 0.37 0.40    +0.06
Inverters and cross-coupled PMOS       0.50 0.44 0.32    +0.15
Phase buffers                          0.40 0.40 0.36    +0.05
=====================================  ================  ==================

The ladder's 77 um2 units match well enough that their weights do not
show. The short devices of the stages dominate, mostly at the top of the
range, where the fixed delay of the inverters and the cross-coupled
handover is the largest part of a stage delay. The starving devices
(6.8 and 3.4 um2) and the phase buffers follow. Larger stage devices would
cost ring power, which stands at 0.328 of its 0.35 mW, and the worst group
moves the INL by a tenth of the room that the 1.5% limit leaves, so the
sizes are kept. The buffers' input pairs (20/2 um sg13_hv) are not in these
runs. Their offsets shift V_LS or the input by about a millivolt, which
moves the INL by about 0.02% of span on the steepest slope of section 4.1
(0.6% of span for 0.025 VDD of V_LS).

7.2 Ten samples in the INL bench
--------------------------------

The ten fixed-seed samples at tt were run once on the chosen design with
``signoff sim signoff/orgringbridge.toml inl --corner tt --samples 10 -j 2``,
the bench as it stands (section 6.1). The following table gives each
sample's figures. Each run took 470 to 530 s on one thread.

========  ========  ===========  ===========
Sample    INL (%)   f_min (MHz)  f_max (MHz)
========  ========  ===========  ===========
1         0.72      224.6        278.6
2         0.47      218.7        270.9
3         0.62      222.9        276.5
4         0.52      220.8        274.1
5         0.94      224.5        279.2
6         0.35      216.3        267.7
7         0.87      223.8        278.6
8         0.72      217.4        269.1
9         0.56      218.0        270.5
10        0.69      222.9        276.7
========  ========  ===========  ===========

The worst sample reads 0.94% against the 1.5% of the specification. The
spread from 0.35 to 0.94% is wider than the groups of section 7.1 predict
together, and most of it is the step-to-step scatter of the bench's
integration (section 2.2), which these runs share.

8. First cut
============

The first cut entered the input at ctl8 itself (w = 1), set V_LS at
0.5 VDD with a leg of 0.75, and predicted the ring from one-ring sweeps with
a tail-current equivalence for the leg. It measured 1.36% INL at tt and
1.31% at ff_cold in the channel, and 3.35% at ss_cold with ideal drivers.
Its three attempts at the frequency span are kept in the locked limits and
summarised in the following table.

=========================================  ======================================
Attempt                                    Result
=========================================  ======================================
V_LS from 0.3 to 0.7 VDD, legs 0.25 to 1   best worst-corner INL 2.3%, spans 32
                                           to 130 MHz, ratios 1.3 to 1.6
Eight stage sizings                        87 MHz span and 1.36% INL at tt,
                                           168 MHz at ff_cold, 65 MHz at ss_cold
One-time V_LS trim at 27 C and 1.2 V       slow end at ss_cold lifted to 132 MHz,
                                           INL there 4.3%
=========================================  ======================================

A linear transfer from halving weights needs a stage law that rises faster
than an exponential near V_LS, which no MOS law gives over 0.4 VDD, and the
thresholds spread the window over the corners by 2.5 to 1 while the
specification's window allows 1.6. The span row stays out of reach.

9. Attempts of this design and rows not met
===========================================

The following table records the attempts of this design at linearity.

===============================================  ==========================================
Attempt                                          Result
===============================================  ==========================================
1. Top weight 1/2, V_LS and leg along the        worst 0.51% at the corners (V_LS 0.575,
   ridge (section 4.1)                           leg 0.5), 0.54% with the crossings
2. Top weight 2/3 (section 4.2)                  worst 0.73% at the corners, 0.91% at
                                                 ff, -40 C, 1.08 V
3. Stage at 0.85 for the ring's power            worst 0.55% at every condition, ring
   (section 6.2)                                 0.328 mW
===============================================  ==========================================

The following table lists the rows of the specification that the design
does not meet, with the best figure.

=============================  ========  ===========================================
Row                            Limit     Figure
=============================  ========  ===========================================
Frequency span, every corner   400 MHz   36.2 MHz at ff_hot, 107.1 MHz at ff_cold
                                         (INL bench); out of reach (section 8)
Stretch INL, every corner      0.5%      0.46 to 0.74% in the INL bench, 0.11 to
                                         0.55% in the stepped runs
=============================  ========  ===========================================

10. Extracted core
==================

10.1 INL bench
--------------

The core was drawn (``doc/core_layout.rst``) and every core row now runs on
its capacitance-only extraction, while the schematic core no longer carries
estimated wire loads. The following table gives the INL bench on the
extracted core, from the whole CI run of commit bf300c6 (trapezoidal steps
at reltol 1e-3), except ff_cold, whose CI run passed its time-out and comes
from a single run of the same deck (``signoff sim signoff/orgringbridge.toml
inl --corner ff_cold --samples 0``).

=========  ===========  ===========  ===========  ========
Corner     f_min (MHz)  f_max (MHz)  Span (MHz)   INL (%)
=========  ===========  ===========  ===========  ========
tt         235.2        301.0        65.8         2.21
ss_cold    148.8        200.2        51.4         0.96
ff_hot     244.7        286.2        41.5         0.74
ff_cold    462.9        613.1        150.2        1.96
=========  ===========  ===========  ===========  ========

The ring runs 3 to 16% faster than the schematic core of section 6.1 and
stays within 148.8 to 613.1 MHz. The ten mismatch samples at tt read 1.96
to 2.32%, about the nominal 2.21%, so mismatch adds at most 0.11% of span.

10.2 Numerical error and the bow
--------------------------------

The same deck with its ``.options`` line changed to gear steps at reltol
1e-4 reads 1.76% at tt on the extracted core (f 235.4 to 299.5 MHz, 1785 s
of CPU). Its error profile is a smooth upward bow, +1.71% at 0.3 VDD, -1.16%
at 0.525 VDD and +1.76% at 0.7 VDD, so most of the INL is the circuit's and
about 0.45% of span at tt is the trapezoidal steps'. At ff_cold the CI deck's
profile jumps by up to 2.2% of span between neighbouring steps (+1.70% and
-0.56% at the 15th and 16th), so its 1.96% there is mostly numerical
scatter. The schematic core without wire loads reads 1.27% at tt in the CI
deck, and the schematic core of section 6.1, with its estimated loads,
0.72%: the bow grows with the loads as drawn, and its mechanism is not found
yet.

10.3 Attempt 4: level select on the extracted core
--------------------------------------------------

The divider is not drawn, so V_LS is the one knob that needs no new layout.
Three-step runs (0.3, 0.5 and 0.7 VDD, trapezoidal steps at reltol 1e-3,
the extracted core in the channel) gave the following bow. They are
quick, but at ff_cold they read 0.65% where the whole deck reads 1.96%, so
they rank candidates at tt only.

===========  ======  =======  ======  =======
V_LS (VDD)   tt      ss_cold  ff_hot  ff_cold
===========  ======  =======  ======  =======
0.525        0.09    0.85     0.84    2.21
0.550        1.23    0.09     0.36    3.16
0.575        2.30    0.82     0.54    0.65
0.600        2.13
===========  ======  =======  ======  =======

The 17-step deck with gear steps at reltol 1e-4 at V_LS = 0.55 VDD (22 of
the 40 units) reads 1.07% at tt (202.4 to 254.5 MHz), 0.31% at ss_cold
(122.7 to 164.6 MHz), 0.29% at ff_hot and 1.22% at ff_cold (390.9 to
501.3 MHz), against 1.76% at tt for 0.575 VDD. It misses 1.0% at tt and
ff_cold even without the trapezoidal error of the CI deck, and the lowest
frequency falls by 18% at ss_cold; by the same ratio ss, 125 C, 1.08 V
(119.5 MHz at 0.575 VDD, ``doc/crossings.rst``) would fall to about
99 MHz, below the 100 MHz limit. V_LS stays at 0.575 VDD.

10.4 Rows not met
-----------------

=============================  ========  ===========================================
Row                            Limit     Best figure
=============================  ========  ===========================================
INL, every corner              1.0%      2.21% at tt in CI, 1.76% at tt with gear
                                         steps (extracted core)
INL over mismatch samples      1.5%      2.32% at tt sample 3 (extracted core)
Frequency span, every corner   400 MHz   41.5 MHz at ff_hot (extracted core); out
                                         of reach (section 8)
Stretch INL, every corner      0.5%      0.74% at ff_hot (extracted core)
=============================  ========  ===========================================

Four attempts at the linearity of this design were recorded by then
(sections 4.1, 4.2, 6.2 and 10.3), and the fifth, lighter lower stages, is
in section 11.

11. Attempt 5: lighter lower stages
===================================

The model bench (``model/run.tcl``) runs the extracted core in the channel at
17 inputs with gear steps at reltol 1e-4 and a 10 ps step limit, so it
measures the bow without the CI deck's trapezoidal error, in about 3.5 CPU
minutes a corner. With it the shunt at ctl7 was tried as one unit (R) and as
its two units in parallel (R/2) in place of 2R. Both lower the weights of
stages 1 to 7 against stage 8: with R stage 8 keeps 0.95 of its weight and
the others 0.76, with R/2 0.90 and 0.52. The following table gives the
model's INL (best-fit line over 17 steps), the INL of the core's own
frequencies at the same inputs, the span and the model's SNDR, from single
runs of ``signoff sim signoff/orgringbridge.toml model --corner C --samples 0``
on each drawn ladder.

=======  ========  ==============  ===============  ==========  =========
Shunt    Corner    Model INL (%)   Core INL (%)     Span (MHz)  SNDR (dB)
=======  ========  ==============  ===============  ==========  =========
2R       tt        1.87            1.66             67.2        35.90
2R       ss_cold   0.87            0.78             51.6        46.45
2R       ff_hot    0.85            0.75             43.9        47.80
2R       ff_cold   1.43            1.26             143.0       39.27
R        tt        1.47            1.31             58.2        37.92
R        ss_cold   0.41            0.37             44.8        57.07
R        ff_hot    0.49            0.44             38.0        54.24
R        ff_cold   1.01            0.88             124.4       42.09
R/2      tt        1.00            0.89             48.9        41.14
R/2      ss_cold   0.36            0.32             37.7        50.44
R/2      ff_hot    0.18            0.15             32.0        57.34
R/2      ff_cold   0.55            0.46             104.7       47.79
=======  ========  ==============  ===============  ==========  =========

The bow falls at every corner as the lower stages get lighter, about 3.6%
of span at tt for each unit of summed weight taken from stages 1 to 7, and
the span falls with it. The ladder then took R/2 at ctl7 (its two units in
parallel, no new layout area), which halves the INL at tt and puts the SNDR
above 36 dB at every corner in these runs. The CI deck adds its trapezoidal
error on top, so the inl row is judged there. Lighter lower stages still
would need more units at ctl7 or a second parallel shunt, and the span,
already out of reach, would shrink again.

11.1 Step size of the INL deck
------------------------------

With the present ladder the whole CI run of commit af4a7f8 reads 1.14% at
tt and 1.22% at ff_cold in the INL deck, whose trapezoidal steps are limited
to 50 ps. The same deck with a smaller step limit, run once outside CI from
that run's folders, gives the figures in the following table.

=========  ===========  ========  ===========  ===========  ==========
Corner     Step limit   INL (%)   f_min (MHz)  f_max (MHz)  CPU (s)
=========  ===========  ========  ===========  ===========  ==========
tt         50 ps (CI)   1.14      246.4        294.1        385 (a)
tt         30 ps        0.99      247.0        294.3        450
tt         20 ps        0.92      247.1        294.4        637
ff_cold    50 ps (CI)   1.22      489.3        600.1        539 (a)
ff_cold    20 ps        0.46      486.0        587.4        696
=========  ===========  ========  ===========  ===========  ==========

(a) Wall time in CI beside seven other runs.

With 20 ps steps the ff_cold profile is a smooth bow and both corners
agree with the model bench (0.89% and 0.47%), so the circuit meets the 1.0%
row at every corner and the CI deck's misses are its steps'. A 20 ps limit
on all fourteen INL runs would add about 60 CPU minutes and a 30 ps limit
about 25, against a CI budget of 180 CPU minutes that the runs already fill,
so the deck kept 50 ps and the row stayed pending with these figures. The
deck of section 12 replaced it.

12. Numerical error of the INL deck
===================================

12.1 Reference
--------------

The INL figure measures the ring's frequency to about 0.2% of the frequency
itself, so the deck's integration error counts like a circuit error. At
every corner a reference is found by halving the step limit of trapezoidal
steps at reltol 1e-3 from 20 ps until the INL moves by less than 0.03% of
span. ``make inl_numerics`` runs the study (``study/numerics.tcl`` through
``signoff sim`` on the extracted core, eight runs at once), and
``tools/numerics.tcl`` reads the run folders and prints the tables below.
The figures come from that study on commit 37fa0e0 with the present
ladder (R/3 at ctl7). CPU is the analysis time that ngspice reports, with
eight runs sharing the machine.

=========  ===========  ========  ===========  ===========  ========  ==========
Corner     Step limit   INL (%)   f_min (MHz)  f_max (MHz)  CPU (s)   Move (%)
=========  ===========  ========  ===========  ===========  ========  ==========
tt         20 ps        0.660     250.15       292.69       813
tt         10 ps        0.621     250.23       292.73       1266      -0.039
tt         5 ps         0.619     250.24       292.71       2626      -0.002
ss_cold    20 ps        0.644     160.09       193.78       774
ss_cold    10 ps        0.689     160.08       193.73       1236      +0.045
ss_cold    5 ps         0.680     160.09       193.71       2570      -0.009
ff_hot     20 ps        0.495     256.00       283.33       872
ff_hot     10 ps        0.525     256.24       283.64       1267      +0.030
ff_hot     5 ps         0.524     256.29       283.70       2573      -0.002
ff_cold    20 ps        0.681     492.59       584.06       894
ff_cold    10 ps        0.629     492.71       583.66       1433      -0.052
ff_cold    5 ps         0.627     492.59       583.27       2681      -0.002
=========  ===========  ========  ===========  ===========  ========  ==========

The 5 ps runs moved by at most 0.009% of span from the 10 ps runs, so they
are the reference at every corner.

12.2 CI deck
------------

The candidates vary the step limit, the relative tolerance and the window
pacing of ``benches/inl.sp``, whose three sines hold the steps inside the
measuring windows near a length set by their frequency while the tran
line's limit governs the settling half of each step. A candidate agrees if
its distance from the reference, with the reference's own last move added,
is at most 0.1% of span at every corner. Its CI cost weights the tt run
eleven times, for the nominal run and the ten mismatch samples, which use
the same deck. The following table gives each candidate's distance from
the reference.

=============================  ========  ========  ========  ========  ========  ========
Setting (trap, step, pacing)   tt        ss_cold   ff_hot    ff_cold   CI CPU    Agrees
                                                                       (min)
=============================  ========  ========  ========  ========  ========  ========
1e-3, 50 ps (earlier CI deck)  +0.392    -0.204    -0.137    +2.563    87.0      no
1e-3, 25 ps                    +0.061    -0.038    -0.010    +0.046    136.2     yes
1e-3, 20 ps                    +0.041    -0.036    -0.028    +0.054    191.3     yes
2e-3, 20 ps                    +0.062    -0.036    -0.020    +0.052    151.7     yes
1e-3, 50 ps, 11 GHz            -0.003    +0.002    -0.002    +0.023    187.0     yes
1e-3, 50 ps, 8.7 GHz           +0.042    -0.008    +0.001    +0.034    164.5     yes
1e-3, 50 ps, 6.5 GHz           +0.042    -0.004    -0.011    +0.049    132.6     yes
1e-3, 100 ps, 6.5 GHz          +0.040    -0.010    -0.024    +0.034    143.8     yes
1e-3, 50 ps, 5.2 GHz           +0.068    -0.028    -0.002    +0.014    124.6     yes
2e-3, 50 ps, 6.5 GHz           +0.099    -0.056    -0.014    +0.040    109.0     no
=============================  ========  ========  ========  ========  ========  ========

The cheapest candidate that agrees is trapezoidal at reltol 1e-3 with a
50 ps limit and 5.2 GHz pacing, which ``benches/inl.sp`` now carries. It
reads 0.687% at tt, 0.652% at ss_cold, 0.522% at ff_hot and 0.642% at
ff_cold, and its runs took 469 to 676 s, against 1236 to 1433 s at a 10 ps
step. reltol 2e-3 with 6.5 GHz pacing would cost 16 CPU minutes less, but
it lies 0.099% from the reference at tt, which moved by 0.002% itself, so
it does not agree. A 100 ps limit outside the windows cost more CPU time
than 50 ps at tt, ff_hot and ff_cold, so it saves nothing. The earlier
CI deck's error changes sign from corner to corner and reaches 2.56% of
span at ff_cold, so the bows must never be judged on it.

The study was not repeated on the ladder of section 13, whose ring runs
within 1% of the same frequencies at every corner.

12.3 Present stage
------------------

The present stage and ladder (section 1) were run in the CI deck and in the
same deck with both its step controls halved, 10.4 GHz window pacing and a
25 ps limit (``signoff sim ... inl --samples 0`` on copies of commit
7573cc9, four runs at once). The following table gives the INL and the
analysis time that ngspice reports.

===========  ===========  ==========  ===========  ==========  ==========
Corner       CI deck (%)  CPU (s)     Halved (%)   CPU (s)     Move (%)
===========  ===========  ==========  ===========  ==========  ==========
tt           0.497        569         0.436        932         -0.062
tt_cold_hv   0.541        613         0.556        1001        +0.016
===========  ===========  ==========  ===========  ==========  ==========

The CI deck lies within 0.07% of span of the halved run at both, as it did
on the earlier stage, and reads the higher figure at tt.

13. Attempt 6: balance of the bows
==================================

Lighter lower stages move every corner's bow down together, so the worst
condition is least where the upward bow of tt meets the downward bows of
the slow cold conditions. With the shunt at ctl7 made R/3 the four corners
balance within 0.7% on the converged deck of section 12 (0.62% at tt, 0.68%
at ss_cold, 0.52% at ff_hot and 0.63% at ff_cold at 5 ps), but ``make
crossings`` then read 1.04% at ss, -40 C, 1.32 V (``ss_cold_hv``), whose
transfer bows downward and compresses at the top of the range, and 0.71% at
ss, -40 C, 1.08 V with best-case passives (``ss_cold_bcs``). So the balance
has to take in the crossings as well as the corners.

The shunt at ctl7 was tried in whole units between R/3 and R/2, each drawn
in the core's row, clean in DRC and LVS, and run in the CI deck of section
12 on its extraction (``signoff sim study/crossings.toml inl`` on a copy of
commit 0eb8f7e with the ladder and row changed). The following table gives
the INL in % of span. The R/2 ladder was run at tt and ss_cold_hv only.

============================  =====  ======  ========  =======  =======  ==========  ===========  ======
Shunt at ctl7                 Units  w7      tt        ss_cold  ff_hot   ff_cold     ss_cold_hv   Worst
============================  =====  ======  ========  =======  =======  ==========  ===========  ======
R/3, three in parallel        3      0.098   0.687     0.652    0.522    0.642       1.044        1.044
R, R and 2R in parallel       4      0.111   0.793     0.517    0.423    0.545       0.895        0.895
R, R and 3R in parallel       5      0.117   0.845     0.458    0.373    0.586       0.829        0.845
R/2, two in parallel          2      0.129   0.960                                   0.760        0.960
============================  =====  ======  ========  =======  =======  ==========  ===========  ======

At ss_cold_bcs the same ladders read 0.712, 0.585 and 0.522% (R/3, R||R||2R
and R||R||3R). Weight added to stages 1 to 7 raises tt by about three
quarters of what it takes off ss_cold_hv, and the two meet near 0.84% with
3R/7, the ladder with the least worst condition of the four.

None of the three attempts reaches 0.7% at every corner and crossing, which
the design point asks for. The bows at tt and ss_cold_hv pull the ladder in
opposite directions, and with every ladder tried the error at ss_cold_hv
falls by 0.96 to 1.24% of span from the fourteenth step to the last, a
compression that the shunts lessen but do not remove. With 3R/7 the same
compression reached 1.22% with typical devices at -40 C and 1.32 V, and the
stage's widths were then set again with a 2R/3 shunt (design failures,
section 5), which holds the design point at every corner and crossing
(README and ``doc/crossings.rst``).

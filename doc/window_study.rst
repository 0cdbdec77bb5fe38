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

   c_k = V_{LS} + 2^{\,k-8}\,(V_{in} - V_{LS}), \qquad k = 1 \ldots 8,

so stage 8 takes the input itself and stage 1 stays within 1/128 of the
input step of V_LS. A stage delay depends on its own control, and the ring
period is twice the sum of the eight delays. A ring whose stages share one
control c runs at f_u(c) with a stage delay of 1/(16 f_u), so the ring of the
core runs at

.. math::

   f(V_{in}) = 8 \Big/ \sum_{k=1}^{8} \frac{1}{f_u(c_k)} .

Each stage is a pair of inverters whose pull-downs are starved by their own
tails. A tail is a main device gated by the control and a leg gated by V_LS,
so a stage at the bottom of the range never runs on the subthreshold current
of the main device alone. Cross-coupled PMOS devices hold the halves
complementary and make the latched common-mode state of the ring unstable.
The sizes in the following table are those of ``cells/delay_cell.spice``.

========================  ===========  ========  ==========
Device                    W (um)       L (um)    Per stage
========================  ===========  ========  ==========
Inverter PMOS             4.4          0.13      2
Inverter NMOS             6.6          0.13      2
Main starving NMOS        4.0          2.0       2
Leg NMOS                  3.0          2.0       2
Cross-coupled PMOS        1.4          0.13      2
========================  ===========  ========  ==========

The chosen level select is V_LS = 0.5 VDD with a leg of 0.75 of the main
device. Section 3 gives the reasons, and section 5 the measured transfer.

2. Method
=========

Two decks under ``study/`` are run at each condition of the following table.
``ring_sweep.sp`` runs the ring of ``cells/ring.spice`` with every stage on
one control and the leg off, from VDD down to 0.3 VDD in steps of 0.05 VDD,
with the phase outputs loaded by 27 fF each. ``tail_dc.sp`` gives the tail
current of one stage against the control and against the leg gate.

==============  =======  ========  ========  ==========  ==========================
Condition       Process  VDD (V)   VDDA (V)  Temp (C)    Use
==============  =======  ========  ========  ==========  ==========================
tt              tt       1.20      3.3       27          corner
ss_cold         ss       1.08      3.0       -40         corner
ff_hot          ff       1.32      3.6       125         corner
ff_cold         ff       1.32      3.6       -40         corner
ss_27, ff_27    ss, ff   1.20      3.3       27          where a trim would be set
ss_hot_lv       ss       1.08      3.0       125         crossing of the range
ff_cold_lv      ff       1.08      3.0       -40         crossing of the range
ss_hot_hv       ss       1.32      3.6       125         crossing of a trimmed part
ss_cold_hv      ss       1.32      3.6       -40         crossing of a trimmed part
ff_hot_lv       ff       1.08      3.0       125         crossing of a trimmed part
==============  =======  ========  ========  ==========  ==========================

``tools/window.tcl`` then computes the transfer of every candidate. A stage
with control c and leg gate V_LS is taken to run as fast as a stage with the
leg off and the control that draws the same tail current. Leg ratios other
than the drawn one scale the leg current by the width ratio. The INL is the
largest distance of the 17 points from their least-squares line, in percent
of the line's span over the input range, as in ``tools/inl.tcl``.

The equivalence was checked by running the ring once more with the leg gated
at 0.5 VDD. The following table compares the measured frequency with the
table's. It holds within 1% below 0.65 VDD, which covers seven of the eight
stages, and the table reads up to 11% slow at 0.7 VDD, where stage 8 sits at
the top of the range. The table therefore bends the top of the transfer down
more than the ring does, so its INL figures are a guide and the benches of
section 5 are the measurement.

===========  ===============  ================  ===============  ===========
Condition    Control (V)      Measured (MHz)    Table (MHz)      Error (%)
===========  ===============  ================  ===============  ===========
tt           0.840            465.5             412.1            -11.5
tt           0.720            288.9             279.8            -3.1
tt           0.600            190.6             190.5            -0.1
tt           0.480            131.9             132.7            0.6
tt           0.360            97.9              98.5             0.6
ss_cold      0.756            328.9             309.9            -5.8
ss_cold      0.648            194.9             193.0            -1.0
ss_cold      0.540            114.6             115.0            0.4
ss_cold      0.432            70.0              70.4             0.6
ss_cold      0.324            51.8              51.9             0.3
===========  ===============  ================  ===============  ===========

Every table in sections 2 to 4 and 7 comes from these two commands. The
sweeps took 29 minutes with one job on a shared machine, and ``-jobs 2`` runs
two at a time::

    tclsh study/run.tcl -jobs 2 -out build/window -check 0.5
    tclsh tools/window.tcl build/window -legs "0.25 0.5 0.75 1.0" -pick 0.5,0.75

3. Candidates
=============

V_LS was taken from 0.3 to 0.7 VDD in steps of 0.05 VDD and the leg from
0.25 to 1.0 of the main device. The following table lists the ten candidates
with the lowest INL at the worst of the four corners, and the windows.

========  =====  ========  ============  ============  ============  ============
V_LS/VDD  Leg    Worst     tt            ss_cold       ff_hot        ff_cold
                 INL (%)   MHz, INL %    MHz, INL %    MHz, INL %    MHz, INL %
========  =====  ========  ============  ============  ============  ============
0.45      1.00   2.33      134-188 1.27  66-104 2.33   172-220 0.17  251-353 1.83
0.50      0.75   2.43      156-224 0.96  88-142 2.43   185-241 0.23  292-421 1.67
0.60      0.25   2.58      156-263 2.12  102-199 2.25  172-247 2.58  286-486 2.52
0.55      0.50   2.83      167-251 1.05  104-176 2.83  186-251 0.74  309-470 1.73
0.50      0.50   3.02      128-194 2.24  71-124 3.02   155-209 1.83  237-362 2.57
0.45      0.75   3.30      115-167 2.16  55-93 3.30    149-195 1.29  214-312 2.48
0.50      1.00   3.58      185-255 1.99  106-159 3.58  215-274 1.77  348-484 1.50
0.65      0.25   3.76      192-326 1.01  136-260 3.76  199-287 1.58  351-601 2.08
0.55      0.25   3.82      125-210 3.24  74-149 3.82   147-211 3.20  230-388 3.43
0.40      1.00   4.16      93-134 2.46   37-62 4.16    135-174 1.28  175-250 2.73
========  =====  ========  ============  ============  ============  ============

V_LS = 0.5 VDD with a leg of 0.75 is chosen. The candidate at 0.45 VDD with a
full leg is 0.1% better at ss_cold, but it runs 25% slower there (66 against
88 MHz at the bottom of the range) and needs a leg as large as the main
device. The candidates below 0.45 VDD are slower and less linear at every
corner, and at 0.3 and 0.35 VDD the ss_cold ring falls below the 20 MHz floor
of the sweep. Above 0.55 VDD the INL at ss_cold or ff_cold rises above 3%.

4. Predicted window of the chosen design
========================================

The following table gives the window and INL that the study predicts for
V_LS = 0.5 VDD and a leg of 0.75 at every condition.

============  ===========  ===========  ============  =========  ========
Condition     f_min (MHz)  f_max (MHz)  Span (MHz)    Ratio      INL (%)
============  ===========  ===========  ============  =========  ========
tt            156.2        224.3        68.1          1.44       0.96
ss_cold       88.5         141.6        53.2          1.60       2.43
ff_hot        184.7        240.5        55.8          1.30       0.23
ff_cold       291.9        421.3        129.4         1.44       1.67
ss_27         118.9        175.9        57.0          1.48       1.20
ff_27         195.3        271.7        76.3          1.39       0.62
ss_hot_lv     85.8         118.3        32.5          1.38       0.56
ff_cold_lv    178.7        265.4        86.6          1.49       1.47
ss_hot_hv     126.9        172.5        45.6          1.36       0.49
ss_cold_hv    178.5        273.7        95.1          1.53       1.99
ff_hot_lv     137.0        179.1        42.1          1.31       0.23
============  ===========  ===========  ============  =========  ========

The highest frequency of any condition is 421 MHz (ff_cold) and the lowest
is 86 MHz (ss_hot_lv), so the window is 4.9 to 1 against the 8 to 1 of 100
to 800 MHz. The whole window is slow rather than wide: the ring is sized for
linearity (section 6), and the bottom of the range at ss_cold and at ss,
125 C and 1.08 V lies below 100 MHz.

5. Measured transfer
====================

The benches ``inl`` and ``inl_baseline`` run the channel's analog path (bias,
both buffers, divider and core) from a 5 kOhm bridge source in 17 steps of
200 ns. The following table gives their figures, from ``tools/inl.tcl`` on
the ``wave.txt`` of each run, with the CPU time of the run on one thread of
a shared machine.

==============  =======  ===========  ===========  ==========  ========  =======
Bench           Corner   f_min (MHz)  f_max (MHz)  Span (MHz)  INL (%)   CPU (s)
==============  =======  ===========  ===========  ==========  ========  =======
inl             tt       173.0        260.1        87.1        1.36      731
inl             ff_hot   208.8        278.1        69.3        0.64      851
inl             ff_cold  326.3        494.4        168.1       1.31      1375
inl, core only  tt       171.0        259.9        88.9        2.14      525
inl, core only  ss_cold  94.7         160.6        65.9        3.35      301
inl_baseline    tt       98.0         466.8        368.9       19.72     549
==============  =======  ===========  ===========  ==========  ========  =======

At ss_cold the operating point of the bias and buffers does not converge
(gmin and source stepping fail, also with the core removed), and the
transient operating point that ngspice falls back on does not finish within
ten minutes while the ring runs. The ss_cold row therefore comes from the
same deck with the bias, buffers and divider replaced by ideal unity buffers
through 100 Ohm, and it holds the core alone. The same replacement at tt
raises the INL from 1.36 to 2.14%, although the INL is taken against the
buffered input in both runs, so the INL depends by several tenths of a
percent on what drives the core. The cause was not isolated. The ring
couples its edges back onto vin (7 mV peak to peak was seen with the first
sizing), and the two sources pass that ripple differently. The ss_cold
figure carries the same uncertainty.

The ladder takes the INL at tt from 19.7% to 1.4% of span, and the span from
369 to 87 MHz. The INL at every corner is largest at the ends of the range:
at ss_cold the bottom step lies 3.3% of span above the line, because the
main device of stage 8 is in weak inversion there and the leg holds the
stage up.

The runs use trapezoidal steps at a relative tolerance of 3e-4. The same tt
run with gear at 1e-4 (the signoff default) gave an INL of 1.33% against
1.36%, with every step 0.3% faster, and took 1707 s. Gear at 1e-3 took 607 s
but gave 1.71%, because its frequency error grows from 0.2% to 0.7% across
the range.

6. Limits of the architecture
=============================

6.1 Linear frequency from halving weights
-----------------------------------------

Write the stage delay around V_LS as d(V_LS + x) = e(x) and ask for a
transfer 1/f that is exactly 1/(a + b x). The sum over the eight weights
telescopes, so e(x) = 1/(a + bx) - 1/(a + bx/2) + e(x/256). With V_LS at the
bottom of the range (x > 0) the delay of stage 8 reaches zero when the
frequency ratio over the range reaches

.. math::

   R^2 - 7R + 8 = 0, \qquad R = 1.44,

so a linear ratio above 1.44 needs a negative delay. With V_LS at the top
(x < 0) a solution exists for any ratio, and it asks for a tail current that
rises as a near exponential of the control: for a ratio of 2 over 0.4 VDD
(0.48 V at tt) the current must rise by e for every 0.26 V. A device in
strong inversion rises faster than that near threshold and slower at the
top, and a device in weak inversion rises by e every 35 mV. No MOS law
follows that exponential over 0.4 VDD, so the transfer bends, and a leg and
an interior V_LS only trade the bend at one end against the other.

With the stage law of a current-starved cell, the best candidates give a
ratio near 1.4 and an INL of 1 to 2.5%. A frequency span of 400 MHz within
100 to 800 MHz needs a ratio of at least 2 at every corner, and no candidate
reaches 2 at any corner (the highest is 1.95, at V_LS = 0.6 VDD with a
quarter leg at ss_cold, where its INL is 2.3%).

6.2 Corner spread
-----------------

The input and V_LS follow VDD, but thresholds do not. With the leg off, the
ring at 0.7 VDD runs at 311 MHz at ss_cold and 768 MHz at ff_cold in the
first sizing, a spread of 2.5. The window rows need f_max at ss_cold of at
least 500 MHz and at ff_cold at most 800 MHz, a spread of at most 1.6, so no
fixed design of this cell meets the span at both corners even with a
perfectly linear transfer.

6.3 Stage sizing
----------------

The tail must stay well below the current of the inverters. Near it, the
inverter and the cross-coupled handover add a fixed delay that bends the top
of the transfer down. The following table gives the predicted INL at
V_LS = 0.5 VDD and a leg of 0.75 for the sizings that were tried, run with
``study/run.tcl`` and ``tools/window.tcl`` on copies of the cell with these
sizes at tt and ff_cold. The chosen sizing is the last.

==============  ============  ==========  =============  ==========  =========
Main tail W/L   Inverters     Cross PMOS  INL tt, ff_c   tt (MHz)    Notes
(um)            P/N W (um)    W (um)      (%)
==============  ============  ==========  =============  ==========  =========
1.4/1           1.0/1.5       0.5         4.15, 5.90     272-392     first cut
1.4/1           1.0/3.0       0.5         3.67, 4.81     190-273     wider NMOS
0.7/1           1.0/1.5       0.5         2.15, 2.90     137-194
1.4/2           1.0/1.5       0.5         1.52, 1.78     160-228
1.4/2           0.7/1.0       0.3         6.03, 10.39    227-365     small stage
1.4/2           1.5/2.25      0.5         1.14, 1.64     135-193
2.0/2           2.2/3.3       0.7         1.20, 1.71     147-211
4.0/2           4.4/6.6       1.4         0.96, 1.67     156-224     chosen
==============  ============  ==========  =============  ==========  =========

A 2 um tail follows the square law more closely than a 1 um one at the same
current. Scaling the whole stage up recovers some of the speed lost to a
weak tail, because the phase buffer input and the wiring stay fixed, but it
costs ring power: the chosen stage draws 0.34 mW at tt and mid-scale against
the 0.35 mW budget, so it cannot grow further.

7. Level-select trim
====================

A three-bit tap of 0.025 VDD steps around 0.5 VDD, set once at 27 C and
1.2 V so that the mid-scale frequency matches the typical part, gives the ss
part a tap of 0.55 VDD and the ff part a tap of 0.45 VDD. The following table
gives the trimmed parts at their corners and at the crossings a trim creates.

======  ========  ============  ===========  ===========  ===========  ========
Part    Tap       Condition     f_min (MHz)  f_max (MHz)  Span (MHz)   INL (%)
======  ========  ============  ===========  ===========  ===========  ========
ss      0.55      ss_cold       131.8        203.1        71.3         4.26
ss      0.55      ss_27         162.6        236.7        74.1         2.69
ss      0.55      ss_hot_lv     110.1        150.4        40.3         1.99
ss      0.55      ss_hot_hv     160.7        217.1        56.4         1.71
ss      0.55      ss_cold_hv    252.4        378.8        126.4        2.56
ff      0.45      ff_hot        149.2        195.5        46.2         1.29
ff      0.45      ff_cold       214.0        312.3        98.3         2.48
ff      0.45      ff_27         148.2        208.6        60.4         1.83
ff      0.45      ff_cold_lv    125.9        191.1        65.2         2.67
ff      0.45      ff_hot_lv     110.0        145.0        35.1         1.40
======  ========  ============  ===========  ===========  ===========  ========

The trim lifts the bottom of the range at ss_cold above 100 MHz, but it moves
each part away from the V_LS at which its transfer is straightest, and the
INL at ss_cold rises from 2.4 to 4.3%. It cannot bring the span near 400 MHz,
because the ratio over the range hardly moves with the tap. The tap is not
used, and V_LS is fixed at 0.5 VDD.

8. Rows not met
===============

The following table lists the rows of the specification that the core does
not meet, with the best figure measured or predicted here.

=============================  ========  ===================================
Row                            Limit     Figure
=============================  ========  ===================================
INL, every corner              1.0%      1.36% tt, 1.31% ff_cold, 3.35% ss_cold (core only)
Frequency span, every corner   400 MHz   168 MHz at ff_cold, 66 MHz at ss_cold
Lowest frequency, ss_cold      100 MHz   94.7 MHz (core only)
CPU time of the INL bench      10 min    12 min at tt, 23 min at ff_cold
=============================  ========  ===================================

The span is out of reach for the reasons of section 6: a linear transfer
from halving weights and this stage law stays near a ratio of 1.5, and the
corners spread the window further than 100 to 800 MHz allows. The INL row
was approached by the eight sizings of section 6.3 and stops at 1.3
to 1.4% at tt and ff_cold, set by the stage law at the ends of the range,
and at 3.4% at ss_cold, set by the weak inversion of stage 8 at the bottom.
The worst INL over mismatch samples at tt was not run, because a run of ten
samples takes two CPU hours.

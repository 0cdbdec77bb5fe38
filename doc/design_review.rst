.. ===========================================================================
.. design_review.rst -- faults found in the plan, and what covers them
.. ===========================================================================

==================================
orgringbridge design review record
==================================

1. Scope
========

The plan of the channel was read against the specification before any design
work, by readers who had no part in it. Each fault below was shown with a
worked case. A second reading of the plan added cases R2.1 to R2.5. The first
cut of the whole channel was then read as a design review (RV1 to RV6), and
the plan as changed after it was read again (AR1 to AR5). Sections 6 to 9
hold the later readings: of the extracted core and the model (RV7 to RV11),
of the plan for the balance of the bows (BR1 to BR5), of the landed
balance (RV12 to RV15), and of the model's fit, the typical crossings and
the model's steps (RV16 to RV18). Each table gives the failing case, its severity,
the fix taken and the test or run that covers it, and says whether that
test exists in the project yet.

2. Findings
===========

The findings and their status are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A six-stage ripple counter on p0 settles in 0.81 to 1.72 ns against
       ring half-periods of 0.63 to 0.91 ns, so a carry is copied half-done
       and an average of eight codes moves by 16 counts. The zero-delay
       co-simulation cannot see it.
     - Blocks the ramp rows on silicon
     - Two-bit synchronous Gray prescaler on p0, four-bit ripple counter on
       its upper bit, two holding registers on opposite edges of that bit,
       the copy chosen by the sampled Gray state
     - Logic test ``tests/logic`` (exists, Icarus, with delays on the
       prescaler and ripple flops); rows ``logic_bench`` (exists, the
       model's ring with the slow and fast Liberty delays, 1.25 to 10 ns),
       ``flow_setup`` and ``flow_hold`` (exist, p0 at 1.25 ns and the
       prescaler bit at 5 ns, routed)
   * - DR2
     - The published ladder weights pass 12% of the input to the ring on
       average, so the frequency span stays at 200 to 370 MHz.
     - Blocks ``f_span`` at every corner
     - Input at the top node (weights 2^(i-8)), window computed from a cell
       sweep before the ring was sized
     - Window study (exists, ``make window``); rows ``f_min``, ``f_max``,
       ``f_span`` at every corner (exist; ``f_min`` and ``f_span`` unmet)
   * - DR3
     - Pushing ctl8 to threshold for range collapses f_min at ss_cold, and a
       V_LS tap found per corner cannot be used by a chip that does not know
       its temperature.
     - Blocks ``f_min`` at ss_cold
     - Parallel starving leg gated by V_LS in every cell; any tap is set
       once at 27 C and 1.2 V
     - Rows ``f_min`` and ``inl`` at ss_cold (exist, met: 157.7 MHz and
       0.19% in the whole CI run of commit af4a7f8); crossing runs of the
       block benches (``make crossings``, run with the earlier ladder,
       pending)
   * - DR4
     - An sg13_hv PMOS load on VDD needs 1.21 V of gate drive, more than
       1.08 V can give, so the top of the transfer folds at ss_cold.
     - Blocks ``inl``, the window and ``buffer_pm`` at ss_cold
     - rppd load from the second stage to VDD, so the output also never
       leaves the core supply
     - ``loop`` at ss_cold and ``inl`` at the top of the range (exist);
       ``startup`` prints the buffer outputs' peak against VDD (exists)
   * - DR5
     - The ring's common-mode loop is an even loop of eight inverters, which
       latches at power-up when the cross-coupling is weak.
     - Blocks ``ring_start`` at every corner
     - Cross-coupling sized so that the latched state is unstable (see R2.2)
     - Second and third runs of ``startup`` from the latched state at both
       input ends, worst printed as ``ring_start_us``
   * - DR6
     - A cell near 0.7 VDD is fastest when cold, so ff at 1.32 V and -40 C
       sets f_max, a case the first plan never judged.
     - Degrades the margin of ``f_max``
     - Fourth locked corner ff_cold
     - Every row at ff_cold (exists)
   * - DR7
     - Logic in d_cosim draws no current, so a power figure from the
       co-simulation leaves out about 0.4 mW.
     - Degrades margin, mislabels the power row
     - Logic simulated as the kit's standard-cell SPICE in the power bench
     - ``power``, which prints its parts (exists; the ring-rate flops as
       the kit's cells, the clock-rate logic as a Liberty estimate)
   * - DR8
     - A 1% bow gives HD2 near -42.5 dBc at -6 dBFS, and a tone above 25 kHz
       puts HD2 out of band.
     - Degrades margin of ``sndr``
     - Distortion budgeted as a bow, tone below 16 kHz
     - Rows ``sndr`` and ``sndr_stretch`` (exist, model bench, tone of
       15.43 kHz)
   * - DR9
     - At least 23 ring transients at the 10-minute run ceiling fill the
       30-minute CI aim.
     - Degrades the CI aim
     - Trimmed decks, capacitance-only extraction, mismatch at tt only
     - CI wall time recorded in the README (exists)
   * - R2.1
     - clk samples 0.1 ns after a p0 edge. The fine phase has wrapped but the
       Gray flops have not settled, so one code is 16 low and a later one 16
       high, with code_valid asserted.
     - Blocks the ramp rows on silicon
     - Gray state captured again on p8. Fine phases 0 to 7 take that copy
       plus one, the others the direct state, before the ripple copy is
       picked
     - Logic test ``tests/logic`` (exists). Its samples fall 10, 50 and 90 ps
       after a p0 edge and 50 ps before one, with the prescaler's Liberty
       delays of 0.13 and 0.28 ns. With the p8 copy taken out, the test
       fails 160 codes in the delayed copies and none in the ideal one
   * - R2.2
     - Start-up could pass on a kick that only the testbench gives, while
       the latched common-mode state is stable at some corner.
     - Blocks ``ring_start`` on silicon
     - No kick. The latched state must be unstable at every corner and at
       both input ends, and the bench adds only a 1 mV imbalance
     - ``startup`` (exists). Its latched runs at both input ends start on the
       1 mV imbalance alone, within 5 ns at every corner, and its ramp run
       starts every node at zero with the supplies
   * - R2.3
     - With V_LS low, the halving weights cannot give both a frequency ratio
       of 2 and a linear frequency, so a search of the window alone picks a
       design that misses INL.
     - Blocks ``inl`` or ``f_span``
     - Window study computes INL of frequency together with the window, over
       V_LS up to 0.7 VDD
     - Window study (exists)
   * - R2.4
     - With V_LS trimmed per process, a trimmed ss part is fastest at 1.32 V
       and a trimmed ff part has its smallest span at 1.08 V and 125 C, and
       neither case is simulated.
     - Degrades ``f_max`` and ``f_span``
     - No tap is built. The window study finds that a three-bit tap lifts
       f_min at ss_cold to 132 MHz but raises its INL to 4.3% and does not
       help the span. Without a tap there is no trim port. The crossings
       ff at 125 C and 1.08 V, and ss at 1.32 V hot and cold, are run
     - ``make crossings`` (exists, ``doc/crossings.rst``): with the earlier
       ladder the ring stays within 119.5 to 611.4 MHz at the eight
       crossings; two start-up runs and the present ladder are not yet
       rerun (pending)
   * - R2.5
     - The loop bench named no input level. At 0.7 VDD the second stage of a
       buffer has least current, so a mid-scale run can pass while the top of
       the range has under 55 degrees.
     - Blocks ``buffer_pm``
     - ``loop`` runs each buffer at 0.3, 0.5 and 0.7 VDD and every value is
       judged
     - ``loop`` (exists), with the core's decoupling in place. The lowest
       margin is 71.5 degrees, in the level buffer at ff_hot and 0.3 VDD

3. Review of the first cut
==========================

The first cut of the whole channel was read as a design review, with a whole
CI run on a clean clone. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - ``inl`` fitted the frequency against the buffered vin. A buffer that
       clips at 0.66 VDD gives the last two steps the same input and the
       same frequency, so the INL does not move although the last point is
       10% of span off the line against the bridge.
     - A broken buffer could not fail ``inl``
     - The frequency is fitted against the programmed bridge midpoint (node
       ``bridge``, the source behind the bridge resistance). The worst
       distance of vin from it is printed as ``buffer_error_mv``
     - tcltest ``inl-1.5`` (exists): a buffer clipping at 0.66 VDD gives
       7.42% INL against the bridge and 0% against vin; ``inl-3.6`` fails a
       record without the bridge column
   * - RV2
     - Above the buffers' unity-gain frequency the core's inputs see about
       5 kOhm, so each ring edge kicks vin and vls, and the INL moved from
       1.36% to 2.14% when only the drivers of the core changed.
     - Degrades the INL margin
     - Decoupling inside the core (see AR1 to AR3). The ``inl`` bench prints
       the worst peak-to-peak ripple within a step on every node that feeds
       the ring, and ``loop`` runs at 0.3, 0.5 and 0.7 VDD at every corner
       with the decoupling in place
     - ``inl`` (exists): ``ripple_vin_mv``, ``ripple_vls_mv``,
       ``ripple_ctl8_mv``, ``ripple_ctl7_mv``, ``ripple_vleg_mv``; ``loop``
       (exists)
   * - RV3
     - ``code_valid`` rose two clocks after reset whether the ring ran or
       not, so a ring that starts late gives code 0 flagged valid, then a
       wrong code across the ring-side reset release.
     - Invalid data marked valid
     - ``code_valid`` waits for the ring-side reset seen through the
       synchronisers and two clocks more, and a code is valid only when the
       total moved in its own period and in the periods before and after it
     - Logic test ``tests/logic`` (exists): the ring starts 0.5 us after
       reset and stops for 15 clocks, at 100 to 800 MHz, in the RTL and the
       gate-level netlist. The first cut fails it with code 0 flagged valid
   * - RV4
     - The ss_cold INL and f_min on the pending list came from a deck with
       ideal buffers.
     - Wrong figures on the list
     - Every figure is taken from the project's own decks
     - Pending list, read at each review
   * - RV5
     - The operating point of the bias and both buffers does not converge
       at ss_cold from ngspice's own start, and the benches held their nodes
       for it. A bias with a second DC state would look the same.
     - Possible start-up fault hidden by the benches
     - Cause: the start-up leg of the bias pulls up with about 0.4 uA, which
       the conductances of gmin stepping overwhelm (with a 0.5/40 um
       pull-up in place of 0.5/100 um, the bias and input buffer alone
       converge), and source stepping passes through the bias's second
       state below about 1.35 V of VDDA.
       With both supplies swept slowly up and down at ss_cold, the bias
       starts at 1.35 V and stops at 1.00 V, and above that the two sweeps
       agree within 0.11%. So there is one DC state from 3.0 to 3.6 V and the
       circuit is kept. The benches now give Newton only ``.nodeset`` guides,
       and the ring finds its own state
     - ``make bias_states`` (exists, every corner); the ramp run of
       ``startup`` from all nodes at zero at every corner (exists)
   * - RV6
     - The span row needs a frequency ratio and a corner spread that no
       design of this architecture reaches with binary weights.
     - Blocks ``f_span``
     - Span recorded out of reach with three attempts. The design point
       moves to INL first, with the top ladder weight free
     - Window study with the top weight as a variable
       (``doc/window_study.rst``, sections 4 to 9): 0.55% at every
       condition in the stepped runs of the schematic core. On the
       extracted core the ``inl`` row reads 0.74 to 2.21% in CI and stays
       pending (same document, section 10); ``f_span`` stays pending with
       its best figure

4. Review of the changed plan
=============================

The plan as changed after the first cut was read again against the
specification and the first cut's tables. Its findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR1
     - A series R and C at the core's inputs with its corner at three times
       the crossover still loads the buffer, and the level buffer's margin
       at ff_hot and 0.3 VDD falls to 47 to 56 degrees.
     - Blocks ``buffer_pm``
     - No capacitor on a buffer output inside its loop
     - ``loop`` at 0.3, 0.5 and 0.7 VDD at every corner with the decoupling
       in place (exists); lowest margin 72.2 degrees, level buffer at
       ff_hot and 0.3 VDD on the extracted core (whole CI run of commit
       bf300c6)
   * - AR2
     - A series resistor on vls that carries the ladder current puts a
       common weight of about 0.075 on every stage, and the INL rises to 1.4
       to 2.8%.
     - Blocks ``inl``
     - The ladder's shunts return straight to the buffered vls; only the
       leg gates, which carry no DC, sit behind a resistor and a cmim
     - ``inl`` at every corner (exists)
   * - AR3
     - With a top weight of one half, ctl8 is a ladder node of about
       10 kOhm, and its kicks are neither held nor seen by an RC on vin.
     - Degrades the INL margin; measurement hazard
     - A 0.5 pF cmim on every ladder node, ctl1 to ctl8 (a starving gate
       on any bare ladder node follows its drain)
     - ``inl`` prints the ripple on ctl8, ctl7 and vleg (exists); on the
       extracted core ctl8 carries 12.8 to 36.3 mV peak to peak within a
       step (ss_cold to ff_hot) and vin at most 3.4 mV (ff_hot), in the
       whole CI run of commit bf300c6 and, for ff_cold, a single run of
       the same deck (27.2 and 1.4 mV)
   * - AR4
     - A model built from one cell's delay table is 17% of span off at the
       bottom of the range at tt.
     - Blocks ``model_agreement``
     - Each stage's delay in place from the extracted core's phase spacings
       at eight inputs a corner
     - ``model`` at every corner (exists; 0.008 to 0.061% of span at the
       nine check inputs in the whole CI run of commit af4a7f8)
   * - AR5
     - The first cut's INL runs alone take 185 of the 240 CPU minutes that
       30 minutes on 8 cores give.
     - A time-out fails its row; CI over its aim
     - The baseline is a make target (``make inl_baseline``,
       ``doc/inl_baseline.rst``), each bench's time-out is about 1.5 times
       its longest measured run, and the decks run faster without dropping
       a step (section 5)
     - ``.ci/run`` prints the summed and longest run of each configuration
       and of each of its benches from signoff's records (section 5)


5. Run times
============

CI runs on 8 cores and must end within 40 minutes. The runs of all
configurations, each counted as its wall time in signoff's logs while eight
runs share the machine, must add up to at most 300 CPU minutes, and no run
may take more than 20 minutes. ``.ci/run`` prints, for every configuration,
the sum and the longest run of the whole and of each bench, check and
planted fault (``tools/run_times.tcl``), so the budget below can be filled
from one CI log. A run is the folder of one bench at one corner or sample,
deck and post script together, and lasts from the birth of its log to the
log's last change.

5.1 Budget
----------

The following table gives the CPU minutes of each part in the whole CI runs
of commits 7573cc9, 20e1ecd, 57f0e21 and 843d647, and the budget. Commit
7573cc9 ran the INL bench at the four typical crossings in a configuration
of its own; since commit 20e1ecd they run in ``make crossings``, outside CI.
Commit 57f0e21 has the model bench's earlier stepped run (5.2 GHz pacing,
one run), and commit 843d647 its present one (14 GHz, two runs at once);
those two ran on the same machine the same day.

==============================  =====  ========  ========  ========  ========  ========
Part                            Runs   7573cc9   20e1ecd   57f0e21   843d647   Budget
==============================  =====  ========  ========  ========  ========  ========
inl, 4 corners and 10 samples   14     145.6     135.1     138.2     145.0     205
channel                         4      38.4      32.5      37.8      39.6      26
startup                         4      29.0      26.5      30.6      30.9      21
model                           4      26.5      20.8      24.3      23.4      14
flow, power, loop, logic        7      12.7      9.8       12.4      12.8      12
planted faults, run last        10     25.4      21.2      23.9      26.2      14
core, buffer and bias           8      8.3       5.4       6.5       10.0      8
inl at the typical crossings    4      47.4
Whole run                              333.3     251.3     273.6     287.9     300
Wall time (s)                          2639      2326      2565      2642      2400
==============================  =====  ========  ========  ========  ========  ========

The runs of commits 57f0e21 and 843d647 stay within the 300 CPU minutes but
not within the 40 minutes, with the earlier and the present stepped run
alike: the channel's run at ff_cold took 15.4 and 16.0 minutes there, 12.9
in the run of commit 20e1ecd. The present stepped run adds 77 s and 14.3
CPU minutes to the run of the same day. The whole CI run of commit 80fa504,
with the same product as commit 843d647 and two hours later, took 2776 s
and 304.7 CPU minutes (channel at ff_cold 17.5 minutes, startup at ff_cold
13.0), over both limits, so the run times on this machine moved by 5% with
nothing changed. The channel, start-up, model and
fault lines run over their own lines, and the INL line under its own,
because a run's wall time grows with the load beside it (the fourteen INL
runs took 135.1 to 145.0 minutes with the same deck).

The wall time is set by the order of the runs, which the locked rows fix.
The fourteen INL runs fill two waves of about 10 minutes each, the
channel's run at ff_cold (12.9 minutes) starts only when the second wave
ends, and the planted fault then reruns the model's four corners at once
(6.3 minutes at ff_cold in the run of commit 20e1ecd, 6.8 in those of
commits 57f0e21 and 843d647), beside the smaller configurations. A shorter
channel run at ff_cold or a cheaper model bench is the next saving, since
each sits on the path that sets the wall time.

5.2 Savings
-----------

Each change was measured with ``signoff sim signoff/orgringbridge.toml
BENCH --corner C --samples 0`` on the deck of commit bd6c3a2 (before) and on
the present deck (after), both runs started together on two cores of this
machine while other work shared it. CPU time is the user time of the whole
command. The load moved from pair to pair, so only the two runs of one pair
compare. The following table gives both figures and both CPU times.

=========  ========  ===============  ==========  ==========  ==========  ==========
Bench      Corner    Figure           Before      After       Before (s)  After (s)
=========  ========  ===============  ==========  ==========  ==========  ==========
startup    ff_cold   ring_start_us    0.0017971   0.0017971   551         496
startup    tt        ring_start_us    0.002686    0.002686    337         286
startup    ss_cold   ring_start_us    0.0040991   0.0040991   222         180
startup    ff_hot    ring_start_us    0.00205     0.00205     428         370
channel    ff_cold   min_rise_counts  4.75        4.75        771         604
channel    tt        min_rise_counts  2.125       2.125       474         305
channel    ss_cold   min_rise_counts  1.625       1.75        316         225
channel    ff_hot    min_rise_counts  1.375       1.125       581         387
=========  ========  ===============  ==========  ==========  ==========  ==========

The bias start reads 0 us after the ramp in every start-up run, before and
after. The start-up runs add up to 1538 s before and 1332 s after (13%
less), and the channel runs to 2142 s and 1521 s (29% less).

Start-up. The ramp run pauses 100 ns after the ramp. If p0 has risen at
least ten times in those 100 ns (100 MHz, the lowest frequency of the
window), the ring has started and the run ends there. Otherwise it goes on
to 10.6 us as before. Its step limit is 0.3 ns in place of 0.2 ns. The
latched runs and the bias start are unchanged. The ramp run took 355 s in
place of 426 s at ff_cold, 220 s in place of 272 s at tt, 122 s in place of
164 s at ss_cold and 288 s in place of 347 s at ff_hot, and the latched runs
the same as before. At every corner the ring runs before the ramp ends
(from 4.95 us at ff_cold, 5.86 us at tt, 7.79 us at ss_cold and 4.99 us at
ff_hot, within 0.03 us of the earlier deck) and the bias settles within 10%
by 6.13 us, so both rows read 0 after the ramp and every ramp run ends at
10.1 us.

The step limit was chosen by ramp runs alone, early end included, counted
in Newton iterations because the load moves the seconds by up to a quarter.
Limits of 0.2, 0.5 and 1 ns took 245, 209 and 195 thousand iterations at
tt and 354, 310 and 304 thousand at ff_cold. A limit of 0.5 ns passed the
four corners but stopped at "timestep too small" at ss, -40 C, 1.32 V,
where 0.3 ns and 0.2 ns end (287 s and 315 s, against 353 s for the earlier
deck); gear steps at 0.5 ns also end there but took 365 s. A looser
tolerance is no way out either: at reltol 5e-3 the ramp run stopped at
ff_cold. With 0.3 ns the ramp run also ends at ss_cold with best-case
passives, the other crossing where 1 ns steps had stopped it (203 s).

Channel. The deck runs at reltol 1e-2 in place of 5e-3, keeps none of the
logic's event nodes (``esave none``), and ends at 4.37 us, after the last
clock period that the post script reads (4.32 to 4.36 us), so the same 98
codes are read. In runs of the first 1.2 us at tt, the co-simulation held
the steps near 56 ps and rejected 27% of them (134 thousand Newton
iterations), where the same circuit without any event-driven instance ran at
the 100 ps limit with none rejected (66 thousand). At reltol 1e-2 the run
took 87 thousand iterations with 18% of its steps rejected, and most steps
sit at the limit. Doubling the step limit at reltol 5e-3 changed nothing,
and leaving out the event nodes took 5% off with the same steps. The looser
tolerance moves the ring's frequency smoothly along the ramp: the averages
of eight codes read 0.25 to 4.5 counts higher at tt (at most 2.4%) and 6.5
to 12.4 counts higher at ff_cold (2.1 to 3.6%). The row judges the smallest
rise between those averages against 0.125 counts, and it moved by at most
0.25 counts at the four corners.

5.3 Convergence
---------------

A figure that rests on the steps is shown beside a run of the same deck
with every step limit halved (start-up: ramp run 0.15 ns and latched runs
50 ps, channel: 50 ps), as the following table gives.

=========  ========  ========================  ==========  ==========
Bench      Corner    Figure                    Deck        Halved
=========  ========  ========================  ==========  ==========
startup    ff_cold   ring_start_us             0.0017971   0.0018034
                     ring running in the ramp  4.953 us    4.934 us
                     CPU (s)                   496         486
startup    tt        ring_start_us             0.002686    0.0027149
                     ring running in the ramp  5.862 us    5.853 us
                     CPU (s)                   286         347
channel    ff_cold   min_rise_counts           4.75        4.875
                     CPU (s)                   604         492
channel    tt        min_rise_counts           2.125       2.125
                     CPU (s)                   305         371
=========  ========  ========================  ==========  ==========

The channel's halved runs bring the averages of eight codes to within 0.9
counts of the earlier deck at tt, and to 3.3 to 9.1 counts above it at
ff_cold (6.5 to 12.4 at the deck's steps). The frequency offset of section
5.2 therefore follows the step limit as well as the tolerance, while the
smallest rise stays within one eighth of a count.

5.4 Benches left as they are
----------------------------

The power, flow, loop, logic and model benches were looked at and left as
they are, for the following reasons.

- ``power`` (tt only, 176 s): the step limit of 100 ps holds every step
  with none rejected, and a longer limit only adds rejected steps (in a
  latched start-up run 200 ps took 31% more iterations than 100 ps).
  Averages over 100 to 250, 150 to 300 and 300 to 450 ns read 0.97678,
  0.97648 and 0.97491 mW for the deck's part, so a run of 300 ns would move
  the figure by 0.16% to save about one CPU minute.
- ``flow`` (287 s): detailed routing takes 205 of the 251 s of the stock
  flow and global routing 25 s, while the GDS merge takes 2 s and the final
  report 7 s. A looser placement would move the setup slack, which is
  0.118 ns at the slow corner.
- ``loop`` and ``logic`` take seconds (``loop`` 4 s at ff_cold and tt, ``logic`` 10 s).
- ``model`` (4.5 to 6.0 minutes at the four corners in the whole CI run of
  commit 20e1ecd): the stepped ring run of the extracted core takes 267 to
  448 s of it in the run of commit 7573cc9, the stage noise 18 to 26 s and
  the tone in Icarus 22 to 28 s. The stepped run at reltol 2e-3 in place of
  1e-3 took 220 s in place of 245 s at tt and 247 s in place of 347 s at
  ff_cold (single ``signoff sim`` runs, four at once on commit 7573cc9), but
  moved the agreement at ff_cold from 0.084 to 0.844% and the model's INL
  from 0.46 to 1.12%, so the run keeps reltol 1e-3. The stepped run has
  since taken finer window steps and two runs at once (section 9, RV18).

5.5 Time-outs
-------------

Each bench's time-out is about 1.5 times its longest run under CI load. The
start-up and channel runs of the whole CI run of commit 75f1215 took 1.25
and 1.34 times the sums of the earlier decks' runs in section 5.2, so a run
under CI load is taken as 1.35 times its time there. The following table
gives the time-outs.

===========  ================================  ==========  ========  ==========
Bench        Longest run                       Here (s)    CI (s)    Time-out
===========  ================================  ==========  ========  ==========
inl          ff_cold, CI run of c8cb888                    693       17 min
startup      ff_cold                           496         670       17 min
channel      ff_cold                           604         815       20 min
model        ff_cold, CI run of 7573cc9                    498       11 min
flow         (no corners)                      287         387       10 min
power        tt                                176         238       6 min
loop         ff_cold                           4           6         1 min
logic        (no corners)                      10          14        1 min
core_ends    ff_cold (signoff/core.toml)       114         154       4 min
===========  ================================  ==========  ========  ==========

The times of ``core_ends`` come from ``signoff run signoff/core.toml -j 2``,
which passed, and the others from the runs of sections 5.2 to 5.4. The
channel's run at ff_cold under CI load comes to 13.6 minutes, so its
time-out of 20 minutes is 1.47 times that run. In the whole CI run of commit
20e1ecd the longest runs took 11.8 minutes (inl), 9.6 (startup), 12.9
(channel), 6.0 (model) and 5.6 (flow), and in that of commit 7573cc9, with
the typical crossings' runs beside them, 12.7, 10.5, 15.7, 8.3 and 7.9.

signoff starts a configuration's runs in the order of its rows, which the
locked limits file sets, and has no key for another order. The ``inl`` rows
come first, so its fourteen runs start first.

6. Review of the extracted core and the model
=============================================

The channel with the drawn core (commit 75f1215) was read as a design
review, with a whole CI run on a clean clone and the INL waveforms of that
run measured again with a line through every edge of each window. Its
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV7
     - The locked ``f_span`` row gave its three attempts as sentences,
       while signoff reads each ``out_of_reach`` entry as a file, so its
       spec check stopped at ``f_span`` and judged neither the rows after
       it nor the planted faults.
     - Every later row and every fault went unjudged
     - The locked row names three record files, ``doc/span/*.rst``, one
       attempt each
     - Whole CI run of commit 1593b62: every row of ``signoff/orgringbridge.toml``
       and all four planted faults judged, ``f_span`` printed as unmet and
       out of reach
   * - RV8
     - The INL deck's trapezoidal steps of at most 50 ps read 1.14% at tt
       against 0.92% at 20 ps, and scatter by up to 2% of span between
       neighbouring steps at ff_cold.
     - The main row was judged on numerical error
     - A reference found by halving the step at every corner, and a CI
       deck within 0.1% of span of it at every corner, chosen by its
       measured CPU time
     - ``make inl_numerics``, table in ``doc/window_study.rst``, section
       12: the CI deck lies within 0.049% of span of the reference
   * - RV9
     - The INL bowed upward at tt and downward at ss_cold and ff_hot, and
       the ladder had been set for the least bow at tt alone, so tt set the
       worst corner with a thin margin.
     - Degrades the INL margin
     - The shunt at ctl7 set by the balance, first R/3 for the corners and
       then 3R/7 (two units and a branch of three in parallel) for the
       corners and crossings together
     - ``inl`` at every corner and ``make crossings``
       (``doc/window_study.rst``, section 13; ``doc/crossings.rst``)
   * - RV10
     - No planted circuit fault moved a figure of the model, because the
       model is fitted to the core that it is compared with.
     - A required planted case was missing
     - The lower unit of the ctl3 shunt returned to vin
       (``tests/faults/ladder_shunt_on_vin.patch``, schematic and drawn
       row), which bows the transfer that the model is built from
     - Planted fault ``ladder_shunt_on_vin`` on ``spec:sndr``, judged
       caught in the whole CI run of commit 1593b62 (SNDR 29.4 dB at tt, and below 36 dB at all four corners)
   * - RV11
     - The crossings table came from the earlier ladder (2R at ctl7), and
       two start-up cells had stopped on a numerical error.
     - Corners not closed
     - ``make crossings`` rerun on the present core and start-up deck
     - ``doc/crossings.rst``

7. Review of the balance plan
=============================

The plan for the balance, the converged deck, the fourth planted fault and
the drawn buffer and bias was read against the specification, the locked
limits and the landed design. Its findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - A fault's copy keeps the built layouts, so a slip patched into a
       drawn block's schematic alone leaves its extraction, and so the row,
       unchanged.
     - A planted fault could not be caught
     - A fault in a drawn block patches its layout script too and gives
       ``build = "make layout"``
     - ``ladder_shunt_on_vin`` and ``ladder_unit_left_out`` patch
       ``layout/core.tcl`` and rebuild; the missing Miller capacitor follows
       once the buffer is drawn
   * - BR2
     - The 20 ps figure at tt was about 0.12% of span from convergence, and
       the bows used for the balance came from the 50 ps deck.
     - The balance could have been set on numerical error
     - Reference by halving at every corner before the ladder was judged,
       CI deck within 0.1% of span of it
     - ``make inl_numerics`` (``doc/window_study.rst``, section 12): 10 and
       5 ps agree within 0.01% of span at every corner
   * - BR3
     - The present runs, a converged INL deck and a fault that reruns the
       model add up to more CPU time than the budget of the time.
     - CI over its budget
     - Savings first, then the cheapest deck that agrees; the budget is set
       for 8 cores
     - Section 5.1 (run times of the whole CI run of commit 1593b62)
   * - BR4
     - After the balance a ladder slip must raise the INL to about 2.5% to
       move the model's SNDR below 33 dB; the 2R shunt at ctl7 gives only
       35.9 dB at tt.
     - The fourth fault might not be caught
     - A slip that puts weight on the lower stages, chosen by single model
       runs at the four corners
     - ``ladder_shunt_on_vin`` (SNDR 29.4 dB at tt, and below 36 dB at all four corners)
   * - BR5
     - The plan gave the ladder as one unit between vin and vls, and the
       phase-margin row's margin at ff, 125 C, 1.08 V had not been rerun
       with the final shunts.
     - Minor
     - ``loop`` rerun at the crossings with the 3R/7 ladder
     - ``doc/crossings.rst``: 68.2 degrees at ff, 125 C, 1.08 V, level buffer at 0.3 VDD

8. Review of the landed balance
===============================

The ladder with R/3 at ctl7 (commit 37fa0e0) was run again on a clean clone,
with the INL deck at 10 and 5 ps at every corner and a few start-up and
channel runs. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV12
     - The 50 ps CI deck read 3.19% at ff_cold against 0.63% converged, and
       its error changed sign from corner to corner.
     - The main row was judged on numerical error
     - The CI deck of ``doc/window_study.rst``, section 12
     - ``make inl_numerics``; ``inl`` in CI
   * - RV13
     - The start-up ramp run stopped at "timestep too small" when the
       analog supply came up 5 us after the core supply at a cold slow
       corner.
     - A row at the edge of the solver
     - Not fixed yet: ramp runs in three supply orders at the four corners
       are the next step's
     - None yet (``signoff/pending``, key ``supply_orders``)
   * - RV14
     - The channel deck finds its operating point at ss_cold only from node
       sets made for the bottom of the input range.
     - A bench that depends on the solver's luck
     - Not fixed yet: node sets that follow the input, or the ring held and
       released, are the next step's
     - None yet (``signoff/pending``, key ``channel_operating_point``)
   * - RV15
     - Comments cited window-study sections that did not exist, and the
       pending list kept the ``tool:`` rows and the INL reason of an older
       ladder.
     - Records untrue
     - Records written from the final CI run
     - ``signoff/pending``, README and ``doc/window_study.rst`` from the
       whole CI run of commit 1593b62

9. Review of the model and the typical crossings
================================================

Three later findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV16
     - The model, fitted to two periods after a kicked start, lay 1.4 to
       4.0% of span off the settled core.
     - Row judged on unsettled runs
     - Fit and agreement on one stepped, settled run
     - ``model_agreement`` in CI
   * - RV17
     - INL 1.22% with typical devices at -40 C, 1.32 V, where no bench ran.
     - Main row missed
     - Wider inverter PMOS, narrower tails, 2R/3 at ctl7
     - ``make crossings``, twelve crossings
   * - RV18
     - The model's stepped run read the ring 1.74% of span slow at ff_hot
       against converged steps.
     - Row judged on an unconverged run
     - Window steps near 10 ps, two runs at once
     - ``make model_steps``, four corners

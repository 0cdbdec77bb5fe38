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
the plan as changed after it was read again (AR1 to AR5). Each table gives
the failing case, its severity, the fix taken and the test or run that
covers it, and says whether that test exists in the project yet.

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
     - ``.ci/run`` prints each configuration's summed run time from
       signoff's records


5. Run times
============

The runs of one CI pass must add up to at most 180 CPU minutes, so that CI
still ends within its limit on two cores, and no run may take more than 20
minutes. The following table gives each bench's CPU time a run, measured
with ``signoff sim signoff/orgringbridge.toml BENCH --corner C --samples 0``
on the schematic core of commit 31c6375, one run a core. ``inl`` runs eleven
times at tt (the corner and ten mismatch samples) and once at each other
corner.

=========  ======  =========  ========  ========  ========  ===========
Bench      Runs    tt (s)     ss_cold   ff_hot    ff_cold   Sum (min)
=========  ======  =========  ========  ========  ========  ===========
inl        14      303        260       300       410       71.7
channel    4       408        198       538       697       30.7
startup    4       235        143       305       445       18.8
loop       4       3          4         4         6         0.3
power      1       38                                       0.6
=========  ======  =========  ========  ========  ========  ===========

The runs add up to about 122 minutes, against 238 in the first cut's CI run,
and the longest is ``channel`` at ff_cold with 11.6 minutes. The planted
fault reruns ``loop`` at every corner, which adds well under a minute. The
speed-ups and the tighter runs that they were checked against are listed in
the following table, for the same deck at the same corner.

=========  ================================  ================================
Bench      Change                            Against the tighter run
=========  ================================  ================================
inl        trapezoidal steps at reltol       gear at 1e-4 (20 and 34 min): INL
           1e-3 in place of 3e-4, 1.8 times  +0.04% of span at tt and +0.21%
           faster                            at ff_cold, f_min and f_max
                                             -0.3% at tt and -1.0% and -0.5%
                                             at ff_cold
startup    steps of at most 1 ns (ramp run)  the first cut's 0.2 ns, 20 ps,
           and 100 ps (latched runs) in      1 us and reltol 1e-3 at tt
           place of 0.2 ns and 20 ps,        (11.2 min): ring start 2.76
           latched runs of 0.6 us in place   against 2.70 ns, bias start 0
           of 1 us, ramp run to 10.6 us,     in both; reltol 1e-3 at ff_cold
           reltol 2e-3; 2.8 times faster     (10.8 min): 1.956 against
           at tt                             1.958 ns
channel    reltol 5e-3 in place of 1e-3,     reltol 1e-3 at tt (15.4 min):
           fewer saved nodes; 2.3 times      smallest rise 2.125 counts in
           faster at tt                      both; reltol 2e-3 at ff_cold
                                             (19.3 min): 4.125 against 4.25
=========  ================================  ================================

On the extracted core the runs are longer. The following table gives the
wall time of each run in the whole CI run of commit bf300c6 (eight runs at
once on 8 cores, with up to five more runs of the same decks sharing the
machine for part of it), from signoff's logs. The INL and channel runs at
ff_cold passed their time-outs there (11 and 18 minutes); their figures come
from single runs of the same decks while eight to ten runs shared the
machine.

=========  ======  =========  ========  ========  ==========  ===========
Bench      Runs    tt (s)     ss_cold   ff_hot    ff_cold     Sum (min)
=========  ======  =========  ========  ========  ==========  ===========
inl        14      453-503    452       480       689 (a)     114.5
channel    4       656        436       804       1150 (a)    50.8
startup    4       430        283       491       624         30.5
loop       4       3          3         4         14          0.4
power      1       81 (a)                                     1.4
=========  ======  =========  ========  ========  ==========  ===========

(a) single run. The runs add up to about 198 minutes against the 180 that
CI may take, and the longest is ``channel`` at ff_cold with 19.2 minutes.
The decks now solve with KLU, which takes 18% off an INL run at ff_cold
(562 against 689 s), 12% off a channel run (1016 against 1150 s) and 9% off
a start-up run (508 against 559 s) with the same figures within the
numerical scatter; if those savings hold at every corner, the sum comes to
about 170 minutes. The whole CI run of commit 515ffe6, with these decks,
measured 151.5 CPU minutes over its 27 runs, the longest being ``channel``
at ff_cold with 14.4 minutes. The start-up
ramp run takes steps of at most 0.2 ns (``doc/crossings.rst``), which costs
about the same as 1 ns did. The time-outs are 14 minutes for ``inl``, 16
for ``startup``, 3 for ``power`` and 20 for ``channel``, the limit of any
one run. The summed time of the last whole CI run is printed at the end of
its log.

The INL of this ring rests on frequency differences of about a fifth of its
mean, so a frequency error that changes by 0.05% along the range moves the
INL by about 0.2% of span. Trapezoidal steps at 3e-4 and 5e-4 moved it by
-0.17% and -0.45% at ff_cold against gear at 1e-4, no better than 1e-3. At
ff_cold the change is more than a tenth of the margin to the 1.0% limit, so
the INL figures of CI carry about 0.2% of span of numerical error until the
span grows, and a corner whose INL comes within 0.3% of a limit is to be
confirmed with gear at 1e-4 outside CI.

With the model, logic, flow and the logic's power added, the whole CI run
of commit 9bf0eac took 1623 s on 8 cores. The following table gives each
bench's summed wall time over its runs there, from signoff's logs, eight
runs at once; others are ``loop``, ``logic`` and the planted faults' runs.

=========  ======  ===========  ============
Bench      Runs    Sum (min)    Longest (s)
=========  ======  ===========  ============
inl        14      76.5         469
channel    4       37.6         802
startup    4       25.9         537
model      4       12.8         214
flow       1       4.8          287
power      1       3.2          194
others             0.7          9
=========  ======  ===========  ============

The runs add up to 161.7 minutes, and 4.6 more for the core's own
configuration, against the 180 that CI may take. The model bench is not
planted with a fault, which would rerun it at every corner (section 11.1 of
the window study gives the INL step size that the remaining budget cannot
buy).

signoff starts a configuration's runs in the order of its rows, which the
locked limits file sets, and has no key for another order. The ``inl`` rows
come first, so its fourteen runs start first.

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
worked case. A second reading of the plan added cases R2.1 to R2.5. The table
gives each failing case, its severity, the fix taken and the test or run that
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
       prescaler and ripple flops); rows ``logic_bench``, ``flow_setup`` and
       ``flow_hold`` (not built yet, pending)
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
     - Rows ``f_min`` and ``inl`` at ss_cold (exist, unmet); crossing runs
       of the block benches (not run yet, pending)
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
     - ``power``, which prints its parts (exists, without the logic yet,
       pending)
   * - DR8
     - A 1% bow gives HD2 near -42.5 dBc at -6 dBFS, and a tone above 25 kHz
       puts HD2 out of band.
     - Degrades margin of ``sndr``
     - Distortion budgeted as a bow, tone below 16 kHz
     - Rows ``sndr`` and ``sndr_stretch`` (model not built yet, pending)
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
     - Logic test ``tests/logic`` (exists), with a sample 0.1 ns after a p0
       edge and delays on the prescaler
   * - R2.2
     - Start-up could pass on a kick that only the testbench gives, while
       the latched common-mode state is stable at some corner.
     - Blocks ``ring_start`` on silicon
     - No kick. The latched state must be unstable at every corner and at
       both input ends, and the bench adds only a 1 mV imbalance
     - ``startup`` (exists)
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
       help the span. Its trimmed-part crossings are in the study
     - Window study (exists); block benches at the crossings (pending)
   * - R2.5
     - The loop bench named no input level. At 0.7 VDD the second stage of a
       buffer has least current, so a mid-scale run can pass while the top of
       the range has under 55 degrees.
     - Blocks ``buffer_pm``
     - ``loop`` runs each buffer at 0.3, 0.5 and 0.7 VDD and every value is
       judged
     - ``loop`` (exists); the lowest margin is 60.8 degrees, in the level
       buffer at ff_hot and 0.3 VDD

.. ===========================================================================
.. inl_baseline.rst -- the converter without its preweighting ladder
.. ===========================================================================

=================================
Unlinearised baseline of the ring
=================================

1. Design
=========

The baseline is the channel with the ladder taken out. Every stage of the ring
takes the buffered input as its control, and the starving legs take the
buffered V_LS straight, without the leg filter of the core. Bias, buffers,
divider, bridge model and phase loads are those of the ``inl`` bench, so the
difference between the two benches is the work of the ladder.

The bench is ``benches/inl_baseline.sp``. It steps the bridge midpoint as
``inl`` does (17 steps of 200 ns after a 200 ns preset), and ``tools/inl.tcl``
fits each step's frequency against the programmed midpoint. It gates nothing
and is not part of CI. It runs by

.. code-block:: sh

   make inl_baseline

which calls ``signoff sim benches/studies.toml inl_baseline`` at tt, ss_cold,
ff_hot and ff_cold, one corner at a time, with the kit's corner models and
the schematic cells.

2. Results
==========

The following table gives the baseline at each corner. It was made by
``make inl_baseline`` on the ring of commit 31c6375 (the first cut's stage
sizing), with trapezoidal steps at a relative tolerance of 1e-3. The four
runs took 19.3 CPU minutes in all.

========  =========  ===========  ===========  ============  =============
Corner    INL (%)    f_min (MHz)  f_max (MHz)  Span (MHz)    Buffer (mV)
========  =========  ===========  ===========  ============  =============
tt        19.48      97.96        468.44       370.48        0.43
ss_cold   19.05      51.80        329.72       277.92        0.35
ff_hot    18.28      127.13       392.83       265.71        0.52
ff_cold   14.06      180.28       861.21       680.92        0.43
========  =========  ===========  ===========  ============  =============

The buffer column is the worst distance of the input buffer's output from the
bridge midpoint over the seventeen steps.

3. Against the linearised channel
=================================

The ``inl`` bench on the same ring and the same settings gives the INL in the
following table, from ``signoff sim signoff/orgringbridge.toml inl`` at each
corner.

========  ===============  ===============
Corner    Baseline (%)     With ladder (%)
========  ===============  ===============
tt        19.48            2.39
ss_cold   19.05            0.38
ff_hot    18.28            5.81
ff_cold   14.06            2.54
========  ===============  ===============

The ladder takes the INL down by a factor of 3 to 50 and the span from 266
to 681 MHz down to 34 to 91 MHz. The baseline also leaves the 100 to 800 MHz
window at tt, ss_cold and ff_cold.

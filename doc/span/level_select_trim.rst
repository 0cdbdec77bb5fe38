.. ===========================================================================
.. level_select_trim.rst -- span attempt 3, one-time level-select trim
.. ===========================================================================

=====================================
Span attempt 3: level-select trim
=====================================

A three-bit tap of 0.025 VDD steps around 0.5 VDD was set once at 27 C and
1.2 V, so that each part's mid-scale frequency matched the typical part's.
The ss part took a tap of 0.55 VDD and the ff part 0.45 VDD, and each was
run at its corners and at the crossings that a trim creates, as recorded in
the first cut's window study (Frequency window and linearity of the ring,
commit eed9d10, section 7).

========  ======  ============  ============  ==========  ========
Part      Tap     Condition     f (MHz)       Span (MHz)  INL (%)
========  ======  ============  ============  ==========  ========
ss        0.55    ss_cold       131.8-203.1   71.3        4.26
ss        0.55    ss_cold_hv    252.4-378.8   126.4       2.56
ff        0.45    ff_cold       214.0-312.3   98.3        2.48
ff        0.45    ff_hot_lv     110.0-145.0   35.1        1.40
========  ======  ============  ============  ==========  ========

The trim lifted the slow end at ss_cold above 100 MHz but left the ratio
over the range near 1.5, so the span did not approach 400 MHz, and it raised
the INL at ss_cold from 2.4 to 4.3%. The tap was not built.

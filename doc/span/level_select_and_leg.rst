.. ===========================================================================
.. level_select_and_leg.rst -- span attempt 1, level select and leg
.. ===========================================================================

=====================================
Span attempt 1: level select and leg
=====================================

The first cut entered the input at ctl8 itself and swept the level-select
voltage V_LS from 0.3 to 0.7 VDD in steps of 0.05 VDD, with the parallel
starving leg at 0.25, 0.5, 0.75 and 1.0 of the main device, at the four
signoff corners. Each candidate was a stepped run of the schematic core
(``study/run.tcl`` and ``tools/window.tcl``), as recorded in the first cut's
window study (Frequency window and linearity of the ring, commit eed9d10,
sections 3 and 4).

The following table gives the best candidates by their worst corner.

========  =====  =============  ==============  ==============
V_LS/VDD  Leg    Worst INL (%)  Ratio range     Span (MHz)
========  =====  =============  ==============  ==============
0.45      1.00   2.33           1.28 to 1.58    38 to 102
0.50      0.75   2.43           1.30 to 1.61    54 to 129
0.60      0.25   2.58           1.44 to 1.95    75 to 200
========  =====  =============  ==============  ==============

No candidate reached a frequency ratio of 2 over the input range at any
corner, and the chosen V_LS of 0.5 VDD with a leg of 0.75 was predicted at
32 to 130 MHz of span over the corners and crossings. The span stayed far
below 400 MHz.

.. ===========================================================================
.. stage_sizing.rst -- span attempt 2, sizing of the delay cell
.. ===========================================================================

==============================
Span attempt 2: stage sizing
==============================

With V_LS at 0.5 VDD and a leg of 0.75, eight sizings of the delay cell
were tried: the main tail from 0.7/1 to 4.0/2 um, the inverters from
0.7/1.0 to 4.4/6.6 um (P/N width) and the cross-coupled PMOS from 0.3 to
1.4 um. Each was a stepped run of the schematic core at tt and ff_cold, as
recorded in the first cut's window study (Frequency window and linearity of
the ring, commit eed9d10, section 6.3).

========================  ===================  ==============
Sizing                    INL tt, ff_cold (%)  tt (MHz)
========================  ===================  ==============
first cut, tail 1.4/1     4.15, 5.90           272 to 392
tail 1.4/2                1.52, 1.78           160 to 228
chosen, tail 4.0/2        0.96, 1.67           156 to 224
========================  ===================  ==============

The chosen sizing gave 87 MHz of span and 1.36% INL at tt, 168 MHz at
ff_cold and 65 MHz at ss_cold in the channel benches of the first cut
(same document, section 5). A faster stage that widened the window bent the
transfer, because the inverters' fixed delay grows against the starved
delay near the top of the range.

.. ===========================================================================
.. datasheet.rst -- orgringbridge sensor channel datasheet
.. ===========================================================================

=============================================
orgringbridge resistive-bridge sensor channel
=============================================

1. Description
==============

orgringbridge digitises the midpoint of a tunnel-magnetoresistive half-bridge
on IHP SG13G2. The midpoint is buffered and applied to an inverse R-2R ladder
that spreads binary-weighted copies of it, set around a level-select voltage
V_LS, over the eight current-starved delay cells of a pseudo-differential
ring. The ring's frequency therefore follows the input, and the phase that
it advances in each 40 ns clock period is the channel's code at 25 MS/s. A
sinc-squared filter decimates the codes by 125 to 24-bit samples at
200 kS/s, which carry the 50 kHz signal band. The bridge and the
level-select divider are both excited by the core supply, so the code is
ratiometric to VDD.

The signal path is shown below.

.. code-block:: text

    VDD --+-- R0(1-x) --+                          VDDA
          |             | mid (0.3 to 0.7 VDD)       |
          +-- R0(1+x) --+--> [buffer] ----- vin --+  [bias] -- ib_in, ib_ls
          |                                       |
          +-- rppd divider -- tap --> [buffer] -- vls
                                                  |
             core:  ladder (inverse R-2R, 29 rppd units) -> ctl1 .. ctl8
                    ring (8 pseudo-differential current-starved cells)
                    phase buffers -> p0 .. p15
                                                  |
    clk 25 MHz --> logic: Gray prescaler on p0, ripple counter on its upper
                   bit, holding registers, phase sampler, first difference
                   -> code (25 MS/s) -> sinc-squared decimator by 125
                   -> sample (200 kS/s)

The buffers and the bias run from VDDA in sg13_hv devices. The second stage of
each buffer is an NMOS common-source device with an rppd load to VDD, so no
buffer output can rise above the core supply in any order of power-up. The
ladder, ring and phase buffers form the drawn core (``doc/core_layout.rst``).

2. Pins
=======

The pins of the channel are listed in the following table. The phases
p0 to p15 run between the core and the logic inside the channel.

==================  =========  ==========================================================
Pin                 Direction  Function
==================  =========  ==========================================================
mid                 input      bridge midpoint, 0.3 to 0.7 VDD, bridge arms of 10 kOhm
vdd                 supply     core supply, also the bridge and divider excitation
vdda                supply     analog supply of the bias and both buffers
vss                 supply     ground
clk                 input      sample clock, 25 MHz
rst_n               input      asynchronous reset, active low
code[9:0]           output     ring phase advanced in the last clock period, in 1/16 period
code_valid          output     code is complete and the ring moved before, in and after it
sample[23:0]        output     sinc-squared sum of 125 x 125 weighted codes
sample_valid        output     one clock every 125, when all 249 weighted codes were valid
==================  =========  ==========================================================

3. Operating conditions
=======================

The channel works over the conditions in the following table, and every row
of section 4 is held over them at the four corners of section 3.1.

=========================  ========  ========  ========  ======
Quantity                   Min       Typ       Max       Unit
=========================  ========  ========  ========  ======
Core supply VDD            1.08      1.2       1.32      V
Analog supply VDDA         3.0       3.3       3.6       V
Temperature                -40       27        125       C
Bridge midpoint            0.3 VDD             0.7 VDD   V
Clock                                25                  MHz
=========================  ========  ========  ========  ======

3.1 Corners
-----------

The rows are judged at the corners in the following table. ff_cold is
included because a cell driven near 0.7 VDD is fastest when cold.

=========  =======  ========  =========  =========  ========
Corner     Process  VDD (V)   VDDA (V)   Temp (C)   Passives
=========  =======  ========  =========  =========  ========
tt         tt       1.2       3.3        27         typical
ss_cold    ss       1.08      3.0        -40        wcs
ff_hot     ff       1.32      3.6        125        bcs
ff_cold    ff       1.32      3.6        -40        bcs
=========  =======  ========  =========  =========  ========

The blocks were also run at eight crossings of the range outside CI
(``doc/crossings.rst``).

4. Electrical characteristics
=============================

Every row below is simulated by ``signoff run signoff/orgringbridge.toml``
in the whole CI run of commit 9bf0eac on a clean clone, at the four corners
of section 3.1, unless the row names fewer. The core (ladder, ring and phase
buffers) is simulated from its capacitance-only extraction, and the bias,
buffers and divider from their schematics, as they are not drawn yet. The
model rows come from the real-number model, whose parameters are taken from
block runs of the extracted core at the same corner. The following table
gives the worst figure of each row and the corner where it occurs.

.. list-table::
   :header-rows: 1
   :widths: 30 10 16 12 14 18

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
     - Status
   * - INL of input to frequency, 17 steps, best-fit line (% of span)
     - at most 1.0
     - 1.22 (tt 1.14, ss_cold 0.19, ff_hot 0.25)
     - ff_cold
     - extracted core
     - missed, pending
   * - INL over 10 fixed-seed mismatch samples at tt (% of span)
     - at most 1.5
     - 1.45 (1.19 to 1.45)
     - tt, sample 3
     - extracted core
     - met
   * - Lowest ring frequency over the input range (MHz)
     - at least 100
     - 157.7
     - ss_cold
     - extracted core
     - met
   * - Highest ring frequency over the input range (MHz)
     - at most 800
     - 600.1
     - ff_cold
     - extracted core
     - met
   * - Ring frequency span over the input range (MHz)
     - at least 400
     - 29.9 (47.7 tt, 37.6 ss_cold, 110.8 ff_cold)
     - ff_hot
     - extracted core
     - out of reach, pending
   * - Phase margin of each buffer, loaded by the network (degrees)
     - at least 55
     - 69.8
     - ff_hot, level buffer
     - schematic buffers
     - met (tabled)
   * - Ring start after both supplies ramp in 10 us (us)
     - at most 0.5
     - 0.0041
     - ss_cold, latched start
     - extracted core
     - met (tabled)
   * - Bias settled within 10% after the ramp (us)
     - at most 0.5
     - 0
     - every corner
     - schematic
     - met (tabled)
   * - Smallest rise of eight-code averages on a full-scale ramp, tt (counts)
     - at least 0.125
     - 2.125
     - tt
     - extracted core, logic in d_cosim
     - met (tabled)
   * - Smallest rise of eight-code averages on a full-scale ramp (counts)
     - at least 0.125
     - 1.375
     - ff_hot
     - extracted core, logic in d_cosim
     - met (tabled)
   * - Power at mid-scale, logic included, bridge excluded (mW)
     - at most 2.0
     - 1.47
     - tt only
     - extracted core, standard cells, Liberty
     - met (tabled)
   * - SNDR, -6 dBFS tone, 50 kHz band (dB)
     - at least 36
     - 41.1 (50.5 ss_cold, 57.3 ff_hot, 47.0 ff_cold)
     - tt
     - model
     - met (tabled)
   * - Model against extracted core, nine inputs (% of span)
     - at most 1.0
     - 0.061
     - ff_cold
     - model against extracted
     - met (tabled)
   * - Stretch: INL (% of span)
     - at most 0.5
     - 1.22
     - ff_cold
     - extracted core
     - missed (stretch)
   * - Stretch: SNDR (dB)
     - at least 44
     - 41.1
     - tt
     - model
     - missed (stretch)

signoff 1.6c stops judging the rows at the frequency-span row, because it
reads the locked out-of-reach records as file names, so the rows after it
are simulated and tabled but not judged ("tabled" above); the figures are
those of its table. The INL rows are judged on the CI deck, which takes trapezoidal steps at a
relative tolerance of 1e-3 to fit the run budget. The model bench measures
the same extracted core with gear steps at reltol 1e-4 at 17 inputs and
reads a lower bow (section 6), so part of the CI figure is numerical
(``doc/window_study.rst``, section 10.2).

4.1 Transfer
------------

The ring frequency and its error from the best-fit line at every corner are
plotted below, from the INL bench of the same CI run.

.. image:: transfer.png

The model's line fit at each corner, before any calibration, is given in the
following table (figures of the model bench in the same CI run).

==========  ===============  ============  ========  ============  ================
Corner      Gain (MHz/V)     Offset (MHz)  INL (%)   SNDR (dB)     Agreement (%)
==========  ===============  ============  ========  ============  ================
tt          101.9            271.0         1.00      41.1          0.011
ss_cold     87.5             176.9         0.36      50.5          0.008
ff_hot      60.4             269.6         0.18      57.3          0.012
ff_cold     199.9            537.0         0.55      47.0          0.061
==========  ===============  ============  ========  ============  ================

Gain and offset are those of the best-fit line of ring frequency against the
bridge midpoint, with the offset at 0.5 VDD, before any calibration. The
model's INL is taken from the same line over the 17 steps of the INL bench.

4.2 Logic
---------

The logic rows come from the RTL and the routed logic, on which no corner
bears, as the following table shows (same CI run). The setup slack is the
slow corner's (0.418 ns at the fast one) and the hold slack the fast
corner's (0.257 ns at the slow one).

============================================  ===========  ==========
Check                                         Limit        Figure
============================================  ===========  ==========
Logic bench, failed checks                    0            0
Reset test, outputs unknown after reset       0            0
Setup slack, slow and fast, 5% derate (ns)    at least 0   0.118
Hold slack, slow and fast, 5% derate (ns)     at least 0   0.109
Routing and antenna violations                0            0
============================================  ===========  ==========

The logic bench drives three copies of the logic (no delay, and the fast and
slow Liberty clock-to-output delays of the ring-rate flops) from the model's
ring over periods of 1.25 to 10 ns with unequal edge spacing, sweeps the
clock edge across the ring period, and checks every valid code, the
code_valid rule and the decimated samples. The flow constrains phase[0] at
1.25 ns, the prescaler's upper bit at 5 ns and clk at 40 ns, and times the
routed design one corner at a time.

4.3 Power
---------

The power row is taken at 1.2 V, 3.3 V and 27 C with a mid-scale input and
the bridge on a supply of its own. Its parts are given in the following
table (power bench, same CI run).

=======================================  ============  =====================================
Part                                     Power (mW)    Source
=======================================  ============  =====================================
Analog blocks on VDD (core, divider)     0.759         extracted core, transistors
Analog blocks on VDDA (bias, buffers)    0.139         schematic, transistors
Ring-rate flops                          0.078         kit's standard-cell SPICE
Clock-rate logic                         0.497         Liberty estimate (OpenSTA, typical)
Total                                    1.472         limit 2.0
=======================================  ============  =====================================

The ring runs at 265.9 MHz in this run. The clock-rate part is estimated by
OpenSTA from the typical Liberty with the switching activity of a short
Icarus run of the synthesised logic at mid-scale (989 instances). The same
estimate puts the ring-rate flops at 0.167 mW, about twice their simulated
figure, so the clock-rate estimate is likely on the high side.

5. Error budget
===============

The budget of the SNDR at -6 dBFS in the 50 kHz band is given in the
following table, at tt, the worst corner, from the model bench of the same
CI run.

=============================================  ============  ===============================
Contribution                                   Figure        Note
=============================================  ============  ===============================
INL of ring and ladder, model, tt              1.00%         HD2 near -41 dBc at -6 dBFS
INL of the core's own frequencies, 17 inputs   0.89%         gear steps at reltol 1e-4
Input buffer gain error                        -0.09%        gain 0.99908, shifts gain only
Input buffer offset                            0.25 mV       0.05% of the 480 mV range
Level buffer offset                            0.16 mV       shifts offset only
Mismatch, worst of 10 samples (CI deck)        1.45%         against 1.14% nominal
Jitter per stage, estimate                     871 fs        random walk of the phase
Quantisation                                   1/16 period   first-order shaped, OSR 250
SNDR, all of the above in the model            41.1 dB       limit 36 dB
=============================================  ============  ===============================

The second harmonic of the remaining upward bow sets the SNDR. The noise
floor of the spectrum below, which carries the jitter estimate and the
quantisation, lies more than 60 dB under the tone over the band.

The jitter figure is an estimate from ``.noise``: one delay cell of the
schematic, loaded by the next stage and held at its crossing, has its output
noise integrated from 1 MHz to 100 GHz and divided by the crossing slope of
the ring. Devices are silent in a transient run, so the model adds this
jitter as a seeded random walk of the ring phase. The output spectrum at tt
is plotted below.

.. image:: spectrum.png

6. Rows not met
===============

The rows in the following table are missed and stay on the pending list,
``signoff/pending``, with their best figures.

=====================================  ============  ==========================================
Row                                    Limit         Best figure and reason
=====================================  ============  ==========================================
INL, every corner                      1.0%          1.14% tt and 1.22% ff_cold in CI; the
                                                     core reads 0.89% and 0.47% with exact
                                                     steps (model bench), and the CI deck's
                                                     trapezoidal steps add the rest
Frequency span, every corner           400 MHz       29.9 MHz at ff_hot; out of reach
Stretch INL                            0.5%          1.22% at ff_cold
Stretch SNDR                           44 dB         41.1 dB at tt
=====================================  ============  ==========================================

The frequency span is out of reach with INL held near 1%: a span of
400 MHz inside 100 to 800 MHz needs a frequency ratio of about 2.9 over the
input range at every corner, while binary ladder weights on a MOS stage law
keep the INL within 1% only up to a ratio near 1.5. Five attempts at the
linearity are recorded in ``doc/window_study.rst`` (sections 4, 6, 7, 10.3
and 11).

7. Layout
=========

The drawn core (ladder, ring and phase buffers, 15,602 um2) is clean in DRC
and matches its schematic in LVS (``signoff run signoff/core.toml``). It is
described in ``doc/core_layout.rst`` and shown below.

.. image:: core_layout.png

8. Verification
===============

``make test`` runs the Tcl and logic tests and then ``signoff run`` on both
configurations. Only a SIGNOFF PASS is signed off. The plots of this
datasheet are made by ``make plots`` from the last signoff run
(``tools/plot.tcl``), and the layout picture by ``layout/picture.py`` in
KLayout.

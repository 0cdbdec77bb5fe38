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
             core:  ladder (inverse R-2R, 27 rppd units) -> ctl1 .. ctl8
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

The buffers, the start-up and the INL bench were also run outside CI at
twelve crossings of the range (``doc/crossings.rst``): eight with slow and
fast devices and four with typical devices and passives at 1.08 and 1.32 V
and -40 and 125 C. Every one of those rows is met there but the
out-of-reach span. The worst INL is 0.64% at ss, -40 C, 1.08 V with
best-case passives, and with typical devices it is 0.54% at -40 C and
1.32 V. The channel, power and model benches were not run at the
crossings.

4. Electrical characteristics
=============================

Every row below is simulated and judged by ``signoff run
signoff/orgringbridge.toml`` in the whole CI run of commit 20e1ecd on a clean
clone, at the four corners of section 3.1, unless the row names fewer. The
core (ladder, ring and phase buffers) is simulated from its capacitance-only
extraction, and the bias, buffers and divider from their schematics, as they
are not drawn yet. The model rows come from the real-number model, whose
parameters are taken from block runs of the extracted core at the same
corner. The model rows, and the model figures of sections 4.1 and 5, come
from the whole CI run of commit 843d647, whose model bench takes the
stepped runs of section 4.1; every other figure of that run equals the one
given here. The following table gives the worst figure of each row and the
corner where it occurs.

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
     - 0.600 (tt 0.497, ff_hot 0.409, ff_cold 0.454)
     - ss_cold
     - extracted core
     - met
   * - INL over 10 fixed-seed mismatch samples at tt (% of span)
     - at most 1.5
     - 0.615 (0.373 to 0.615)
     - tt, sample 10
     - extracted core
     - met
   * - Lowest ring frequency over the input range (MHz)
     - at least 100
     - 144.3
     - ss_cold
     - extracted core
     - met
   * - Highest ring frequency over the input range (MHz)
     - at most 800
     - 537.9
     - ff_cold
     - extracted core
     - met
   * - Ring frequency span over the input range (MHz)
     - at least 400
     - 30.7 (44.1 tt, 36.1 ss_cold, 93.3 ff_cold)
     - ff_hot
     - extracted core
     - out of reach, pending
   * - Phase margin of each buffer, loaded by the network (degrees)
     - at least 55
     - 70.1
     - ff_hot, level buffer
     - schematic buffers
     - met
   * - Ring start after both supplies ramp in 10 us (us)
     - at most 0.5
     - 0.0043
     - ss_cold, latched start
     - extracted core
     - met
   * - Bias settled within 10% after the ramp (us)
     - at most 0.5
     - 0
     - every corner
     - schematic
     - met
   * - Smallest rise of eight-code averages on a full-scale ramp, tt (counts)
     - at least 0.125
     - 1.75
     - tt
     - extracted core, logic in d_cosim
     - met
   * - Smallest rise of eight-code averages on a full-scale ramp (counts)
     - at least 0.125
     - 1.0
     - ff_hot
     - extracted core, logic in d_cosim
     - met
   * - Power at mid-scale, logic included, bridge excluded (mW)
     - at most 2.0
     - 1.42
     - tt only
     - extracted core, standard cells, Liberty
     - met
   * - SNDR, -6 dBFS tone, 50 kHz band (dB)
     - at least 36
     - 46.0 (tt 49.9, ff_hot 50.0, ff_cold 51.4)
     - ss_cold
     - model
     - met
   * - Model against extracted core, nine inputs (% of span)
     - at most 1.0
     - 0.187
     - ss_cold
     - model against extracted
     - met
   * - Stretch: INL (% of span)
     - at most 0.5
     - 0.600
     - ss_cold
     - extracted core
     - missed (stretch)
   * - Stretch: SNDR (dB)
     - at least 44
     - 46.0
     - ss_cold
     - model
     - met (stretch)

The INL deck takes trapezoidal steps at reltol 1e-3 with its measuring
windows paced near 30 ps. Against a reference found by halving the step
limit to 5 ps, it read within 0.07% of span at every corner on the earlier
stage, and within 0.07% of a run with its pacing and step limit halved at
tt and at tt, -40 C, 1.32 V on the present one (window study, sections 12.2
and 12.3). The stage's widths and the shunt at ctl7 (2R/3) balance the
upward bow at 27 C against the bend at the top of the range at -40 C and
1.32 V (design failures, section 5).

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
tt          91.8             250.2         0.48      49.9          0.182
ss_cold     83.7             162.6         0.56      46.0          0.187
ff_hot      58.3             258.6         0.38      50.0          0.148
ff_cold     175.6            491.3         0.32      51.4          0.091
==========  ===============  ============  ========  ============  ================

Gain and offset are those of the best-fit line of ring frequency against the
bridge midpoint, with the offset at 0.5 VDD, before any calibration. The
model's INL is taken from the same line over the 17 steps of the INL bench.
The model is fitted to a stepped run of the extracted core over the INL
bench's 17 inputs (200 ns at the first, 105 ns at each other), taken as two
runs at once, 0.3 to 0.5 VDD and 0.5 to 0.7 VDD, the second with 0.5 VDD
held first and not kept, so that every input above the lowest follows a
step of 0.025 VDD. Its knots are at the eight odd steps, and the agreement
is its largest distance from that run's settled frequencies at the nine
even steps, 0.3 to 0.7 VDD.

The stepped runs take trapezoidal steps at reltol 1e-3 with a 50 ps limit,
held near 10 ps in each measuring window by pacing at 14 GHz. The following
table gives their distance from the same runs with the step limit halved
and the pacing doubled until the last halving moved the nine frequencies by
less than 0.1% of span, in % of span at the nine even steps, with the
ngspice analysis times of both, summed over the two runs (``make
model_steps`` on commit f2e23a1, the four corners at once, up to 24 runs
on 8 cores, which lengthens the times; rows ``model_steps``, at most 1.0%,
and ``model_steps_reference``, at most 0.1%, met at every corner).

==========  =========  ========  ==========  =================  =========  =========
Corner      Largest    Mean      Last move   Reference steps    Deck (s)   Ref. (s)
==========  =========  ========  ==========  =================  =========  =========
tt          0.095      -0.087    0.070       12.5 ps, 56 GHz    1615       3240
ss_cold     0.029      -0.012    0.032       12.5 ps, 56 GHz    1531       3186
ff_hot      0.221      -0.190    0.085       12.5 ps, 56 GHz    1641       3224
ff_cold     0.118      -0.103    0.059       6.25 ps, 112 GHz   1927       2674
==========  =========  ========  ==========  =================  =========  =========

The runs read the ring slow on the mean at every corner, most at ff_hot,
whose span is the smallest against its frequency (12%). The references
themselves move by 0.03 to 0.11% of span from one halving to the next, and
at ff_cold the last halving read lower than the one before it. The model's
distance from the converged core is at most its agreement plus the
distance above, within the references' own moves: at most 0.37% of span,
at ff_hot.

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
Analog blocks on VDD (core, divider)     0.736         extracted core, transistors
Analog blocks on VDDA (bias, buffers)    0.139         schematic, transistors
Ring-rate flops                          0.073         kit's standard-cell SPICE
Clock-rate logic                         0.478         Liberty estimate (OpenSTA, typical)
Total                                    1.425         limit 2.0
=======================================  ============  =====================================

The ring runs at 246.2 MHz in this run. The clock-rate part is estimated by
OpenSTA from the typical Liberty with the switching activity of a short
Icarus run of the synthesised logic at mid-scale (989 instances). The same
estimate puts the ring-rate flops at 0.155 mW, about twice their simulated
figure, so the clock-rate estimate is likely on the high side.

5. Error budget
===============

The budget of the SNDR at -6 dBFS in the 50 kHz band is given in the
following table, at ss_cold, the worst corner, from the model bench of the
whole CI run of commit 843d647, with the mismatch row from the INL bench at
tt.

=============================================  ============  ===============================
Contribution                                   Figure        Note
=============================================  ============  ===============================
INL of ring and ladder, model, ss_cold         0.56%         sets the harmonics
INL of the core's own frequencies, 17 inputs   0.64%         the model bench's stepped run
Input buffer gain error                        -0.08%        gain 0.99922, shifts gain only
Input buffer offset                            0.21 mV       0.05% of the 432 mV range
Level buffer offset                            0.14 mV       shifts offset only
Mismatch, worst of 10 samples at tt            0.615%        against 0.497% nominal
Jitter per stage, estimate                     349 fs        random walk of the phase
Quantisation                                   1/16 period   first-order shaped, OSR 250
SNDR, all of the above in the model            46.0 dB       limit 36 dB
=============================================  ============  ===============================

The harmonics of the remaining bow set the SNDR. The noise floor of the
spectrum below (tt), which carries the jitter estimate and the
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
``signoff/pending``, with their best figures, except the stretch rows,
which gate nothing.

=====================================  ============  ==========================================
Row                                    Limit         Best figure and reason
=====================================  ============  ==========================================
Frequency span, every corner           400 MHz       30.7 MHz at ff_hot; out of reach
Stretch INL                            0.5%          0.600% at ss_cold
=====================================  ============  ==========================================

The frequency span is out of reach with INL held near 1%: a span of
400 MHz inside 100 to 800 MHz needs a frequency ratio of about 2.9 over the
input range at every corner, while binary ladder weights on a MOS stage law
keep the INL within 1% only up to a ratio near 1.5. The attempts at the
span are recorded in ``doc/span/``, and those at the linearity in
``doc/window_study.rst`` (sections 4, 6, 7, 10.3, 11 and 13) and in the
design failures (section 5). The design point of 0.7% holds at every corner
and at the twelve crossings of section 3.

7. Layout
=========

The drawn core (ladder, ring and phase buffers, 15,728 um2) is clean in DRC
and matches its schematic in LVS (``signoff run signoff/core.toml``). It is
described in ``doc/core_layout.rst`` and shown below.

.. image:: core_layout.png

8. Verification
===============

``make test`` runs the Tcl and logic tests and ``signoff run`` on every
configuration in ``signoff/``. Only a SIGNOFF PASS is signed off. The plots of this
datasheet are made by ``make plots`` from the last signoff run
(``tools/plot.tcl``), and the layout picture by ``layout/picture.py`` in
KLayout.

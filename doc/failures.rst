.. ===========================================================================
.. failures.rst -- design failures met on the way, with cause and fix
.. ===========================================================================

==============================
orgringbridge design failures
==============================

1. Circuits
===========

Each failure below was met in a simulation of this project and is kept with
its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - The ring's latched common-mode state was stable, so the ring could
       stay silent after power-up
     - The two halves of a stage shared one tail, so with both inputs high
       the two pull-downs tied outp to outn
     - A tail of its own for each half
   * - Predicted INL of 4 to 6%, with the top of the transfer bent down
     - A tail close to the current that the inverters can carry adds a fixed
       delay at the fast end
     - Tails of 2 um length, larger stages, and inverters well above the
       tail current
   * - The ring did not start at ff_cold at the top of the range
     - Cross-coupled PMOS devices at minimum width (0.15 um)
     - Widths of at least twice what starts there (1.4 um)
   * - Phase margin of the level buffer fell to 50.8 degrees at ff_cold with
       the final ring
     - The sixteen 3/2 um leg gates of the ring load vls, and the output
       pole fell towards the unity-gain frequency
     - Nulling resistor from 10 to 30 kOhm, which moves the zero near
       35 MHz. The margin is now at least 60.8 degrees at every corner and
       input level in the loop bench
   * - No operating point of the channel at ss_cold: dynamic gmin, true
       gmin and source stepping all failed, and the transient fallback
       stalled on the ring
     - The start-up leg's pull-up of about 0.4 uA is a fold for gmin
       stepping, and source stepping passes through the bias's own state at
       low supply
     - The benches give Newton nodesets near the working point and hold no
       node. A slow sweep of both supplies up and down at every corner
       (make bias_states) shows one DC state from 3.0 to 3.6 V, so the
       circuit was not changed
   * - Buffer start-up leg drew 1.0 to 1.8 uA after start-up
     - The 0.5/40 um pull-up of the start-up leg was too strong
     - Pull-up lengthened to 0.5/100 um, 0.42 to 0.72 uA, with start-up
       unchanged
   * - Unity-gain frequency of a buffer at ss, 125 C and 1.08 V fell to
       10.1 MHz at the top of the range
     - The pair's weak-inversion gm falls with temperature, and the second
       stage has least current at the top
     - Miller capacitor 0.18 pF reduced to 0.15 pF, now 11.7 MHz
   * - The ring ran about 16% faster with bare ladder nodes than with stiff
       controls
     - A starving gate on a ladder node of 10 to 13 kOhm follows its drain
       through the channel capacitance
     - A 0.5 pF cmim on every ladder node, which leaves 3.2%
   * - vleg lagged the input steps by up to 0.5 mV behind the 100 kOhm leg
       filter, 0.08% of span of INL
     - The mean gate charge of the legs moves with the ring frequency and
       relaxed with about 150 ns
     - One 20 kOhm unit, about 45 ns
   * - Ring power 0.392 mW against 0.35 mW at mid-scale
     - V_LS at 0.575 VDD raised the mid-scale frequency to 256 MHz
     - Every stage width scaled to 0.85, giving 0.328 mW
   * - A top ladder weight of 2/3 gave 0.91% INL at ff, -40 C and 1.08 V
     - More of the input reaches the ring and deepens the upward bow when
       fast and cold
     - Top weight kept at 1/2
   * - INL of the extracted core 2.21% at tt in CI (1.76% with gear
       steps at 1e-4), against 0.72% for the schematic core with its
       estimated wire loads
     - The transfer bows upward at both ends at every corner, most at tt.
       The schematic core, which now carries no wire loads, reads 1.27% at
       tt in the same deck and the extracted core 2.21%, so the bow grows
       with the drawn loads. Its mechanism is not found yet
     - None yet: a level select of 0.525 to 0.6 VDD does not bring every
       corner below 2.2%, and the row stays pending (window study,
       section 10)
   * - With R/3 at ctl7 the INL read 1.04% at ss, -40 C, 1.32 V in
       ``make crossings``, while every corner stayed within 0.69%
     - The ladder had been balanced on the four corners alone, and at that
       crossing the transfer bows downward and compresses over the last
       steps of the range
     - 3R/7 at ctl7 (two units and a branch of three in parallel), which
       balances tt against that crossing: 0.85% there and 0.868% at tt in
       CI (window study, section 13)
   * - With 3R/7 at ctl7 the INL bench read 1.2236% with typical devices
       at -40 C, 1.32 V and 3.6 V, where no bench had run, falling over the
       last three steps of the range
     - There the ring runs fastest, the tail comes nearest the current
       that the inverters carry, and the fixed delay bends the top down. A
       heavier ctl7 shunt lessens the bend but deepens the upward bow at
       27 C
     - Inverter PMOS 4.68 um, main starving devices 3.23 um with legs of
       1.62 um, and 2R/3 at ctl7: 0.541% there and 0.497% at tt on the INL
       bench (section 5)

2. Logic
========

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - Verilator flagged the ripple vector as driven from several blocks,
       which vlnggen treats as fatal
     - One ``always_ff`` per stage inside a loop drove one vector
     - A flop of its own per stage inside the generate block
   * - Simulation delays in the RTL stopped Verilator, the slang reader and
       the native Yosys reader
     - Timing controls and ``parameter realtime``
     - ``--no-timing``, ``read_slang --ignore-timing`` and ``parameter real``
   * - vlnggen wrote a hidden library from ``.sv`` sources and exited 0 when
       Verilator failed
     - It names its output after the first ``.v`` argument
     - The sources are joined into one ``cosim_top.v``, and the make rule
       tests that the library exists
   * - A Yosys buffer landed on the prescaler's upper bit, the ripple
       counter's clock
     - ``insbuf`` with no selection buffers internal aliases too
     - ``insbuf`` is limited to ports
   * - Yosys ``write_spice`` gave cell pins in Liberty order, without the
       supplies
     - It does not read the kit's subcircuit order
     - ``tools/verilog_spice.tcl`` writes pins in the order of the kit's
       ``.subckt`` lines, with a test against that file
   * - code_valid flagged code 0 valid while the ring was silent or still
       held in its own reset
     - The flag followed neither the ring-side reset nor the movement of
       the total
     - The flag waits for the ring-side reset seen through the
       synchronisers and two clocks more, and needs a moving total around
       each code. A test starts the ring 0.5 us after reset and stops it
       for 15 clocks
   * - With a ring at exactly 100 MHz and a late reset release, code_valid
       rose one clock late in the logic bench (15 failed checks)
     - The counter and both holding registers left reset at 0, a state the
       ring never reaches, so the total fell back by 64 at the third phase[0]
       edge after the release
     - The count leaves reset at 1, with stage 0 holding its bit inverted,
       so every stage is still a flop with a reset to 0
   * - The flow read a setup slack of -0.147 ns at the slow corner on the
       sampler's copy of the counter's lowest bit
     - Synthesis merges stage 0 with held_fall[0], which loads the same bit
       on the same edge, so the generated clock ripple_1 sits on that copy,
       and its path to the sampler was timed from the p0 edge through the
       clock's source latency
     - The copy is bounded as data from its own clock pin, and the path from
       the generated clock's source to the first stages is cut in the SDC

3. Benches and measurements
===========================

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - Loop bench read -130 degrees of margin at a false 0 dB crossing near
       900 MHz
     - Plain voltage injection assumes the inn gate impedance far above the
       output impedance, which fails at hundreds of MHz
     - Voltage and current injection at the same point, and the first
       falling crossing
   * - Loop bench ran its AC sweeps with no excitation
     - ``@Vprobe_$out[acmag]`` was read as a list index in the control
       language
     - ``@Vprobe_{$out}[acmag]``
   * - A failed measure printed an empty ``phase_margin_deg``, and the
       cosim smoke test passed on a wrong code
     - A failed ``meas`` leaves its name unset, and ``>`` inside ``let`` is
       an output redirect
     - Guards that end the run with an error, and ``gt``/``lt``
   * - Measures of the power bench with ``param=`` failed on their second
       evaluation
     - A ``tran`` inside ``.control`` made ngspice evaluate the ``.meas``
       cards twice
     - The power deck runs a plain ``.tran`` card
   * - The model lay 1.35 to 3.22% of span off the extracted core's settled
       transfer at nine inputs, with a gain 1.2 to 4.4% steeper, while its
       agreement row read at most 0.023%
     - Its ring runs measured two periods after a start with every ladder
       node and the leg filter raised by a kick found at the lowest input,
       which is not the frequency that the running ring settles to, and the
       agreement row compared the model with those same runs
     - One stepped run over the INL bench's seventeen inputs, 105 ns a step
       after a 200 ns start, with the spacings over the last 25 ns of each,
       knots at the odd steps and agreement at the even ones. The steps
       settle within 0.14% of span by 80 ns at every corner, and at tt the
       model lies within 0.24% of span of the INL bench
   * - The whole CI run of commit 7573cc9 took 2639 s and 333.3 CPU
       minutes, against 40 minutes and 300
     - The INL bench at the four typical crossings ran in CI in a
       configuration of its own, 47.4 CPU minutes beside the channel's
       276.4. A cheaper model ring run at reltol 2e-3 moved the model's
       agreement at ff_cold from 0.084 to 0.844%
     - The typical crossings run in ``make crossings`` with the other eight
       crossings, outside CI, and the model's run is unchanged
   * - Window study sweeps at a 40 ps step were 1.4% off in frequency
     - The step was fixed while the ring period changed by ten times
     - The step follows the measured period
   * - The INL bench with gear at reltol 1e-3 moved the INL by 0.4%
     - Its frequency error changed with frequency
     - Trapezoidal steps at reltol 3e-4, whose error of 0.35% is the same at
       every step
   * - The window study reads up to 11.5% slow at 0.7 VDD
     - It folds the leg in by matching tail current, which holds only below
       0.65 VDD
     - Not fixed. The study is a guide, and the INL bench is the measurement
   * - Ring periods of SG13G2 transients depended on the maximum step, by
       0.4% at 100 ps and 245 MHz
     - With no event-driven instance in the deck, the step was held at the
       maximum step, so the step, not the truncation error, set the accuracy
     - Ring benches set the maximum step: 0.04% at 20 ps against a 5 ps run
   * - The channel bench took twice the time of the same circuit without its
       logic
     - Any event-driven instance in ngspice, even one bridge on a DC node,
       made the steps of a plain inverter ring fall from 100 ps to about
       17 ps, whatever the maximum step, trtol or Newton iteration limit
     - None for the step count. The channel bench runs trapezoidal steps at
       reltol 5e-3, whose smallest rise is that of a run at 1e-3
   * - The loop bench hung at ff_cold and 0.7 VDD with the Miller capacitor
       left out
     - Gmin stepping with the Sparse solver met singular matrices, and the
       transient fallback never settles with the ring running
     - KLU
   * - The loop bench found no operating point at ff_cold and 0.7 VDD once
       V_LS moved to 0.575 VDD
     - Gmin and source stepping both failed with the ring in its latched
       state
     - A 1 TOhm shunt on every node (rshunt). The margins at 0.3 and 0.5
       VDD are unchanged to 0.01 degree
   * - The start-up bench took 11 CPU minutes at tt
     - Maximum steps of 0.2 ns and 20 ps and latched runs of 1 us
     - Steps of 1 ns and 100 ps, latched runs of 0.6 us and a ramp run to
       10.6 us; the ring start moves by 0.06 ns against the slower run
   * - core_ends ran its transient twice, and its measures failed on the
       second pass
     - In batch mode ngspice repeats netlist measures after the last
       command, and they fail once the deck has been reset
     - Measures in the control section, where a failed one ends the run
       with an error
   * - core_ends found no period at the top of the range at ss_cold
     - Eight periods did not fit after the settling time
     - Four periods at each end
   * - A plain 5 kOhm source in core_ends took about a fifth off vin - vls
       at the core
     - The ladder's DC current flows through the source resistance, which
       the buffers do not have at DC
     - Each buffer is stood in for by 5 kOhm in parallel with 50 uH, near 0
       Ohm at DC and 5 kOhm above about 16 MHz
   * - The window study's one-ring sweeps missed the core by about 10% in
       frequency and 1% of span in shape
     - They leave out the kicks of the ring on its control nodes
     - The study runs the whole core, stepped at DC
   * - In the study's short stepped runs the first point sat 0.3 to 0.6%
       off the line and the steps scattered by 0.1 to 0.3%
     - Settling tails add up over the earlier steps, and counting whole
       periods weighs each step's settling differently
     - Four unmeasured steps before the range, and the frequency from the
       phase at both ends of each window
   * - With the Miller capacitor left out, the loop bench hung at ff_cold
       and 0.7 VDD on the extracted core, so the planted fault gave no
       figure and counted as not caught
     - gmin and source stepping failed there and the transient fallback
       never settles with an unstable buffer
     - Node sets that follow VDDA and the input (next row); the intact
       buffers print the same margins within 0.05 degree
   * - The INL runs at ff_cold and the channel run at ff_cold passed their
       time-outs in CI on the extracted core
     - The extracted core's 961 capacitors and its faster ring at ff_cold
       (up to 612 MHz) lengthen the runs, and other runs shared the machine
     - KLU in every deck, and time-outs from single runs of the extracted
       core (doc/design_review.rst, section 5)
   * - The loop deck found no operating point at 0.7 VDD at ss, -40 C,
       1.32 V and at ff, -40 C with worst-case passives
     - Its node sets held the buffers' bias lines and tails at ss_cold
       values, up to 0.6 V from the solution at VDDA 3.6 V
     - Node sets that follow VDDA and the input
   * - The start-up ramp run stopped at "timestep too small" on node mid at
       ss, -40 C, 1.32 V and at ss_cold with best-case passives
     - Trapezoidal steps of up to 1 ns; gear steps, reltol 1e-3 or shorter
       steps all reach the end, so the stop is numerical
     - Ramp steps of at most 0.2 ns, with KLU
   * - The power run stopped at 141 ns with "timestep too small" on node
       mid in the whole CI run of commit af4a7f8, so the row had no figure
     - The deck solved with the default sparse solver, and the ladder with
       R/2 at ctl7 changed the operating point of the run
     - KLU in the power deck, as in the other decks; the run then ends at
       450 ns in 182 s
   * - The flow bench passed its 5-minute time-out in detailed routing in
       the same CI run
     - The flow takes about 5 minutes alone and longer beside seven other
       runs
     - A time-out of 12 minutes
   * - The INL deck read 1.22% at ff_cold with an error profile that jumps
       between neighbouring steps, where the model bench reads 0.47%
     - Trapezoidal steps of up to 50 ps against phase intervals of about
       100 ps at 600 MHz
     - None in CI, whose budget the finer steps exceed; 20 ps steps read
       0.46% (doc/window_study.rst, section 11.1)
   * - On a trial of the leg gates on vin as the planted model fault, the
       model bench stopped at ss_cold with four rising edges of p0 where
       its kick run needs five
     - The kick runs at the lowest input last a fixed 40 ns, so a ring
       below about 120 MHz there gives no kick. With the legs on vin they
       are off at 0.3 VDD, and the ring ran at 96 MHz (single model
       bench runs with the slip applied to commit bd6c3a2)
     - None in the bench. That slip is not planted, because its runs at the
       other corners already took 296 to 321 s of the bench's 6 minutes.
       The ctl3 shunt returned to vin is planted instead
   * - The start-up ramp run stopped at "timestep too small" on node mid at
       9.51 us at ff_cold with trapezoidal steps at reltol 5e-3, and at
       7.60 us at ss, -40 C, 1.32 V with steps of up to 0.5 ns
     - Steps that grow between the edges of the running ring, as 1 ns steps
       did at two crossings before
     - The ramp run stays at reltol 2e-3 with steps of at most 0.3 ns,
       which ends at that crossing, and ends 100 ns after the ramp once the
       ring runs
   * - A tolerance set with ``option`` in the control section did not
       change a paused and resumed run, so the ramp run could not take a
       looser tolerance once the ring ran
     - ngspice copies the options when an analysis starts, and ``reset``
       brings back the deck's own
     - The ramp run keeps one setting from start to end
   * - A ramp run paused with ``stop when time > t`` paused again at the
       next step after every ``resume``
     - The condition stays true once it has been met
     - ``delete all`` before ``resume``
   * - The whole CI run of commit c8cb888 took 2542 s on 8 cores, over the
       40 minutes that CI may take, with its runs adding up to 231 CPU
       minutes
     - The converged INL deck makes the channel's sign-off 30 minutes long,
       its planted faults then run with two cores each for 8.5 minutes,
       and the smaller configurations ran before the channel's, one after
       another
     - The smaller configurations run while the channel's faults run, and
       the Tcl and logic tests beside the build and the sign-off
   * - The flow bench stopped at "No rule to make target 2_1_floorplan.sdc"
       in the whole CI run of commit 5b80ce2
     - ``make test`` now runs the sign-off from a make with -j2, and its
       MAKEFLAGS reached the stock flow's make, whose steps are not safe in
       parallel
     - ``flow/flow.tcl`` clears MAKEFLAGS, MFLAGS and MAKELEVEL before it
       calls the stock flow; the flow then ends as before with -j2 set
       (setup slack 0.118 ns, no violation)

4. Layout
=========

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - LVS opens on some ring nodes
     - Snapping each edge of a via separately made some of them 0.195 um,
       and Magic cut no via there
     - The centre is snapped and the exact half-sizes kept
   * - Metal3 spacing errors, with slice tracks 0.15 um off
     - getcell places a cell by its bounding box, not its origin
     - Cells are placed by their recorded bounding box
   * - The kit's via5_draw refused its via (Via5 width)
     - It reads the box in internal units, while the script works in
       microns
     - TopVia1 and TopMetal1 are painted directly
   * - TopMetal1 narrower than 1.64 um (TM1.a) at the capacitor islands
     - The island pad was too small
     - A wider TopMetal1 strip over the via
   * - Contact spacing errors (Cnt.b) where the vss rails join the tap ring
     - The rail tie-ins carried contacts next to the ring's own
     - Tie-ins in diffusion and Metal1 only
   * - Ring nodes of about 20 fF, and f_min at ss_cold 82.3 MHz on the
       extracted core against 115.8 MHz on the schematic
     - Long links, complements on neighbouring lanes and Metal4 jogs over
       the row of stages
     - Gate-side alignment of the rows, tail sources in Metal1, a nodes on
       the lower lanes and b nodes on the upper, Metal5 lanes at 1.8 um
       pitch, drains on one middle column: 9.1 to 10.2 fF a node
   * - Metal3 and Metal4 spacing errors and an LVS merge between the outn
       jog and the inp gate link
     - Moving the drains to the middle column put the gate links under the
       old place of the jog
     - Both jogs leave from the middle of the slice, between the drain
       links
   * - The loop and start-up benches stopped at ".nodeset syntax error" on
       the extracted core, and the sign-off run ended on a file name too
       long while reporting it
     - The extraction named the ring nodes after their coordinates, so the
       benches' node sets on xring.a1 to xring.b8 named nodes that did not
       exist
     - Labels xring_a1 to xring_b8 on the Metal5 lanes of the core, so the
       extraction keeps the schematic's names
   * - A ladder row of 31 units shorted vleg to vss in the extraction, and
       the model bench read 4.0 to 4.7% of INL
     - The ladder's tie to vss comes down in Metal4 inside the right side
       of its tap ring and crosses the leg track. With the longer row it
       landed on the via of a slice's leg riser
     - The right side of the ladder's ring moves right until the tie is
       clear of every slice riser. The drawn ladders before then are
       unchanged

5. INL with typical devices at -40 C and 1.32 V
===============================================

The INL bench (``benches/inl.sp``, 17 steps of 200 ns) was run on the
extracted core of each candidate, one run at a time beside up to nine
others, with ``signoff sim CONFIG inl --corner C --samples 0`` on a copy of
commit 0c61174 whose delay cell, ladder and layout script carried the
candidate. The following table gives the INL in % of span at tt and at
typical devices, -40 C, 1.32 V, 3.6 V (``tt_cold_hv``). A width is given as
a ratio to the earlier cell: inverter PMOS 3.74 um, inverter NMOS 5.61 um,
main starving devices 3.4 um with legs of 1.7 um.

=======  ============================  ======  ========  ==========  ==============
Attempt  Candidate                     Shunt   tt        tt_cold_hv  Ring at tt
                                               (%)       (%)         (MHz)
=======  ============================  ======  ========  ==========  ==============
         earlier cell                  3R/7    0.868     1.224       248-294
1        PMOS x1.5                     3R/7    0.341     1.193       246-291
1        inverter NMOS x1.5            3R/7    0.646     1.402       196-228
1        PMOS and NMOS x1.5            3R/7    0.796     1.573       199-231
1        starving devices x0.8         3R/7    1.213     0.955       187-214
2        PMOS x1.5                     R/2     0.448     1.117       245-291
2        PMOS x1.5                     2R/3    0.668     1.026       243-293
2        PMOS x1.25                    2R/3    0.908     0.966       245-296
2        PMOS x1.85                    R       0.620     none        235-288
3        PMOS x1.5, starving x0.9      2R/3    0.242     0.606       210-249
3        PMOS x1.25, starving x0.95    2R/3    0.483     0.520       228-272
=======  ============================  ======  ========  ==========  ==============

One size at a time, a wider PMOS lowers the upward bow at 27 C and leaves
the bend at the cold top, a wider inverter NMOS worsens the bend, and
narrower starving devices lessen it at a cost in frequency. A heavier ctl7
shunt takes about 0.17% off the cold figure for 0.33% onto tt. The run of
the PMOS x1.85 candidate at tt_cold_hv did not end within the bench's 17
minutes, so it gave no figure. With PMOS x1.5 and 2R/3 the INL bench read
0.796% at ss, -40 C, 1.32 V and 0.495% at ff_cold.

The last candidate is the drawn one. In the same runs it reads 0.603% at
ss_cold, 0.412% at ff_hot, 0.457% at ff_cold, 0.155% at tt, -40 C, 1.08 V,
0.177% at tt, 125 C, 1.32 V, 0.228% at tt, 125 C, 1.08 V, 0.448% at ss,
-40 C, 1.32 V and 0.372% at ss, 125 C, 1.08 V, where f_min is 115.8 MHz.
The drawn row puts the ctl7 shunt's single unit in the middle and its
branch of two mirrored, where the candidate held all three on the left of
the middle. The drawn core reads 0.497% at tt, 0.600% at ss_cold, 0.409% at
ff_hot and 0.454% at ff_cold in the whole CI run of commit 20e1ecd, and
0.541% at tt, -40 C, 1.32 V in ``make crossings``.


6. The model's stepped run at ff_hot
====================================

The model bench fits the model to a stepped run of the extracted core and
judges its agreement against that same run, so no CI row could see an
error of the run itself. Against the same run with its step limit halved
and its window pacing doubled until the nine check frequencies moved by
less than 0.1% of span (``signoff sim study/model_steps.toml model_steps
--corner ff_hot`` on commit c25e3a6; reference at a 6.25 ps limit and
41.6 GHz pacing, last move 0.046%), the run of commit 25a0253 read the ring
1.34 to 1.74% of span slow at ff_hot, where 1% of span is 0.12% of the ring
frequency. Its trapezoidal steps near 28 ps in the measuring windows slow
the ring; with the step limit left at 50 ps and only the windows' steps
halved, the frequencies came within 0.03% of span of the reference chain,
so the error sits in the windows.

The following table gives single stepped runs at ff_hot against that
reference: the largest distance and the mean distance at the nine check
inputs, in % of span, and the time points of the run (a measure of its
cost that does not depend on the load beside it).

===================================  ====  ========  =======  ===========
Steps in the windows                 Runs  Largest   Mean     Time points
===================================  ====  ========  =======  ===========
5.2 GHz, 50 ps limit (earlier)       1     1.740     -1.551   49,951
10.4 GHz                             1     0.362     -0.312   71,885
13.9 GHz                             1     0.188     -0.155   86,593
13.9 GHz, 100 ps limit               1     0.179     -0.163   91,775
15.6 GHz                             1     0.142     -0.112   93,663
20.8 GHz                             1     0.057     -0.039   115,771
20.8 GHz, no input held first        2     0.057     -0.039
20.8 GHz                             2     0.052     -0.038
14 GHz (chosen)                      2     0.181     -0.148
===================================  ====  ========  =======  ===========

The error falls with the square of the step, as trapezoidal steps should,
and the time points grow with the pacing; a longer limit outside the
windows saves nothing, since the ring's own truncation error holds those
steps near 44 ps. Two runs of 0.300 to 0.500 and 0.500 to 0.700 VDD at
once keep the run's wall time. Without 0.500 VDD held first, the second
run read 0.034 MHz (0.11% of span) low at its first input, 0.525 VDD, a
knot of the model, after 200 ns from its operating point; with it, the two
runs read within 0.003 MHz of one run at every input. The runs with two
stepped runs are model bench runs (``signoff sim`` on commit c25e3a6 with
the pacing and the runs changed), the others runs of the stepped deck
alone.

With 14 GHz and two runs, ``make model_steps`` on commit f2e23a1 met both
of its rows at every corner: 0.095% at tt, 0.029% at ss_cold, 0.221% at
ff_hot and 0.118% at ff_cold, with the references' last moves 0.032 to
0.085% (datasheet, section 4.1).

The whole CI run of commit 843d647, with those settings, passed in 2642 s
and 287.9 CPU minutes, over the 40 minutes that CI may take. Commit 57f0e21,
with the earlier stepped run (5.2 GHz, one run), took 2565 s and 273.6 CPU
minutes on the same machine the same day, so the present run adds 77 s; the
channel's run at ff_cold, which sets the wall time, took 16.0 and 15.4
minutes there against 12.9 in the run of commit 20e1ecd. The earlier run is
not kept, since it leaves the model 1.6% of span off the converged core at
ff_hot and does not bring CI within its time either. A gear run with its
order raised to 3, 4 or 6 (maxord) gave the same frequencies at each order,
2.117% of span off at ff_hot with 95,424 time points, so the order does not
help. A measuring window fitted to the ring's period, shorter at the fast
corners, would take fewer fine steps; it is not built.

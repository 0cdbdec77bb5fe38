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
   * - No operating point of the channel at ss_cold: dynamic gmin, true gmin
       and source stepping all failed, and the transient fallback stalled on
       the ring
     - The bias and the two buffers together are too hard a start for
       Newton at -40 C, although each converges alone
     - The benches start Newton from the working point: the loop bench
       through nodesets that follow the input level, the transient benches
       by holding the front-end nodes for the operating point only. The
       circuit was not changed for it
   * - Buffer start-up leg drew 1.0 to 1.8 uA after start-up
     - The 0.5/40 um pull-up of the start-up leg was too strong
     - Pull-up lengthened to 0.5/100 um, 0.42 to 0.72 uA, with start-up
       unchanged
   * - Unity-gain frequency of a buffer at ss, 125 C and 1.08 V fell to
       10.1 MHz at the top of the range
     - The pair's weak-inversion gm falls with temperature, and the second
       stage has least current at the top
     - Miller capacitor 0.18 pF reduced to 0.15 pF, now 11.7 MHz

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
     - None found; the cost is recorded in the README

# ============================================================================
# constraint.sdc -- clocks and exceptions of the channel logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set clk_period  40.0
set ring_period 1.25

create_clock -name clk -period $clk_period [get_ports clk]

# phase[8] is the complement of phase[0] in the pseudo-differential ring, so
# it rises half a ring period later.
create_clock -name p0 -period $ring_period [get_ports {phase[0]}]
create_clock -name p8 -period $ring_period -waveform [list [expr {$ring_period / 2}] $ring_period] \
    [get_ports {phase[8]}]

# Divided ring clocks are created once the tree is built, because a generated
# clock on a divider's own output stops the tree builder. Their few sinks are
# buffered by repair_design instead. Each ripple clock sits on the cell
# that drives the next stage's clock pin, because synthesis merges stage 0
# with the holding register that copies it on the same edge.
proc stage_clock {stage} {
    set net [get_nets -of_objects [get_pins [format {u_ripple.g_stage[%d].q*/CLK} [expr {$stage + 1}]]]]
    get_pins -of_objects $net -filter "direction == output"
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name ring_quarter -source [get_ports {phase[0]}] -divide_by 4 \
        [get_pins {u_prescaler.gray[1]*/Q}]
    create_generated_clock -name ripple_1 -source [get_pins {u_prescaler.gray[1]*/Q}] \
        -master_clock ring_quarter -edges {2 4 6} [stage_clock 0]
    create_generated_clock -name ripple_2 -source [stage_clock 0] \
        -master_clock ripple_1 -edges {1 3 5} [stage_clock 1]
    create_generated_clock -name ripple_3 -source [stage_clock 1] \
        -master_clock ripple_2 -edges {1 3 5} [stage_clock 2]
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# The other phases come from the same ring as phase[0].
set phase_ports [get_ports {phase[*]}]
set phase_ports [lsearch -all -inline -not -exact $phase_ports [get_ports {phase[0]}]]
set phase_ports [lsearch -all -inline -not -exact $phase_ports [get_ports {phase[8]}]]
set_input_delay 0 -clock p0 $phase_ports

# rst_n is asserted asynchronously and released through the two reset
# synchronisers, so it has no timing of its own.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Ring-side reset release
# ----------------------------------------------------------------------------

set ring_reset [get_cells {u_ring_reset.rst_sync_n*}]

# The Gray copy leaves reset half a ring period after the release, while the
# prescaler still holds 00. A late recovery there reads the same 00, so the
# check moves to the next phase[8] edge.
set_multicycle_path 2 -setup -from $ring_reset -to [get_pins {u_capture.gray_half*/RESET_B}]
set_multicycle_path 1 -hold  -from $ring_reset -to [get_pins {u_capture.gray_half*/RESET_B}]

# Once the reset is asserted, the ripple counter and its holding registers
# see no clock edge until two ring periods after the release, because the
# prescaler holds gray[1] low, so their removal check has no edge to meet.
set_false_path -hold -from $ring_reset -to [get_pins {u_ripple.*/RESET_B}]

# ----------------------------------------------------------------------------
# Synchroniser first stages
# ----------------------------------------------------------------------------

# Every input of the phase sampler is asynchronous to clk, and the two-flop
# synchroniser resolves it, so the first stages have no setup or hold check
# against clk. Each keeps a bound of one ring period instead, so that one
# snapshot holds the phases, the Gray state and both holding copies from the
# same ring period.
set first_stages [get_pins {u_sampler.meta*/D}]
set ring_clocks  [get_clocks {p0 p8}]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set ring_clocks [get_clocks {p0 p8 ring_quarter ripple_2 ripple_3}]

    # Synthesis merges stage 0 of the counter with held_fall[0], which loads
    # the same bit on the same edge, so ripple_1 sits on that copy's output.
    # The copy is bounded as data from its clock pin (ring_quarter), and the
    # path from the generated clock's source is cut.
    set_false_path -from [get_clocks ripple_1] -to $first_stages
}

set_max_delay $ring_period -ignore_clock_latency -from $ring_clocks -to $first_stages
set_false_path -hold -to $first_stages

# ============================================================================
# flow.tcl -- stock OpenROAD flow of the channel logic
# ============================================================================

# Usage: tclsh flow/flow.tcl ?WORK?
#
# This one file is read in four places. tclsh runs the flow in WORK (default
# build/flow). ORFS sources it as MAKE_TRACKS in the floorplan step and as
# POST_CTS_TCL in the CTS step, where the other step's variable has been
# erased. openroad runs it once for each corner named in FLOW_CORNER.

namespace eval flow {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow fast}
    variable derate  0.05
}

# ----------------------------------------------------------------------------
# Routing tracks (floorplan step)
# ----------------------------------------------------------------------------

# The platform's tracks miss the cells' pin grid, which makes pin access and
# detailed routing several times slower.
proc flow::tracks {} {
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
    }
    make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
    make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
}

# ----------------------------------------------------------------------------
# Timing repair after the clock tree (CTS step)
# ----------------------------------------------------------------------------

# The SDC adds the divided ring clocks only once the tree is built.
proc flow::post_cts {} {
    set ::clock_tree_built 1
    source $::env(FLOW_SDC)
    estimate_parasitics -placement
    repair_timing_helper
    detailed_placement
    check_placement -verbose
}

# ----------------------------------------------------------------------------
# One corner on the routed design (openroad)
# ----------------------------------------------------------------------------

proc flow::corner {name} {
    variable derate
    set results $::env(FLOW_RESULTS)
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set liberty [dict get {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    } $name]

    read_db [file join $results 6_final.odb]
    read_liberty [file join $platform lib $liberty]
    read_sdc [file join $results 6_final.sdc]
    extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
    set_propagated_clock [all_clocks]
    set_timing_derate -early [expr {1.0 - $derate}]
    set_timing_derate -late  [expr {1.0 + $derate}]

    puts "== corner $name"
    puts "== check_setup"
    check_setup -verbose
    puts "== worst_slack"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    puts "== antennas"
    check_antennas
    puts "== paths"
    report_checks -path_delay max -group_path_count 1 -format end -digits 4
    report_checks -path_delay min -group_path_count 1 -format end -digits 4
    report_checks -path_delay max -digits 4
    report_checks -path_delay min -digits 4
    report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
    puts "== end"
}

# ----------------------------------------------------------------------------
# Driver (tclsh)
# ----------------------------------------------------------------------------

proc flow::run {log args} {
    set status [catch {exec {*}$args >& $log} message]
    if {$status} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-30 end] "\n"]
        error "[lindex $args 0] failed, see $log"
    }
}

proc flow::main {arguments} {
    variable root
    variable corners
    if {[llength $arguments] > 1} {
        error "usage: flow.tcl ?WORK?"
    }
    set work [file normalize [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root build flow]}]]
    set home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set results [file join $work results ihp-sg13g2 channel_logic base]
    set reports [file join $work reports ihp-sg13g2 channel_logic base]

    # fresh work folder
    foreach folder {results logs reports objects} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    # The stock flow's steps are not safe in parallel, so a -j of a calling
    # make must not reach it.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }

    # stock flow to the final database
    run [file join $work orfs.log] make -C $home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work FLOW_HOME=$home finish

    # one openroad session for each corner
    set ::env(FLOW_HOME) $home
    set ::env(FLOW_RESULTS) $results
    set logs {}
    foreach corner $corners {
        set ::env(FLOW_CORNER) $corner
        set log [file join $work timing_$corner.log]
        run $log openroad -no_splash -no_init -exit [file join $root flow flow.tcl]
        lappend logs $log
    }
    unset ::env(FLOW_CORNER)

    # figures
    set report [exec tclsh [file join $root tools flow_report.tcl] \
        [file join $reports 5_route_drc.rpt] {*}$logs 2>@ stderr]
    puts $report
}

# ----------------------------------------------------------------------------
# Roles
# ----------------------------------------------------------------------------

if {[info exists ::env(FLOW_CORNER)]} {
    if {[catch {flow::corner $::env(FLOW_CORNER)} message]} {
        puts "flow.tcl: $message"
        exit 1
    }
} elseif {[info commands make_tracks] ne "" && [info exists ::env(POST_CTS_TCL)]} {
    flow::post_cts
} elseif {[info commands make_tracks] ne "" && [info exists ::env(MAKE_TRACKS)]} {
    flow::tracks
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow.tcl: $message"
        exit 1
    }
}

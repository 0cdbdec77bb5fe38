# ============================================================================
# start.tcl -- start-up times of the bias and the ring
# ============================================================================
#
# Usage: tclsh tools/start.tcl RAMP RAMP_END LATCHED...
#
# RAMP holds time, v(p0), v(vdd), v(vin), v(vls) and the bias output
# currents i(vmin) and i(vmls) of the run in which both supplies ramp
# together, ending at RAMP_END seconds. Each LATCHED file holds time and
# v(p0) of a run that starts, at full supply, from the ring's latched
# common-mode state. Times are printed in us after the ramp (or after the
# release), and never below zero.

source [file join [file dirname [info script]] wave.tcl]

namespace eval start {
    # Longest gap between rising edges of p0 that still counts as running,
    # two periods at the lowest ring frequency of 100 MHz
    variable longest_gap 20e-9
    variable bias_tolerance 0.10
}

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

# Time from which p0 runs without a gap until the end of the record. The
# threshold is mid-swing over the last fifth of the record.
proc start::running_from {times phase} {
    variable longest_gap
    set begin [expr {[lindex $times end] - 0.2 * ([lindex $times end] - [lindex $times 0])}]
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $begin])}]
    set tail [lrange $phase $index end]
    set level [wave::midlevel $tail]
    set sorted [lsort -real $tail]
    if {[lindex $sorted end] - [lindex $sorted 0] < 0.1 * abs([lindex $sorted end])} {
        error "p0 does not swing at the end of the record, so the ring is not running"
    }
    set edges [wave::rising $times $phase $level]
    if {[llength $edges] < 3 || [lindex $times end] - [lindex $edges end] > $longest_gap} {
        error "p0 has no rising edge in the last [expr {$longest_gap * 1e9}] ns, so the ring is not running"
    }
    set from [lindex $edges end]
    for {set index [expr {[llength $edges] - 2}]} {$index >= 0} {incr index -1} {
        if {[lindex $edges [expr {$index + 1}]] - [lindex $edges $index] > $longest_gap} {
            break
        }
        set from [lindex $edges $index]
    }
    return $from
}

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

# Last time the current lies more than the tolerance from its final value,
# the mean of the last 100 ns
proc start::settled_from {times current} {
    variable bias_tolerance
    set final [wave::mean $times $current [expr {[lindex $times end] - 100e-9}] [lindex $times end]]
    if {abs($final) < 1e-9} {
        error "the bias current ends at [format %.3g $final] A, so the bias did not start"
    }
    set from [lindex $times 0]
    foreach time $times value $current {
        if {abs($value - $final) > $bias_tolerance * abs($final)} {
            set from $time
        }
    }
    return $from
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc start::main {arguments} {
    if {[llength $arguments] < 3 || ![string is double -strict [lindex $arguments 1]]} {
        error "usage: start.tcl RAMP RAMP_END LATCHED..."
    }
    set rampEnd [lindex $arguments 1]
    set table [wave::read [lindex $arguments 0]]
    set times [wave::column $table time]
    if {[lindex $times end] <= $rampEnd} {
        error "the ramp run ends at [lindex $times end] s, before the ramp does"
    }

    set bias 0.0
    foreach name {i(vmin) i(vmls)} {
        set settled [settled_from $times [wave::column $table $name]]
        set bias [expr {max($bias, $settled - $rampEnd)}]
    }
    set ring [expr {max(0.0, [running_from $times [wave::column $table v(p0)]] - $rampEnd)}]
    puts [format "ring_start_ramp_us = %.6g" [expr {$ring * 1e6}]]

    set peak -Inf
    foreach name {v(vin) v(vls)} {
        foreach above [lmap out [wave::column $table $name] supply [wave::column $table v(vdd)] {expr {$out - $supply}}] {
            set peak [expr {max($peak, $above)}]
        }
    }

    set run 0
    foreach path [lrange $arguments 2 end] {
        incr run
        set latched [wave::read $path]
        set latchedTimes [wave::column $latched time]
        set from [expr {[running_from $latchedTimes [wave::column $latched v(p0)]] - [lindex $latchedTimes 0]}]
        puts [format "ring_start_latched%d_us = %.6g" $run [expr {$from * 1e6}]]
        set ring [expr {max($ring, $from)}]
    }

    puts [format "buffer_peak_over_vdd_mv = %.6g" [expr {$peak * 1e3}]]
    puts [format "bias_start_us = %.6g" [expr {max(0.0, $bias) * 1e6}]]
    puts [format "ring_start_us = %.6g" [expr {$ring * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {start::main $argv} message]} {
        puts stderr "start.tcl: $message"
        exit 1
    }
}

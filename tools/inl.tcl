# ============================================================================
# inl.tcl -- ring frequency per input step, INL after a best-fit line
# ============================================================================
#
# Usage: tclsh tools/inl.tcl WAVE [-preset s] [-step s] [-steps n] [-window s]
#
# WAVE holds the columns time, p0, bridge and vin, then any further nodes
# that feed the ring. bridge is the programmed bridge midpoint (the source
# behind the bridge resistance) and vin the input buffer's output. Each
# step's frequency comes from the rising crossings of p0 at mid-swing in the
# last window of the step, and is fitted against the mean of bridge there.
# INL is the largest distance from the least-squares line, as a percentage of
# that line's span over the inputs. The buffer error is the worst distance of
# vin from bridge, and the ripple of vin and of every further column is its
# worst peak-to-peak value within a window.

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] transfer.tcl]

namespace eval inl {
    variable defaults {-preset 200e-9 -step 200e-9 -steps 17 -window 100e-9}
    variable fixed {time p0 bridge vin}
}

# ----------------------------------------------------------------------------
# Frequency, input and ripple of each step
# ----------------------------------------------------------------------------

# One dict a step: input, frequency, buffer (mean of vin) and ripple, a dict
# of node to peak-to-peak value
proc inl::steps {table options} {
    variable fixed
    set times [wave::column $table time]
    set phase [wave::column $table p0]
    set input [wave::column $table bridge]
    set buffer [wave::column $table vin]
    set leading [lrange [dict keys $table] 0 [llength $fixed]-1]
    if {$leading ne $fixed} {
        error "the columns must begin with $fixed, not $leading"
    }
    set nodes [concat vin [lrange [dict keys $table] [llength $fixed] end]]
    set level [wave::midlevel $phase]
    set edges [wave::rising $times $phase $level]

    set points {}
    for {set step 0} {$step < [dict get $options -steps]} {incr step} {
        set to [expr {[dict get $options -preset] + ($step + 1) * [dict get $options -step]}]
        set from [expr {$to - [dict get $options -window]}]
        if {$to > [lindex $times end] * (1 + 1e-9)} {
            error "the record ends at [lindex $times end] s, before step [expr {$step + 1}] ends at $to s"
        }
        set inside {}
        foreach edge $edges {
            if {$edge >= $from && $edge <= $to} {
                lappend inside $edge
            }
        }
        if {[llength $inside] < 3} {
            error "step [expr {$step + 1}]: [llength $inside] rising edges of p0 from $from to $to s, so the ring is not running"
        }
        set ripple {}
        foreach node $nodes {
            dict set ripple $node [wave::peak_to_peak $times [wave::column $table $node] $from $to]
        }
        lappend points [dict create \
            input     [wave::mean $times $input $from $to] \
            frequency [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}] \
            buffer    [wave::mean $times $buffer $from $to] \
            ripple    $ripple]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Best-fit line and figures
# ----------------------------------------------------------------------------

# points is a list of {x y} pairs
proc inl::figures {points} {
    set count [llength $points]
    if {$count < 3} {
        error "$count points are too few for a line"
    }
    if {[catch {transfer::line $points} fit]} {
        error "no line through the steps: $fit"
    }
    set slope [dict get $fit slope]
    set intercept [dict get $fit intercept]

    set inputs [lsort -real [lmap point $points {lindex $point 0}]]
    set frequencies [lsort -real [lmap point $points {lindex $point 1}]]
    set span [expr {abs($slope) * ([lindex $inputs end] - [lindex $inputs 0])}]
    if {$span <= 0} {
        error "the frequency does not move with the input"
    }
    set worst 0.0
    set errors {}
    foreach point $points {
        lassign $point x y
        set error [expr {$y - $intercept - $slope * $x}]
        lappend errors $error
        set worst [expr {max($worst, abs($error))}]
    }
    return [dict create \
        inl_pct    [expr {100.0 * $worst / $span}] \
        f_min_mhz  [expr {[lindex $frequencies 0] / 1e6}] \
        f_max_mhz  [expr {[lindex $frequencies end] / 1e6}] \
        f_span_mhz [expr {([lindex $frequencies end] - [lindex $frequencies 0]) / 1e6}] \
        gain_mhz_per_v [expr {$slope / 1e6}] \
        fit_span   $span \
        errors     $errors]
}

# Worst buffer error and worst ripple of each node, both in mV
proc inl::front_end {steps} {
    set worst 0.0
    set ripple {}
    foreach step $steps {
        set error [expr {[dict get $step buffer] - [dict get $step input]}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
        dict for {node value} [dict get $step ripple] {
            if {![dict exists $ripple $node] || $value > [dict get $ripple $node]} {
                dict set ripple $node $value
            }
        }
    }
    set result [dict create buffer_error_mv [expr {1e3 * abs($worst)}]]
    dict for {node value} $ripple {
        dict set result ripple_${node}_mv [expr {1e3 * $value}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc inl::main {arguments} {
    variable defaults
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error "usage: inl.tcl WAVE ?-preset s? ?-step s? ?-steps n? ?-window s?"
    }
    set options $defaults
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $defaults $key] || ![string is double -strict $value]} {
            error "bad option $key $value"
        }
        dict set options $key $value
    }
    set steps [steps [wave::read [lindex $arguments 0]] $options]
    set points [lmap step $steps {list [dict get $step input] [dict get $step frequency]}]
    set result [figures $points]
    set span [dict get $result fit_span]

    puts [format "%-6s %10s %10s %10s %10s" step bridge_v vin_v f_mhz error_pct]
    set index 0
    foreach step $steps error [dict get $result errors] {
        incr index
        puts [format "%-6d %10.5f %10.5f %10.3f %10.4f" $index [dict get $step input] \
            [dict get $step buffer] [expr {[dict get $step frequency] / 1e6}] [expr {100.0 * $error / $span}]]
    }
    foreach name {inl_pct f_min_mhz f_max_mhz f_span_mhz gain_mhz_per_v} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
    dict for {name value} [front_end $steps] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {inl::main $argv} message]} {
        puts stderr "inl.tcl: $message"
        exit 1
    }
}

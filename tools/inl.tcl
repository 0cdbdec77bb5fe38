# ============================================================================
# inl.tcl -- ring frequency per input step, INL after a best-fit line
# ============================================================================
#
# Usage: tclsh tools/inl.tcl WAVE [-preset s] [-step s] [-steps n] [-window s]
#
# WAVE holds time, v(p0) and v(vin). Each step's frequency comes from the
# rising crossings of p0 at mid-swing in the last window of the step, and its
# input from the mean of v(vin) there. INL is the largest distance from the
# least-squares line, as a percentage of that line's span over the inputs.

source [file join [file dirname [info script]] wave.tcl]

namespace eval inl {
    variable defaults {-preset 200e-9 -step 200e-9 -steps 17 -window 100e-9}
}

# ----------------------------------------------------------------------------
# Frequency of each step
# ----------------------------------------------------------------------------

proc inl::steps {table options} {
    set times [wave::column $table time]
    set phase [wave::column $table v(p0)]
    set input [wave::column $table v(vin)]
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
        set frequency [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
        lappend points [list [wave::mean $times $input $from $to] $frequency]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Best-fit line and figures
# ----------------------------------------------------------------------------

proc inl::figures {points} {
    set count [llength $points]
    if {$count < 3} {
        error "$count points are too few for a line"
    }
    set sumX 0.0
    set sumY 0.0
    foreach point $points {
        lassign $point x y
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx <= 0} {
        error "the input did not move between steps"
    }
    set slope [expr {$sxy / $sxx}]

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
        set error [expr {$y - ($meanY + $slope * ($x - $meanX))}]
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
    set points [steps [wave::read [lindex $arguments 0]] $options]
    set result [figures $points]

    puts [format "%-6s %10s %10s %10s" step vin_v f_mhz error_pct]
    set step 0
    foreach point $points error [dict get $result errors] {
        incr step
        lassign $point x y
        set span [dict get $result fit_span]
        puts [format "%-6d %10.5f %10.3f %10.4f" $step $x [expr {$y / 1e6}] [expr {100.0 * $error / $span}]]
    }
    foreach name {inl_pct f_min_mhz f_max_mhz f_span_mhz gain_mhz_per_v} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {inl::main $argv} message]} {
        puts stderr "inl.tcl: $message"
        exit 1
    }
}

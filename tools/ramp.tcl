# ============================================================================
# ramp.tcl -- codes of the channel bench, rise between group averages
# ============================================================================
#
# Usage: tclsh tools/ramp.tcl CODES ?-from s? ?-to s?
#
# CODES holds time, v(clk), v(code_valid) and v(code9) down to v(code0), the
# logic's outputs through DAC bridges. Each code is read midway between two
# rising clock edges, for the clock periods that lie within -from and -to.
# Valid codes are averaged in groups of eight from the first valid one, and
# min_rise_counts is the smallest rise between neighbouring averages.

source [file join [file dirname [info script]] wave.tcl]

namespace eval ramp {
    variable bits 10
    variable group 8
}

# ----------------------------------------------------------------------------
# Codes at the clock
# ----------------------------------------------------------------------------

proc ramp::codes {table {from -Inf} {to Inf}} {
    variable bits
    set times [wave::column $table time]
    set clock [wave::column $table v(clk)]
    set level [wave::midlevel $clock]
    set edges [wave::rising $times $clock $level]
    if {[llength $edges] < 2} {
        error "[llength $edges] rising clock edges in the record"
    }
    set instants {}
    foreach early [lrange $edges 0 end-1] late [lrange $edges 1 end] {
        if {$early >= $from && $late <= $to} {
            lappend instants [expr {($early + $late) / 2.0}]
        }
    }
    if {$instants eq {}} {
        error "no clock period lies between $from and $to s"
    }

    set valid [wave::sample $times [wave::column $table v(code_valid)] $instants]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend columns [wave::sample $times [wave::column $table v(code$bit)] $instants]
    }
    set found {}
    for {set index 0} {$index < [llength $instants]} {incr index} {
        if {[lindex $valid $index] < $level} {
            continue
        }
        set code 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {[lindex $columns $bit $index] >= $level} {
                incr code [expr {1 << $bit}]
            }
        }
        lappend found $code
    }
    return $found
}

# ----------------------------------------------------------------------------
# Group averages
# ----------------------------------------------------------------------------

proc ramp::averages {codes} {
    variable group
    set found {}
    for {set start 0} {$start + $group <= [llength $codes]} {incr start $group} {
        set sum 0
        foreach code [lrange $codes $start [expr {$start + $group - 1}]] {
            incr sum $code
        }
        lappend found [expr {double($sum) / $group}]
    }
    if {[llength $found] < 2} {
        error "[llength $codes] valid codes make fewer than two groups of $group"
    }
    return $found
}

proc ramp::least_rise {averages} {
    set least Inf
    foreach lower [lrange $averages 0 end-1] upper [lrange $averages 1 end] {
        set least [expr {min($least, $upper - $lower)}]
    }
    return $least
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ramp::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error "usage: ramp.tcl CODES ?-from s? ?-to s?"
    }
    set window [dict create -from -Inf -to Inf]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $window $key] || ![string is double -strict $value]} {
            error "bad option $key $value"
        }
        dict set window $key $value
    }
    set codes [codes [wave::read [lindex $arguments 0]] [dict get $window -from] [dict get $window -to]]
    set averages [averages $codes]
    puts "codes: $codes"
    puts "averages of eight: [lmap value $averages {format %.3f $value}]"
    puts [format "valid_codes = %d" [llength $codes]]
    puts [format "groups = %d" [llength $averages]]
    puts [format "min_rise_counts = %.6g" [least_rise $averages]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ramp::main $argv} message]} {
        puts stderr "ramp.tcl: $message"
        exit 1
    }
}

# ============================================================================
# ramp.test -- tcltest cases of the ramp measurement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools ramp.tcl]
set scratch [file join [file dirname $tools] build tests ramp]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic bench records
# ----------------------------------------------------------------------------

# A 25 MHz clock with 1 ns edges. Code k appears 2 ns after rising edge k + 2
# and valid rises with the first code, as the logic gives them.
proc record {name codes} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel "time v(clk) v(code_valid)"
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        puts -nonewline $channel " v(code$bit)"
    }
    puts $channel ""
    set period 40e-9
    set count [expr {[llength $codes] + 3}]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set index [expr {$cycle - 2}]
        foreach offset {0 1e-9 2e-9 3e-9 20e-9 21e-9} clock {0 1.2 1.2 1.2 1.2 0} {
            set time [expr {$cycle * $period + $offset}]
            set shown [expr {$offset >= 3e-9 ? $index : $index - 1}]
            set valid [expr {$shown >= 0 && $shown < [llength $codes]}]
            set code [expr {$valid ? [lindex $codes $shown] : 0}]
            set valid [expr {$valid ? 1.2 : 0.0}]
            puts -nonewline $channel [format "%.10e %.3f %.3f" $time $clock $valid]
            for {set bit 9} {$bit >= 0} {incr bit -1} {
                puts -nonewline $channel [format " %.3f" [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]]
            }
            puts $channel ""
        }
    }
    close $channel
    return $path
}

proc run {path} {
    ramp::least_rise [ramp::averages [ramp::codes [wave::read $path]]]
}

# 96 codes rising by 3 a clock from 129: groups of eight rise by 24.
proc rising {} {
    set codes {}
    for {set index 0} {$index < 96} {incr index} {
        lappend codes [expr {129 + 3 * $index}]
    }
    return $codes
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test ramp-1.1 {codes are read back with their bit weights} -body {
    ramp::codes [wave::read [record weights.txt {1 2 512 37 700}]]
} -result {1 2 512 37 700}

test ramp-1.2 {a steady ramp of 3 a clock rises by 24 a group} -body {
    run [record steady.txt [rising]]
} -result 24.0

test ramp-1.3 {a falling ramp gives a negative rise} -body {
    run [record falling.txt [lreverse [rising]]]
} -result -24.0

# A dip of 40 in one code of a group takes 5 off that group's average.
test ramp-2.1 {the smallest rise is found in an early group} -body {
    set codes [rising]
    lset codes 12 [expr {[lindex $codes 12] + 40}]
    lset codes 75 [expr {[lindex $codes 75] + 16}]
    run [record early.txt $codes]
} -result 19.0

test ramp-2.2 {the smallest rise is found in a late group} -body {
    set codes [rising]
    lset codes 12 [expr {[lindex $codes 12] + 16}]
    lset codes 75 [expr {[lindex $codes 75] + 40}]
    run [record late.txt $codes]
} -result 19.0

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

proc fails {path} {
    global tools
    set code [catch {exec tclsh [file join $tools ramp.tcl] $path 2>@1} output]
    list $code [string match "*ramp.tcl:*" $output]
}

test ramp-3.1 {missing file} -body {
    fails [file join $scratch absent.txt]
} -result {1 1}

test ramp-3.2 {garbled line} -body {
    set path [record garbled.txt [rising]]
    set channel [open $path a]
    puts $channel "4e-6 1.2 x 0 0 0 0 0 0 0 0 0 0"
    close $channel
    fails $path
} -result {1 1}

test ramp-3.3 {a code bit missing} -body {
    set path [makeFile "time v(clk) v(code_valid) v(code0)\n0 0 0 0\n1e-9 1.2 0 0\n" onebit.txt $scratch]
    fails $path
} -result {1 1}

test ramp-3.4 {too few valid codes for two groups} -body {
    fails [record short.txt {100 110 120 130 140 150 160 170 180}]
} -result {1 1}

test ramp-2.3 {only the clock periods inside the window are read} -body {
    set codes [concat [lrepeat 16 129] [rising]]
    set path [record windowed.txt $codes]
    set from [expr {18 * 40e-9}]
    list [run $path] [ramp::least_rise [ramp::averages [ramp::codes [wave::read $path] $from Inf]]]
} -result {0.0 24.0}

test ramp-3.5 {the whole run prints the figure} -body {
    set output [exec tclsh [file join $tools ramp.tcl] [file join $scratch steady.txt]]
    regexp -line {^min_rise_counts = 24$} $output
} -result 1

cleanupTests

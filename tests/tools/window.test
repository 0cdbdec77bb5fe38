# ============================================================================
# window.test -- tcltest cases of the window study computation
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools window.tcl]
set scratch [file join [file dirname $tools] build tests window]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic cells
# ----------------------------------------------------------------------------

# Ring frequency scale * V from 0.1 to 1 V, tail current V^2 for the main
# device and for the leg, so a leg at the same gate doubles the current.
proc ringRows {scale {from 0.1}} {
    set rows {}
    for {set i 0} {$i <= 90} {incr i} {
        set level [expr {$from + $i * (1.0 - $from) / 90.0}]
        lappend rows [list $level $level [expr {$scale * $level}]]
    }
    return $rows
}

proc tailRows {} {
    set rows {}
    for {set i 1} {$i <= 200} {incr i} {
        set gate [expr {$i * 0.005}]
        lappend rows [list $gate [expr {$gate ** 2}] [expr {$gate ** 2}]]
    }
    return $rows
}

proc writeTable {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# A study folder with the four corners, each a copy of one synthetic cell
proc studyFolder {name {ringText {}}} {
    global scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    set lines {}
    foreach corner {tt ss_cold ff_hot ff_cold} {
        writeTable [file join $dir $corner ring.txt] "fraction level_v frequency_hz" [ringRows 1e9]
        writeTable [file join $dir $corner tail.txt] "v-sweep main leg" [tailRows]
        lappend lines "$corner tt 1.0 27"
    }
    if {$ringText ne {}} {
        set channel [open [file join $dir tt ring.txt] w]
        puts -nonewline $channel $ringText
        close $channel
    }
    set channel [open [file join $dir conditions.txt] w]
    puts $channel "name process vdd temp\n[join $lines \n]"
    close $channel
    set cell [file join $dir cell.spice]
    set channel [open $cell w]
    puts $channel "XMsn  tailn ctl vss vss sg13_lv_nmos w=2u l=1u\nXMln  tailn vls vss vss sg13_lv_nmos w=1u l=1u"
    close $channel
    return $dir
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set cell [window::model 1.0 [ringRows 1e9] [tailRows] 1.0]

# ----------------------------------------------------------------------------
# Ladder and interpolation
# ----------------------------------------------------------------------------

test ladder-weights {stage 8 takes the input, stage 1 a 128th of it} -body {
    lmap level [window::ladder 1.0 0.5] {format %.7f $level}
} -result {0.5039062 0.5078125 0.5156250 0.5312500 0.5625000 0.6250000 0.7500000 1.0000000}

test curve-linear {a straight line is reproduced between the points} -body {
    set line [window::curve {0 1 2 4} {1 3 5 9}]
    format %.6f [window::at $line 2.7]
} -result 6.400000

test curve-outside {a value outside the curve is an error} -body {
    window::at [window::curve {0 1 2} {0 1 2}] 2.5
} -returnCodes error -match glob -result {outside 2.5*}

test curve-falling-x {abscissae that do not rise are refused} -body {
    window::curve {0 2 1} {0 1 2}
} -returnCodes error -match glob -result {*do not rise*}

# ----------------------------------------------------------------------------
# Best-fit line
# ----------------------------------------------------------------------------

# x^2 over 17 points on 0..1: the line is x - 0.15625, so the end points are
# 0.15625 off a span of 1
proc squares {sign} {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 16} {incr i} {
        set x [expr {$i / 16.0}]
        lappend xs $x
        lappend ys [expr {$sign * $x * $x}]
    }
    list $xs $ys
}

test fit-bow {a parabola gives 15.625% of span} -body {
    lassign [squares 1] xs ys
    format %.4f [dict get [window::fit $xs $ys] inl_pct]
} -result 15.6250

test fit-falling {a falling parabola gives the same INL and a negative slope} -body {
    lassign [squares -1] xs ys
    set result [window::fit $xs $ys]
    list [format %.4f [dict get $result inl_pct]] [format %.4f [dict get $result slope]]
} -result {15.6250 -1.0000}

test fit-line {a straight line has no INL, and the window is read off} -body {
    set result [window::fit {0.3 0.5 0.7} {2e8 4e8 6e8}]
    list [format %.6f [dict get $result inl_pct]] [expr {[dict get $result f_min] / 1e6}] \
         [expr {[dict get $result f_max] / 1e6}] [expr {[dict get $result f_span] / 1e6}]
} -result {0.000000 200.0 600.0 400.0}

test fit-flat {a frequency that never moves is an error} -body {
    window::fit {0.3 0.5 0.7} {2e8 2e8 2e8}
} -returnCodes error -result {the frequency does not move with the input}

# ----------------------------------------------------------------------------
# Ring frequency from the ladder levels
# ----------------------------------------------------------------------------

test frequency-centre {at the level-select input every stage runs at f(vls)} -body {
    near [window::frequency $cell 0.5 0.5 0.0] 5e8 1e-4
} -result 1

test frequency-harmonic {eight unequal stages add delays, not frequencies} -body {
    near [window::frequency $cell 0.7 0.5 0.0] 5.43255e8 1e-4
} -result 1

test frequency-leg {a full leg at vls doubles the tail current at the centre} -body {
    near [window::frequency $cell 0.5 0.5 1.0] [expr {1e9 * sqrt(0.5)}] 1e-4
} -result 1

test frequency-leg-ratio {the leg scales with its ratio to the cell's own leg} -body {
    set quarter [window::model 1.0 [ringRows 1e9] [tailRows] 0.25]
    near [window::frequency $quarter 0.5 0.5 0.5] [expr {1e9 * sqrt(0.75)}] 1e-4
} -result 1

test frequency-below {a stage below the slowest swept point gives 0} -body {
    set narrow [window::model 1.0 [ringRows 1e9 0.4] [tailRows] 1.0]
    list [window::frequency $narrow 0.3 0.3 0.0] [dict get [window::candidate $narrow 0.3 0.0] off]
} -result {0 {below table}}

test frequency-above {a tail current beyond the tail table gives -1} -body {
    window::frequency $cell 1.0 1.0 1.0
} -result -1

# ----------------------------------------------------------------------------
# Worst corner and trim
# ----------------------------------------------------------------------------

test worst-order {the highest INL is the worst in either order} -body {
    list [window::worst {{inl_pct 1.0} {inl_pct 2.5} {inl_pct 1.7}}] \
         [window::worst {{inl_pct 2.5} {inl_pct 1.7} {inl_pct 1.0}}]
} -result {2.5 2.5}

test worst-missing {a corner off the table is worse than any INL} -body {
    window::worst {{inl_pct 9.0} {inl_pct -1}}
} -result Inf

test trim-direction {a slow part gets a higher tap and a fast part a lower one} -body {
    set models [dict create \
        tt    [window::model 1.0 [ringRows 1e9]    [tailRows] 1.0] \
        ss_27 [window::model 1.0 [ringRows 0.95e9] [tailRows] 1.0] \
        ff_27 [window::model 1.0 [ringRows 1.08e9] [tailRows] 1.0]]
    list [format %.3f [lindex [window::trim $models ss_27 0.5 1.0 0.025] 0]] \
         [format %.3f [lindex [window::trim $models ff_27 0.5 1.0 0.025] 0]]
} -result {0.525 0.450}

# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

test leg-ratio {the leg ratio is read from the cell file} -body {
    window::legRatio [file join [studyFolder legs] cell.spice]
} -result 0.5

test leg-ratio-missing {a cell file without the leg is an error} -body {
    set path [file join $scratch noleg.spice]
    set channel [open $path w]
    puts $channel "XMsn  tailn ctl vss vss sg13_lv_nmos w=2u l=1u"
    close $channel
    window::legRatio $path
} -returnCodes error -match glob -result {*no width for XMln}

test command-runs {a complete folder gives a table and a choice} -body {
    set dir [studyFolder good]
    set output [exec tclsh [file join $tools window.tcl] $dir -cell [file join $dir cell.spice] -legs {0.5 1.0}]
    regexp {Chosen: vls/vdd = \S+, leg ratio = \S+} $output
} -result 1

test command-missing {a missing corner table fails the run} -body {
    set dir [studyFolder missing]
    file delete [file join $dir ff_cold ring.txt]
    exec tclsh [file join $tools window.tcl] $dir -cell [file join $dir cell.spice]
} -returnCodes error -match glob -result {*no table*ff_cold*ring.txt*}

test command-garbled {a word in a number column fails the run} -body {
    set dir [studyFolder garbled "fraction level_v frequency_hz\n0.3 0.3 3e8\n0.4 0.4 abc\n0.5 0.5 5e8\n0.6 0.6 6e8\n"]
    exec tclsh [file join $tools window.tcl] $dir -cell [file join $dir cell.spice]
} -returnCodes error -match glob -result {*'abc' is not a number*}

test command-short-row {a row with a value missing fails the run} -body {
    set dir [studyFolder short "fraction level_v frequency_hz\n0.3 0.3 3e8\n0.4 0.4\n0.5 0.5 5e8\n0.6 0.6 6e8\n"]
    exec tclsh [file join $tools window.tcl] $dir -cell [file join $dir cell.spice]
} -returnCodes error -match glob -result {*2 values, expected 3*}

cleanupTests

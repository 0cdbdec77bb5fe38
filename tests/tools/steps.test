# ============================================================================
# steps.test -- tcltest cases of the stepped run against shorter steps
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools steps.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A run of 17 inputs from 100 to 132 MHz (span 32 MHz), shifted by shift
# MHz at every input and by bump MHz more at the check input bumped (0 to
# 8). The checks are the nine even inputs.
proc run {shift {bump 0} {bumped 0}} {
    set all {}
    set checks {}
    for {set n 0} {$n <= 16} {incr n} {
        set value [expr {(100.0 + 2.0 * $n + $shift) * 1e6}]
        if {$n % 2 == 0} {
            if {$n / 2 == $bumped} {
                set value [expr {$value + $bump * 1e6}]
            }
            lappend checks $value
        }
        lappend all $value
    }
    return [dict create checks $checks all $all]
}

# ----------------------------------------------------------------------------
# Largest step in the windows
# ----------------------------------------------------------------------------

test largest-1 {the largest step inside a window} -body {
    steps::largest {0 10 11 13 14 30} {{11 14}}
} -result 2.0

test largest-2 {a step that straddles a window's edge counts in full} -body {
    steps::largest {0 10 11 13 14 30} {{12 20}}
} -result 16.0

test largest-3 {the worst window is found in either order} -body {
    set times {0 1 3 4 10 11 12 14 20}
    list [steps::largest $times {{1 4} {11 12}}] [steps::largest $times {{11 12} {1 4}}] \
        [steps::largest $times {{1 3} {10 14}}] [steps::largest $times {{10 14} {1 3}}]
} -result {2.0 2.0 2.0 2.0}

test largest-4 {unequal worst steps in both windows' orders} -body {
    set times {0 1 4 5 10 11 12 13 20}
    list [steps::largest $times {{1 4} {11 12}}] [steps::largest $times {{11 12} {1 4}}]
} -result {3.0 3.0}

test largest-5 {a garbled time fails} -body {
    steps::largest {0 1 x 3} {{0 2}}
} -returnCodes error -match glob -result {time 'x' is not a number}

test largest-6 {times that do not rise fail} -body {
    steps::largest {0 2 1 3} {{0 2}}
} -returnCodes error -match glob -result {*do not rise*}

test largest-7 {a window past the run's end fails} -body {
    steps::largest {0 1 2 3} {{1 5}}
} -returnCodes error -match glob -result {*outside the run*}

test largest-8 {no windows fail} -body {
    steps::largest {0 1 2 3} {}
} -returnCodes error -result {no windows}

# ----------------------------------------------------------------------------
# Chain of halvings
# ----------------------------------------------------------------------------

# Each halving quarters the shift, as trapezoidal steps do: -0.32, -0.08,
# -0.02 and -0.005 MHz against a span of 32 MHz.
test chain-1 {moves, reference and the deck's error, known answer} -body {
    set result [steps::chain [list [run -0.32] [run -0.08] [run -0.02] [run -0.005]] 0.1]
    list [lmap move [dict get $result moves] {if {$move eq {}} {string cat -} {format %.5f $move}}] \
        [format %.5f [dict get $result move]] [dict get $result converged] \
        [format %.5f [dict get $result error]] [format %.5f [dict get $result offset]]
} -result {{- 0.75000 0.18750 0.04688} 0.04688 1 0.98438 -0.98438}

test chain-2 {a chain whose last move is too large has not converged} -body {
    set result [steps::chain [list [run -0.32] [run -0.08] [run -0.02]] 0.1]
    list [format %.4f [dict get $result move]] [dict get $result converged]
} -result {0.1875 0}

test chain-3 {a deck that reads fast has a positive offset} -body {
    set result [steps::chain [list [run 0.32] [run 0.0]] 0.1]
    list [format %.4f [dict get $result error]] [format %.4f [dict get $result offset]]
} -result {1.0000 1.0000}

test chain-4 {the worst input is found at either end} -body {
    set first [steps::chain [list [run 0.0 0.64 0] [run 0.0]] 0.1]
    set last [steps::chain [list [run 0.0 0.32 8] [run 0.0]] 0.1]
    set last2 [steps::chain [list [run 0.0 0.32 0] [run 0.0 0.0 0]] 0.1]
    list [format %.4f [dict get $first error]] [format %.4f [dict get $last error]] [format %.4f [dict get $last2 error]]
} -result {2.0000 1.0000 1.0000}

test chain-5 {one run alone fails} -body {
    steps::chain [list [run 0.0]] 0.1
} -returnCodes error -match glob -result {1 runs*}

test chain-6 {a garbled frequency fails} -body {
    set bad [run 0.0]
    dict set bad checks [lreplace [dict get $bad checks] 3 3 nan]
    steps::chain [list $bad [run 0.0]] 0.1
} -returnCodes error -match glob -result {*is not a frequency}

test chain-7 {runs with unequal check counts fail} -body {
    set short [run 0.0]
    dict set short checks [lrange [dict get $short checks] 0 end-1]
    steps::chain [list [run 0.0] $short] 0.1
} -returnCodes error -match glob -result {*check frequencies}

test chain-8 {a run without its span fails} -body {
    steps::chain [list [run 0.0] [dict create checks [dict get [run 0.0] checks]]] 0.1
} -returnCodes error -result {a run holds no all}

cleanupTests

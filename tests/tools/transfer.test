# ============================================================================
# transfer.test -- tcltest cases of the line fits and model agreement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools transfer.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Three inputs 0.1 V either side of 0.6 V, 1000 MHz/V through 300 MHz at
# 0.6 V, and a bow of bow times 100 MHz at the ends. The line sits 2/3 of the
# bow above the middle point, so the INL is bow/3 of the 200 MHz span.
proc bowed {bow {order {-1 0 1}}} {
    lmap z $order {list [expr {0.6 + 0.1 * $z}] [expr {3e8 + 1e8 * $z + $bow * 1e8 * $z * $z}]}
}

# ----------------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------------

test line-1 {slope and intercept of an exact line} -body {
    set fit [transfer::line {{1 3} {2 5} {4 9}}]
    list [near [dict get $fit slope] 2 1e-12] [near [dict get $fit intercept] 1 1e-12] [near [dict get $fit worst] 0 1e-12]
} -result {1 1 1}

test line-2 {a falling line keeps its sign} -body {
    near [dict get [transfer::line {{1 -3} {2 -5} {4 -9}}] slope] -2 1e-12
} -result 1

test line-3 {the worst point keeps its sign} -body {
    set fit [transfer::line {{0 0} {1 0} {2 0} {3 -1} {4 0} {5 0} {6 0}}]
    expr {[dict get $fit worst] < -0.8}
} -result 1

test line-4 {a garbled point fails} -body {
    transfer::line {{1 3} {2 five} {4 9}}
} -returnCodes error -result {'2 five' is not a pair of numbers}

test line-5 {one abscissa fails} -body {
    transfer::line {{1 3} {1 5}}
} -returnCodes error -match glob -result {*one abscissa}

# ----------------------------------------------------------------------------
# Transfer figures
# ----------------------------------------------------------------------------

test figures-1 {gain, offset at the centre and INL of a bowed transfer} -body {
    set result [transfer::figures [bowed 0.03] 0.6]
    list [near [dict get $result gain_mhz_per_v] 1000 1e-6] \
        [near [dict get $result offset_mhz] 302 1e-6] \
        [near [dict get $result inl_pct] 1.0 1e-9]
} -result {1 1 1}

test figures-2 {a bow the other way, points in falling order} -body {
    set result [transfer::figures [bowed -0.03 {1 0 -1}] 0.6]
    list [near [dict get $result offset_mhz] 298 1e-6] [near [dict get $result inl_pct] 1.0 1e-9]
} -result {1 1}

test figures-3 {a flat transfer fails} -body {
    transfer::figures {{0.5 3e8} {0.6 3e8} {0.7 3e8}} 0.6
} -returnCodes error -match glob -result {*does not move*}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

test error-1 {worst difference at the first check, % of a 20 Hz span} -body {
    near [transfer::error_pct {100 101 102} {99.5 101 102.1} {90 100 110}] 2.5 1e-9
} -result 1

test error-2 {worst difference at the last check} -body {
    near [transfer::error_pct {102 101 100} {102.1 101 99.5} {110 100 90}] 2.5 1e-9
} -result 1

test error-3 {a model below the core counts as much as one above} -body {
    near [transfer::error_pct {100 101} {101 101} {90 110}] 5.0 1e-9
} -result 1

test error-4 {unequal lists fail} -body {
    transfer::error_pct {100 101} {100} {90 110}
} -returnCodes error -match glob -result {*model values against*}

test error-5 {a garbled frequency fails} -body {
    transfer::error_pct {100 nan} {100 101} {90 110}
} -returnCodes error -result {'nan' is not a frequency}

test error-6 {a flat core fails} -body {
    transfer::error_pct {100} {100} {100 100}
} -returnCodes error -match glob -result {*does not move*}

cleanupTests

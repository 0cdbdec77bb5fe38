# ============================================================================
# ring.test -- tcltest cases of the ring spacing measurement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools ring.tcl]
set scratch [file join [file dirname $tools] build tests ring]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

# Unequal spacings of a 4 ns period, odd ones long, each a little longer
# than the one before, so that a swapped or shifted pair shows
proc spacings {} {
    set raw {}
    for {set k 0} {$k < 16} {incr k} {
        lappend raw [expr {1.0 + ($k % 2 ? 0.2 : -0.2) + 0.01 * $k}]
    }
    set sum [tcl::mathop::+ {*}$raw]
    return [lmap value $raw {expr {4e-9 * $value / $sum}}]
}

# Sixteen phases of 1.2 V with 40 ps linear edges, all low before start,
# sampled every 5 ps. p(k) rises at start + the spacings before it and stays
# high for half a period. Options: -end s, -start s, -columns list (written
# in place of the usual names), -swap {a b} (exchanges the waveforms of two
# phases), -vin V, -vls V.
proc record {name args} {
    global scratch
    set options [dict merge {-end 20e-9 -columns {} -swap {} -vin 0.45 -vls 0.69 -start 2e-9} $args]
    set period 4e-9
    set ramp 40e-12
    set offsets {}
    set sum 0.0
    foreach spacing [spacings] {
        lappend offsets $sum
        set sum [expr {$sum + $spacing}]
    }
    set order {}
    for {set k 0} {$k < 16} {incr k} {
        lappend order $k
    }
    if {[dict get $options -swap] ne {}} {
        lassign [dict get $options -swap] a b
        lset order $a $b
        lset order $b $a
    }
    set columns [list time vin vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15]
    if {[dict get $options -columns] ne {}} {
        set columns [dict get $options -columns]
    }
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel $columns
    set start [dict get $options -start]
    for {set step 0} {$step * 5e-12 <= [dict get $options -end] + 1e-15} {incr step} {
        set time [expr {$step * 5e-12}]
        set values [list [dict get $options -vin] [dict get $options -vls]]
        foreach k $order {
            set x [expr {$time - $start - [lindex $offsets $k]}]
            if {$x < -$ramp / 2} {
                set value 0.0
            } else {
                set x [expr {fmod($x + $ramp / 2, $period) - $ramp / 2}]
                if {$x < $period / 2 - $ramp / 2} {
                    set value [expr {min(1.2, 0.6 + 1.2 * $x / $ramp)}]
                } elseif {$x < $period - $ramp / 2} {
                    set value [expr {max(0.0, 0.6 - 1.2 * ($x - $period / 2) / $ramp)}]
                } else {
                    set value [expr {0.6 + 1.2 * ($x - $period) / $ramp}]
                }
            }
            lappend values $value
        }
        puts $channel [format "%.10e [lrepeat [llength $values] %.6f]" $time {*}$values]
    }
    close $channel
    return $path
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Spacings over a window
# ----------------------------------------------------------------------------

# p0 rises at 2, 6, 10, 14 and 18 ns in the clean record
test window-1 {known unequal spacings come back in order from the edges inside the window} -body {
    set result [ring::spacings [wave::read [record clean.txt]] 5e-9 15e-9]
    set bad {}
    set k 0
    foreach value [dict get $result spacings] expected [spacings] {
        if {![near $value $expected 1e-15]} {
            lappend bad "spacing $k: $value against $expected"
        }
        incr k
    }
    set bad
} -result {}

test window-2 {period, count of periods and the means of vin and vls} -body {
    set result [ring::spacings [wave::read [record clean.txt]] 1e-9 19e-9]
    list [near [dict get $result period] 4e-9 1e-15] [dict get $result periods] \
        [near [dict get $result vin] 0.45 1e-9] [near [dict get $result vls] 0.69 1e-9]
} -result {1 4 1 1}

test window-3 {a window with a single period fails} -body {
    ring::spacings [wave::read [record clean.txt]] 5e-9 11e-9
} -returnCodes error -match glob -result {2 rising edges of p0*3 needed*}

test window-4 {two phases swapped fail} -body {
    ring::spacings [wave::read [record swapped.txt -swap {3 4}]] 5e-9 15e-9
} -returnCodes error -match glob -result {*rises before*}

test window-5 {a window past the end of the record fails} -body {
    ring::spacings [wave::read [record clean.txt]] 5e-9 25e-9
} -returnCodes error -match glob -result {the record ends at*}

test window-6 {a window in falling order or not a time fails} -body {
    list [catch {ring::spacings [wave::read [record clean.txt]] 15e-9 5e-9} one] \
        [catch {ring::spacings [wave::read [record clean.txt]] 5e-9 x} two] \
        [string match {the window must be*} $one] [string match {the window must be*} $two]
} -result {1 1 1 1}

test window-8 {a missing phase column fails} -body {
    set columns [list time vin vls p0 p1 p2 p3 p4 p5 p6 px p8 p9 p10 p11 p12 p13 p14 p15]
    ring::spacings [wave::read [record missing.txt -columns $columns]] 5e-9 15e-9
} -returnCodes error -match glob -result {no column p7*}

test window-9 {a garbled record fails} -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel "time vin vls p0\n0 0.4 0.6 0.0\n1e-12 0.4 0.6 x\n"
    close $channel
    ring::spacings [wave::read $path] 0 1e-12
} -returnCodes error -match glob -result {*is not a number}

test window-7 {a ring that starts after the window fails} -body {
    ring::spacings [wave::read [record stopped.txt -start 30e-9 -end 40e-9]] 5e-9 25e-9
} -returnCodes error -match glob -result {*ring is not running*}

# ----------------------------------------------------------------------------
# Crossing slope
# ----------------------------------------------------------------------------

# plus - minus rises through zero at 2 V/ns and falls at 1 V/ns, 0.3 V peak
proc triangle {name} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "time a b"
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-12}]
        set x [expr {fmod($time, 0.45e-9)}]
        set difference [expr {$x < 0.3e-9 ? -0.3 + 2e9 * $x : 0.3 - 4e9 * ($x - 0.3e-9)}]
        if {$x >= 0.3e-9} {
            set difference [expr {0.3 - 4e9 * ($x - 0.3e-9)}]
        }
        puts $channel [format "%.10e %.6f %.6f" $time [expr {0.6 + $difference / 2}] [expr {0.6 - $difference / 2}]]
    }
    close $channel
    return $path
}

test slope-1 {the rising slope, not the falling one} -body {
    set slope [ring::crossing_slope [wave::read [triangle triangle.txt]] a b 2]
    near $slope 2e9 1e6
} -result 1

test slope-2 {plus and minus exchanged read no rising slope of the same size} -body {
    set slope [ring::crossing_slope [wave::read [triangle triangle.txt]] b a 2]
    near $slope 2e9 1e8
} -result 0

test slope-3 {too few crossings fail} -body {
    ring::crossing_slope [wave::read [triangle triangle.txt]] a b 100
} -returnCodes error -match glob -result {*rising crossings*}

# ----------------------------------------------------------------------------
# Integrated noise
# ----------------------------------------------------------------------------

proc density {name points} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "frequency density"
    foreach point $points {
        puts $channel [format "%.10e %.10e" {*}$point]
    }
    close $channel
    return $path
}

test noise-1 {white noise: density times the root of the bandwidth} -body {
    set points {}
    for {set step 0} {$step <= 80} {incr step} {
        lappend points [list [expr {10 ** (6 + $step / 20.0)}] 1e-8]
    }
    near [ring::rms_noise [wave::read [density white.txt $points] frequency]] [expr {1e-8 * sqrt(1e10 - 1e6)}] 1e-9
} -result 1

test noise-2 {flicker noise: the root of K ln(f2/f1)} -body {
    set points {}
    foreach f {1e6 1e7 1e8 1e9} {
        lappend points [list $f [expr {sqrt(1e-6 / $f)}]]
    }
    near [ring::rms_noise [wave::read [density flicker.txt $points] frequency]] [expr {sqrt(1e-6 * log(1000.0))}] 1e-9
} -result 1

test noise-3 {a zero density fails} -body {
    ring::rms_noise [wave::read [density zero.txt {{1e6 1e-8} {1e7 0}}] frequency]
} -returnCodes error -match glob -result {*no noise density}

test noise-4 {a table with another scale fails} -body {
    ring::rms_noise [wave::read [record clean.txt] frequency]
} -returnCodes error -match glob -result {*starting with frequency}

cleanupTests

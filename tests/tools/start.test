# ============================================================================
# start.test -- tcltest cases of the start-up measurement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools start.tcl]
set scratch [file join [file dirname $tools] build tests start]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic records on a short time scale: the ramp ends at 1 us
# ----------------------------------------------------------------------------

# p0 runs at 200 MHz inside each {from to} span and sits at 0 elsewhere. The
# bias currents rise as 10 uA (1 - exp(-(t - t0) / 20 ns)) from t0.
proc ramp_record {name spans {biasIn 1.0e-6} {biasLevel 1.05e-6} {overshoot 0} {end 1.5e-6}} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "time v(p0) v(vdd) v(vin) v(vls) i(vmin) i(vmls)"
    set pi 3.14159265358979
    for {set step 0} {$step * 0.2e-9 <= $end + 1e-15} {incr step} {
        set time [expr {$step * 0.2e-9}]
        set p0 0.0
        foreach span $spans {
            lassign $span from to
            if {$time >= $from && $time <= $to} {
                set p0 [expr {0.6 + 0.6 * sin(2 * $pi * 200e6 * ($time - $from))}]
            }
        }
        set vdd [expr {min(1.2, 1.2 * $time / 1e-6)}]
        set vin [expr {0.5 * $vdd + ($time > 1.1e-6 && $time < 1.12e-6 ? $overshoot + 0.5 * $vdd : 0)}]
        set currents {}
        foreach start [list $biasIn $biasLevel] {
            lappend currents [expr {$time < $start ? 0.0 : 10e-6 * (1 - exp(-($time - $start) / 20e-9))}]
        }
        puts $channel [format "%.10e %.6f %.6f %.6f %.6f %.6e %.6e" $time $p0 $vdd $vin [expr {0.4 * $vdd}] {*}$currents]
    }
    close $channel
    return $path
}

proc latched_record {name from {end 1e-6}} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "time v(p0)"
    set pi 3.14159265358979
    for {set step 0} {$step * 0.2e-9 <= $end + 1e-15} {incr step} {
        set time [expr {$step * 0.2e-9}]
        set p0 [expr {$time < $from ? 0.0 : 0.6 + 0.6 * sin(2 * $pi * 200e6 * ($time - $from))}]
        puts $channel [format "%.10e %.6f" $time $p0]
    }
    close $channel
    return $path
}

proc figures {arguments} {
    global tools
    set output [exec tclsh [file join $tools start.tcl] {*}$arguments]
    set found {}
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set lateLevel [latched_record late.txt 0.35e-6]
set earlyLevel [latched_record early.txt 0.1e-6]

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# Settling within 10% takes 20 ns * ln 10 = 46.05 ns after t0
test start-1.1 {bias settles 96.05 ns after the ramp, ring 200 ns after it} -body {
    set result [figures [list [ramp_record plain.txt {{1.2e-6 1.5e-6}}] 1e-6 $earlyLevel]]
    list [near [dict get $result bias_start_us] 0.09605 0.0005] [near [dict get $result ring_start_ramp_us] 0.2 0.001]
} -result {1 1}

test start-1.2 {a ring that stops and starts again counts from the restart} -body {
    set result [figures [list [ramp_record gap.txt {{1.05e-6 1.1e-6} {1.3e-6 1.5e-6}}] 1e-6 $earlyLevel]]
    near [dict get $result ring_start_ramp_us] 0.3 0.001
} -result 1

test start-1.3 {a ring running before the ramp ends starts at 0} -body {
    set result [figures [list [ramp_record before.txt {{0.8e-6 1.5e-6}}] 1e-6 $earlyLevel]]
    dict get $result ring_start_ramp_us
} -result 0

test start-1.4 {an output 30 mV above the supply} -body {
    set result [figures [list [ramp_record over.txt {{1.2e-6 1.5e-6}} 1.0e-6 1.05e-6 0.03] 1e-6 $earlyLevel]]
    near [dict get $result buffer_peak_over_vdd_mv] 30 0.01
} -result 1

# ----------------------------------------------------------------------------
# The worst of several
# ----------------------------------------------------------------------------

test start-2.1 {later bias output first} -body {
    set result [figures [list [ramp_record bias_a.txt {{1.2e-6 1.5e-6}} 1.05e-6 1.0e-6] 1e-6 $earlyLevel]]
    near [dict get $result bias_start_us] 0.09605 0.0005
} -result 1

test start-2.2 {later bias output last} -body {
    set result [figures [list [ramp_record bias_b.txt {{1.2e-6 1.5e-6}} 1.0e-6 1.05e-6] 1e-6 $earlyLevel]]
    near [dict get $result bias_start_us] 0.09605 0.0005
} -result 1

test start-2.3 {a latched run that starts later than the ramp run sets the figure, in either order} -body {
    set ramp [file join $scratch plain.txt]
    set first [figures [list $ramp 1e-6 $lateLevel $earlyLevel]]
    set second [figures [list $ramp 1e-6 $earlyLevel $lateLevel]]
    list [near [dict get $first ring_start_us] 0.35 0.001] [near [dict get $second ring_start_us] 0.35 0.001] \
         [near [dict get $first ring_start_latched2_us] 0.1 0.001]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

proc fails {arguments} {
    global tools
    set code [catch {exec tclsh [file join $tools start.tcl] {*}$arguments 2>@1} output]
    list $code [string match "*start.tcl:*" $output]
}

test start-3.1 {missing file} -body {
    fails [list [file join $scratch absent.txt] 1e-6 $lateLevel]
} -result {1 1}

test start-3.2 {garbled latched record} -body {
    fails [list [file join $scratch plain.txt] 1e-6 [makeFile "time v(p0)\n0 zero\n" garbled.txt $scratch]]
} -result {1 1}

test start-3.3 {a ring that never starts} -body {
    fails [list [ramp_record dead.txt {}] 1e-6 $lateLevel]
} -result {1 1}

test start-3.4 {a bias that never starts} -body {
    fails [list [ramp_record nobias.txt {{1.2e-6 1.5e-6}} 2e-6 1.0e-6] 1e-6 $lateLevel]
} -result {1 1}

test start-3.5 {a ramp run that ends before the ramp} -body {
    fails [list [file join $scratch plain.txt] 2e-6 $lateLevel]
} -result {1 1}

test start-3.6 {no latched run} -body {
    fails [list [file join $scratch plain.txt] 1e-6]
} -result {1 1}

cleanupTests

# ============================================================================
# inl.test -- tcltest cases of the INL measurement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools inl.tcl]
set scratch [file join [file dirname $tools] build tests inl]
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic ring records
# ----------------------------------------------------------------------------

# One record of 17 steps of 200 ns after a 200 ns preset, with the bridge at
# 1.2 V (0.3 + 0.025 n) in step n. As in the deck, each step begins 0.5 ns
# after the end of the last window. frequencies holds one value in MHz a step.
# Options:
#   -early MHz      frequency of every step up to its last 100 ns
#   -end s          end of the record
#   -vin list       buffer output a step, V (default: the bridge)
#   -nodes list     further columns, flat at 0.6 V unless rippled
#   -ripple list    {node step mV half}: a 50 MHz sine of that peak-to-peak
#                   value in the last 100 ns of the step (late) or in its
#                   first 90 ns (early)
#   -columns list   column names written in place of the usual ones
proc record {name frequencies args} {
    global scratch
    set options [dict merge {-early {} -end 3.6e-6 -vin {} -nodes {} -ripple {} -columns {}} $args]
    set bridges {}
    for {set step 0} {$step < 17} {incr step} {
        lappend bridges [expr {1.2 * (0.3 + 0.025 * $step)}]
    }
    set buffers [expr {[dict get $options -vin] eq {} ? $bridges : [dict get $options -vin]}]
    set nodes [dict get $options -nodes]
    set columns [concat time p0 bridge vin $nodes]
    if {[dict get $options -columns] ne {}} {
        set columns [dict get $options -columns]
    }

    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel $columns
    set phase 0.0
    set dt 40e-12
    set pi 3.14159265358979
    for {set time 0.0} {$time <= [dict get $options -end] + 1e-15} {set time [expr {$time + $dt}]} {
        set step [expr {max(0, min(16, int(floor(($time - 200.5e-9) / 200e-9))))}]
        set within [expr {$time - 200.5e-9 - $step * 200e-9}]
        set half [expr {$within >= 99.4e-9 ? "late" : $within < 90e-9 ? "early" : "gap"}]
        set frequency [lindex $frequencies $step]
        if {[dict get $options -early] ne {} && $half ne "late"} {
            set frequency [dict get $options -early]
        }
        set values [list [expr {0.6 + 0.6 * sin($phase)}] [lindex $bridges $step] [lindex $buffers $step]]
        foreach node $nodes {
            set value 0.6
            foreach ripple [dict get $options -ripple] {
                lassign $ripple which at millivolts where
                if {$which eq $node && $at == $step && $where eq $half} {
                    set value [expr {$value + 0.5e-3 * $millivolts * sin(2 * $pi * 50e6 * $time)}]
                }
            }
            lappend values $value
        }
        puts $channel [format "%.10e [lrepeat [llength $values] %.6f]" $time {*}$values]
        set phase [expr {$phase + 2 * $pi * $frequency * 1e6 * $dt}]
    }
    close $channel
    return $path
}

proc linear {{from 200} {by 25}} {
    set frequencies {}
    for {set step 0} {$step < 17} {incr step} {
        lappend frequencies [expr {$from + $by * $step}]
    }
    return $frequencies
}

proc run {path} {
    set steps [inl::steps [wave::read $path] $inl::defaults]
    set points [lmap step $steps {list [dict get $step input] [dict get $step frequency]}]
    dict merge [inl::figures $points] [inl::front_end $steps]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test inl-1.1 {straight transfer: no INL, window from 200 to 600 MHz} -body {
    set result [run [record straight.txt [linear]]]
    list [near [dict get $result inl_pct] 0 0.01] \
         [near [dict get $result f_min_mhz] 200 0.05] \
         [near [dict get $result f_max_mhz] 600 0.05] \
         [near [dict get $result f_span_mhz] 400 0.1] \
         [near [dict get $result gain_mhz_per_v] [expr {400 / 0.48}] 0.5] \
         [near [dict get $result buffer_error_mv] 0 1e-6]
} -result {1 1 1 1 1 1}

test inl-1.2 {one step 4 MHz high in the middle: 16/17 of 1% of a 400 MHz span} -body {
    set frequencies [lreplace [linear] 8 8 404]
    set result [run [record middle.txt $frequencies]]
    near [dict get $result inl_pct] [expr {100.0 * 16 / 17 * 4 / 400}] 0.001
} -result 1

test inl-1.3 {the last 100 ns of each step is used, not the first} -body {
    set result [run [record early.txt [linear] -early 900]]
    list [near [dict get $result f_min_mhz] 200 0.05] [near [dict get $result f_max_mhz] 600 0.05]
} -result {1 1}

test inl-1.4 {a falling transfer has the same window and a negative gain} -body {
    set result [run [record falling.txt [linear 600 -25]]]
    list [near [dict get $result f_min_mhz] 200 0.05] \
         [near [dict get $result f_max_mhz] 600 0.05] \
         [near [dict get $result gain_mhz_per_v] [expr {-400 / 0.48}] 0.5]
} -result {1 1 1}

# The buffer clips at 0.66 VDD, so steps 16 and 17 both give the ring
# 0.792 V and 560 MHz. Against vin the transfer is straight; against the
# bridge the last two points are off the line and the INL is 7.417%.
test inl-1.5 {a buffer that clips at the top raises the INL} -body {
    set buffers {}
    set frequencies {}
    for {set step 0} {$step < 17} {incr step} {
        set vin [expr {min(1.2 * (0.3 + 0.025 * $step), 0.792)}]
        lappend buffers $vin
        lappend frequencies [expr {200 + 1000 * ($vin / 1.2 - 0.3)}]
    }
    set result [run [record clipped.txt $frequencies -vin $buffers]]
    list [near [dict get $result inl_pct] 7.4169 0.005] \
         [near [dict get $result buffer_error_mv] 48.0 0.01] \
         [near [dict get $result f_max_mhz] 560 0.05]
} -result {1 1 1}

# Errors of +6 and -2 MHz at the two ends, in both orders. The line moves by
# (d + e)/17 and tilts by 8 (e - d)/408 a step, leaving 4.5098 MHz at the
# larger end against a fitted span of 16 * (25 - 64/408) MHz: 1.1346%.
test inl-2.1 {worst error first} -body {
    set frequencies [lreplace [lreplace [linear] 0 0 206] 16 16 598]
    near [dict get [run [record ends_a.txt $frequencies]] inl_pct] 1.13457 0.001
} -result 1

test inl-2.2 {worst error last} -body {
    set frequencies [lreplace [lreplace [linear] 0 0 202] 16 16 594]
    near [dict get [run [record ends_b.txt $frequencies]] inl_pct] 1.13457 0.001
} -result 1

# Buffer errors of -5 mV and +3 mV on two steps, in both orders
proc offset_buffers {first second} {
    set buffers {}
    for {set step 0} {$step < 17} {incr step} {
        set vin [expr {1.2 * (0.3 + 0.025 * $step)}]
        if {$step == 3} {
            set vin [expr {$vin + $first}]
        } elseif {$step == 12} {
            set vin [expr {$vin + $second}]
        }
        lappend buffers $vin
    }
    return $buffers
}

test inl-2.3 {worst buffer error first} -body {
    set result [run [record buffer_a.txt [linear] -vin [offset_buffers -5e-3 3e-3]]]
    near [dict get $result buffer_error_mv] 5.0 0.001
} -result 1

test inl-2.4 {worst buffer error last} -body {
    set result [run [record buffer_b.txt [linear] -vin [offset_buffers 3e-3 -5e-3]]]
    near [dict get $result buffer_error_mv] 5.0 0.001
} -result 1

# Ripple of 12 mV and 7 mV peak to peak on each node, in opposite orders,
# and 40 mV in the early half of a step, which must not count
test inl-2.5 {worst ripple of each node, late half of the step only} -body {
    set ripple {
        {vls 2 12 late} {vls 9 7 late} {ctl8 2 7 late} {ctl8 9 12 late}
        {vleg 5 40 early} {vleg 6 3 late}
    }
    set result [run [record ripple.txt [linear] -nodes {vls ctl8 vleg} -ripple $ripple]]
    list [near [dict get $result ripple_vls_mv] 12 0.05] \
         [near [dict get $result ripple_ctl8_mv] 12 0.05] \
         [near [dict get $result ripple_vleg_mv] 3 0.05] \
         [near [dict get $result ripple_vin_mv] 0 1e-6]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

proc fails {path} {
    global tools
    set code [catch {exec tclsh [file join $tools inl.tcl] $path 2>@1} output]
    list $code [string match "*inl.tcl:*" $output]
}

test inl-3.1 {missing file} -body {
    fails [file join $scratch absent.txt]
} -result {1 1}

test inl-3.2 {garbled line} -body {
    set path [makeFile "time p0 bridge vin\n0 0.1 0.36 0.36\n1e-9 oops 0.36 0.36\n" garbled.txt $scratch]
    fails $path
} -result {1 1}

test inl-3.3 {no column names} -body {
    set path [makeFile "0 0.1 0.36 0.36\n1e-9 0.2 0.36 0.36\n" bare.txt $scratch]
    fails $path
} -result {1 1}

test inl-3.4 {record cut short before the last step ends} -body {
    fails [record short.txt [linear] -end 3.0e-6]
} -result {1 1}

test inl-3.5 {ring stopped: no edges} -body {
    fails [record stopped.txt [lrepeat 17 0.0]]
} -result {1 1}

test inl-3.6 {no bridge column: the buffered input cannot stand in for it} -body {
    fails [record nobridge.txt [linear] -columns {time p0 vls vin}]
} -result {1 1}

test inl-3.7 {the whole run prints every figure} -body {
    set output [exec tclsh [file join $tools inl.tcl] [file join $scratch ripple.txt]]
    lmap name {inl_pct f_min_mhz f_max_mhz f_span_mhz buffer_error_mv ripple_vin_mv ripple_vls_mv ripple_ctl8_mv ripple_vleg_mv} {
        regexp -line "^$name = \\S+$" $output
    }
} -result {1 1 1 1 1 1 1 1 1}

cleanupTests

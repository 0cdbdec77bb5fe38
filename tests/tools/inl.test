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

# One record of 17 steps of 200 ns after a 200 ns preset. frequencies holds
# one value in MHz a step; early, if given, is the frequency of the first
# 100 ns of every step.
proc record {name frequencies {early {}} {end 3.6e-6}} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "time v(p0) v(vin)"
    set phase 0.0
    set dt 20e-12
    set pi 3.14159265358979
    for {set time 0.0} {$time <= $end + 1e-15} {set time [expr {$time + $dt}]} {
        set step [expr {max(0, min(16, int(floor(($time - 200e-9) / 200e-9))))}]
        set within [expr {$time - 200e-9 - $step * 200e-9}]
        set frequency [lindex $frequencies $step]
        if {$early ne {} && $within < 100e-9} {
            set frequency $early
        }
        set vin [expr {1.2 * (0.3 + 0.025 * $step)}]
        puts $channel [format "%.10e %.6f %.6f" $time [expr {0.6 + 0.6 * sin($phase)}] $vin]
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
    inl::figures [inl::steps [wave::read $path] $inl::defaults]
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
         [near [dict get $result gain_mhz_per_v] [expr {400 / 0.48}] 0.5]
} -result {1 1 1 1 1}

test inl-1.2 {one step 4 MHz high in the middle: 16/17 of 1% of a 400 MHz span} -body {
    set frequencies [lreplace [linear] 8 8 404]
    set result [run [record middle.txt $frequencies]]
    near [dict get $result inl_pct] [expr {100.0 * 16 / 17 * 4 / 400}] 0.001
} -result 1

test inl-1.3 {the last 100 ns of each step is used, not the first} -body {
    set result [run [record early.txt [linear] 900]]
    list [near [dict get $result f_min_mhz] 200 0.05] [near [dict get $result f_max_mhz] 600 0.05]
} -result {1 1}

test inl-1.4 {a falling transfer has the same window and a negative gain} -body {
    set result [run [record falling.txt [linear 600 -25]]]
    list [near [dict get $result f_min_mhz] 200 0.05] \
         [near [dict get $result f_max_mhz] 600 0.05] \
         [near [dict get $result gain_mhz_per_v] [expr {-400 / 0.48}] 0.5]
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
    set path [makeFile "time v(p0) v(vin)\n0 0.1 0.36\n1e-9 oops 0.36\n" garbled.txt $scratch]
    fails $path
} -result {1 1}

test inl-3.3 {no column names} -body {
    set path [makeFile "0 0.1 0.36\n1e-9 0.2 0.36\n" bare.txt $scratch]
    fails $path
} -result {1 1}

test inl-3.4 {record cut short before the last step ends} -body {
    fails [record short.txt [linear] {} 3.0e-6]
} -result {1 1}

test inl-3.5 {ring stopped: no edges} -body {
    fails [record stopped.txt [lrepeat 17 0.0]]
} -result {1 1}

test inl-3.6 {the whole run prints the four figures} -body {
    set output [exec tclsh [file join $tools inl.tcl] [file join $scratch straight.txt]]
    lmap name {inl_pct f_min_mhz f_max_mhz f_span_mhz} {regexp -line "^$name = \\S+$" $output}
} -result {1 1 1 1}

cleanupTests

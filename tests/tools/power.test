# ============================================================================
# power.test -- tcltest cases of the power sum
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools power.tcl]
set scratch [file join [file dirname $tools] build tests power]
file mkdir $scratch

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Records in the tools' own formats
# ----------------------------------------------------------------------------

proc deck_log {analog ring mhz} {
    return [join [list \
        "Circuit: * power bench" \
        "vdd_amps            =  -6.272500e-04 from=  3.000000e-07 to=  4.500000e-07" \
        "vdd_mw              =  7.52700e-01" \
        "analog_mw           =  $analog" \
        "ring_logic_mw       =  $ring" \
        "ring_mhz            =  $mhz" \
        ""] "\n"]
}

# OpenSTA names as written by Yosys, SPICE names as tools/ring_side.tcl
# gives them.
proc liberty_log {unannotated lines} {
    return [join [list \
        "Annotated 3479 pin activities." \
        "vcd          3479" \
        "unannotated  $unannotated" \
        {*}$lines ""] "\n"]
}

set powers {
    "power _1512_ 2.0e-5"
    "power u_ripple.held_rise[3]$_DFF_PN0_ 1.0e-5"
    "power _0007_ 3.0e-4"
    "power _0008_ 1.5e-4"
}
set ring {X_1512_ Xu_ripple_held_rise_3___DFF_PN0_}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test power-1.1 {deck figures read back} -body {
    power::deck_figures [deck_log 8.91378e-01 8.15493e-02 2.62657e+02]
} -result {analog_mw 0.891378 ring_logic_mw 0.0815493 ring_mhz 262.657}

test power-1.2 {ring-side and clock-rate instances are summed apart} -body {
    set parts [power::liberty_parts [liberty_log 0 $powers] $ring]
    list [format %.3g [dict get $parts clock_w]] [format %.3g [dict get $parts ring_w]] [dict get $parts count]
} -result {0.00045 3e-05 4}

test power-1.3 {the sum takes the deck's ring part and the Liberty clock part} -body {
    set parts [power::liberty_parts [liberty_log 0 $powers] $ring]
    set text [power::figures [power::deck_figures [deck_log 0.9 0.08 262]] $parts]
    list [regexp -line {^power_mw = 1\.43000$} $text] \
        [regexp -line {^clock_logic_liberty_mw = 0\.45000$} $text] \
        [regexp -line {^ring_logic_liberty_mw = 0\.03000$} $text] \
        [regexp -line {^clock-rate part: Liberty estimate} $text]
} -result {1 1 1 1}

test power-1.4 {a larger ring part moves the sum by the deck's figure only} -body {
    set parts [power::liberty_parts [liberty_log 0 $powers] $ring]
    set low [power::figures [power::deck_figures [deck_log 0.9 0.08 262]] $parts]
    set high [power::figures [power::deck_figures [deck_log 0.9 0.16 262]] $parts]
    regexp -line {^power_mw = (\S+)$} $low -> lowSum
    regexp -line {^power_mw = (\S+)$} $high -> highSum
    format %.3f [expr {$highSum - $lowSum}]
} -result 0.080

test power-1.5 {the instances swap parts when the ring list swaps} -body {
    set parts [power::liberty_parts [liberty_log 0 $powers] {X_0007_ X_0008_}]
    list [format %.3g [dict get $parts clock_w]] [format %.3g [dict get $parts ring_w]]
} -result {3e-05 0.00045}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test power-2.1 {a deck figure missing} -body {
    power::deck_figures [string map {"ring_mhz" "ring_khz"} [deck_log 0.9 0.08 262]]
} -returnCodes error -result {the deck log holds 0 values of ring_mhz}

test power-2.2 {a failed measure} -body {
    power::deck_figures [deck_log 0.9 failed 262]
} -returnCodes error -result {ring_logic_mw is 'failed'}

test power-2.3 {a figure printed twice} -body {
    power::deck_figures "[deck_log 0.9 0.08 262]analog_mw = 0.5\n"
} -returnCodes error -result {the deck log holds 2 values of analog_mw}

test power-2.4 {pins without activity} -body {
    power::liberty_parts [liberty_log 12 $powers] $ring
} -returnCodes error -result {12 pins have no activity from the VCD}

test power-2.5 {garbled instance power} -body {
    power::liberty_parts [liberty_log 0 [concat $powers {"power _0009_ nan"}]] $ring
} -returnCodes error -result {cannot read 'power _0009_ nan'}

test power-2.6 {a ring-side instance without power} -body {
    power::liberty_parts [liberty_log 0 [lrange $powers 1 end]] $ring
} -returnCodes error -result {ring-side X_1512_ has no power}

test power-2.7 {no annotation count} -body {
    power::liberty_parts [join $powers "\n"] $ring
} -returnCodes error -result {no activity annotation count}

test power-2.8 {missing deck log} -body {
    set code [catch {exec tclsh [file join $tools power.tcl] [file join $scratch absent.log] 2>@1} output]
    list $code [string match "*power.tcl: no file*" $output]
} -result {1 1}

test power-2.9 {deck log without figures} -body {
    set code [catch {exec tclsh [file join $tools power.tcl] [write_file empty.log "ngspice\n"] 2>@1} output]
    list $code [string match "*power.tcl: the deck log holds 0 values*" $output]
} -result {1 1}

cleanupTests

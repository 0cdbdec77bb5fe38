# ============================================================================
# logic.test -- tcltest cases of the logic bench script
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tb logic.tcl]
set cases [file join $root tests cases logic]
set scratch [file join $root build tests logic_bench]
file delete -force $scratch
file mkdir $scratch

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set known {INFO tone 50 kHz: amplitude 405.2798
FAIL one check
checked_codes = 8343
FAIL another check
failures = 2
tb/logic_tb.sv:392: $finish called at 206939376306 (1fs)
}
set names {checked_codes failures}

# ----------------------------------------------------------------------------
# Reading a testbench's output
# ----------------------------------------------------------------------------

test figures-1 {known output: figures, failure lines in order, notes skipped} -body {
    set found [logic_bench::figures known $known $names {checked_codes}]
    list [dict get $found checked_codes] [dict get $found failures] [dict get $found FAIL]
} -result {8343 2 {{FAIL one check} {FAIL another check}}}

test figures-2 {a garbled figure fails} -body {
    logic_bench::figures known [string map {"failures = 2" "failures = 2x"} $known] $names {}
} -returnCodes error -result {known, line 5: unparsed line 'failures = 2x'}

test figures-3 {a missing figure fails} -body {
    logic_bench::figures known [string map {"failures = 2\n" ""} $known] $names {}
} -returnCodes error -result {known: no figure failures}

test figures-4 {empty output fails} -body {
    logic_bench::figures known "" $names {}
} -returnCodes error -result {known: no figure checked_codes}

test figures-5 {a figure printed twice fails} -body {
    logic_bench::figures known "$known\nfailures = 0\n" $names {}
} -returnCodes error -result {known, line 8: failures printed twice}

test figures-6 {an unexpected figure fails} -body {
    logic_bench::figures known "$known\nchecked_samples = 3\n" $names {}
} -returnCodes error -result {known, line 8: unexpected figure 'checked_samples = 3'}

test figures-7 {a line of another kind fails} -body {
    logic_bench::figures known "ERROR: tb.sv:12: \$display does not support argument type\n$known" $names {}
} -returnCodes error -match glob -result {known, line 1: unparsed line 'ERROR: *'}

test figures-8 {a count of zero checks fails} -body {
    logic_bench::figures known [string map {"checked_codes = 8343" "checked_codes = 0"} $known] \
        $names {checked_codes}
} -returnCodes error -result {known: checked_codes is 0, so nothing was checked}

test figures-9 {a negative figure fails} -body {
    logic_bench::figures known [string map {"failures = 2" "failures = -2"} $known] $names {}
} -returnCodes error -result {known, line 5: unparsed line 'failures = -2'}

# ----------------------------------------------------------------------------
# Summary of several testbenches
# ----------------------------------------------------------------------------

set first [list decimator_tb {checks failures} {FAIL {{FAIL a}} checks 10 failures 3}]
set second [list logic_tb {failures} {FAIL {} failures 5}]
set third [list reset_tb {unknown_outputs} {FAIL {} unknown_outputs 7}]

test summary-1 {failures of both benches are summed, unknown outputs kept apart} -body {
    lrange [split [logic_bench::summary [list $first $second $third]] "\n"] end-1 end
} -result {{failures = 8} {unknown_outputs = 7}}

test summary-2 {the order of the benches does not change the totals} -body {
    lrange [split [logic_bench::summary [list $third $second $first]] "\n"] end-1 end
} -result {{failures = 8} {unknown_outputs = 7}}

test summary-3 {each bench's figures and failure lines are listed} -body {
    lrange [split [logic_bench::summary [list $first $second]] "\n"] 0 2
} -result {{decimator_tb: checks 10, failures 3} {  FAIL a} {logic_tb: failures 5}}

# ----------------------------------------------------------------------------
# Compiling and running
# ----------------------------------------------------------------------------

test run-1 {a known testbench compiles and runs} -body {
    set found [logic_bench::run known_tb [list [file join $cases known_tb.sv]] {checks failures} {checks} \
        [file join $scratch known]]
    list [dict get $found checks] [dict get $found failures] [llength [dict get $found FAIL]]
} -result {12 2 2}

test run-2 {a compile failure fails} -body {
    set broken [write_file broken_tb.sv "module broken_tb;\n    initial begin\n        x = ;\n    end\nendmodule\n"]
    logic_bench::run broken_tb [list $broken] {failures} {} [file join $scratch broken]
} -returnCodes error -match glob -result {broken_tb: iverilog failed*}

test run-3 {a missing source fails} -body {
    logic_bench::run known_tb [list [file join $cases none.sv]] {failures} {} [file join $scratch none]
} -returnCodes error -match glob -result {known_tb: no source */none.sv}

test run-4 {a testbench that stops with an error fails} -body {
    logic_bench::run fatal_tb [list [file join $cases fatal_tb.sv]] {checks failures} {checks} \
        [file join $scratch fatal]
} -returnCodes error -match glob -result {fatal_tb: vvp failed*}

test run-5 {the reset test counts an X and a Z once each for each copy} -body {
    set sources [list [file join $cases unknown_channel_logic.sv] [file join $root model ring.sv] \
        [file join $root tb reset_tb.sv]]
    set found [logic_bench::run reset_tb $sources {checked_clocks valid_samples unknown_outputs} \
        {checked_clocks} [file join $scratch unknown]]
    dict get $found unknown_outputs
} -result 4

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test main-1 {an unknown option exits non-zero} -body {
    list [catch {exec tclsh [file join $root tb logic.tcl] -jobs 2} message] $message
} -result {1 {logic.tcl: usage: tclsh tb/logic.tcl ?-out DIR?}}

cleanupTests

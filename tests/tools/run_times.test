# ============================================================================
# run_times.test -- tcltest cases of the CI run-time summary
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools run_times.tcl]
set scratch [file join [file dirname $tools] build tests run_times]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic signoff folders
# ----------------------------------------------------------------------------

# A tool run that lasted SECONDS: the log is created now and its last change
# is set SECONDS later, and the .cmd file was written at creation.
proc tool_run {path seconds {line "ngspice -b run.sp"}} {
    file mkdir [file dirname $path]
    set now [clock seconds]
    set channel [open $path.cmd w]
    puts $channel "cd [file dirname $path] && $line"
    close $channel
    file mtime $path.cmd $now
    set channel [open $path w]
    puts $channel "done"
    close $channel
    file mtime $path [expr {$now + $seconds}]
}

proc summary {folder} {
    global tools
    exec tclsh [file join $tools run_times.tcl] $folder
}

proc fails {folder} {
    global tools
    set code [catch {exec tclsh [file join $tools run_times.tcl] $folder 2>@1} output]
    list $code [string match "*run_times.tcl:*" $output]
}

# Run records with their seconds, as runs returns them
set records {
    spec/inl/tt            400
    spec/inl/tt-sample1    420
    spec/inl/ff_cold       600
    spec/channel/ff_cold   900
    spec/channel/tt        700
    lvs                    30
    faults/loop_fault      5
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test run_times-1.1 {bench, check and fault of a run folder} -body {
    list [run_times::part spec/inl/ff_cold] [run_times::part faults/miller/run/spec/loop/tt] \
        [run_times::part faults/miller] [run_times::part lvs] [run_times::part drc/core]
} -result {{bench inl} {fault miller} {fault miller} {check lvs} {check drc}}

test run_times-1.2 {sums and the longest run of each bench and of the whole} -body {
    set sums [run_times::sums $records]
    list [dict get $sums all] [dict get $sums {bench inl}] [dict get $sums {bench channel}] \
        [dict get $sums {check lvs}] [dict get $sums {fault loop_fault}]
} -result {{7 3055 900 spec/channel/ff_cold} {3 1420 600 spec/inl/ff_cold} {2 1600 900 spec/channel/ff_cold} {1 30 30 lvs} {1 5 5 faults/loop_fault}}

test run_times-1.3 {minutes as printed} -body {
    set lines [split [run_times::lines orgringbridge [run_times::sums $records]] "\n"]
    list [lindex $lines 0] [string trim [lindex $lines 2]]
} -result {{CI run time of orgringbridge: 7 runs, 50.9 minutes in all, longest 15.0 minutes (spec/channel/ff_cold)} {bench inl                            3 runs    23.7 minutes in all, longest  10.0 minutes (spec/inl/ff_cold)}}

test run_times-1.4 {deck and post script in one folder are one run, the signoff run of a fault is left out} -body {
    set folder [file join $scratch tree orgringbridge]
    tool_run [file join $folder spec startup tt run.log] 120
    tool_run [file join $folder spec startup tt post.log] 2
    tool_run [file join $folder spec startup ff_cold run.log] 300
    tool_run [file join $folder faults miller run.log] 900 "signoff run signoff/orgringbridge.toml --only =spec"
    tool_run [file join $folder faults miller run spec loop tt run.log] 10
    set runs [run_times::runs $folder]
    list [dict size $runs] [dict get $runs spec/startup/tt] [dict get $runs spec/startup/ff_cold] \
        [dict get $runs faults/miller/run/spec/loop/tt]
} -result {3 122 300 10}

# ----------------------------------------------------------------------------
# The longest of several, in both orders
# ----------------------------------------------------------------------------

test run_times-2.1 {longer run first} -body {
    lrange [dict get [run_times::sums {spec/startup/ff_cold 500 spec/startup/tt 300}] {bench startup}] 2 3
} -result {500 spec/startup/ff_cold}

test run_times-2.2 {longer run last} -body {
    lrange [dict get [run_times::sums {spec/startup/tt 300 spec/startup/ff_cold 500}] {bench startup}] 2 3
} -result {500 spec/startup/ff_cold}

test run_times-2.3 {the whole tree, one line per configuration and bench} -body {
    set lines [split [summary [file join $scratch tree]] "\n"]
    list [llength $lines] [string match "CI run time of orgringbridge: 3 runs, 7.2 minutes in all, longest 5.0 minutes (spec/startup/ff_cold)" [lindex $lines 0]] \
        [regexp {^ +bench startup +2 runs +7.0 minutes in all, longest +5.0 minutes \(spec/startup/ff_cold\)$} [lindex $lines 1]] \
        [regexp {^ +fault miller +1 runs +0.2 minutes} [lindex $lines 2]]
} -result {3 1 1 1}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test run_times-3.1 {missing folder} -body {
    fails [file join $scratch absent]
} -result {1 1}

test run_times-3.2 {a queued run whose log is missing} -body {
    set folder [file join $scratch unstarted orgringbridge spec inl tt]
    file mkdir $folder
    set channel [open [file join $folder run.log.cmd] w]
    puts $channel "cd $folder && ngspice -b run.sp"
    close $channel
    fails [file join $scratch unstarted]
} -result {1 1}

test run_times-3.3 {a garbled run time} -body {
    catch {run_times::sums {spec/inl/tt soon}} message
    set message
} -result {run spec/inl/tt has 'soon' seconds}

test run_times-3.4 {a log that ends before it starts} -body {
    set folder [file join $scratch backwards orgringbridge spec inl tt]
    tool_run [file join $folder run.log] 10
    file mtime [file join $folder run.log] [expr {[clock seconds] - 3600}]
    fails [file join $scratch backwards]
} -result {1 1}

test run_times-3.5 {a folder with no configuration} -body {
    file mkdir [file join $scratch empty]
    fails [file join $scratch empty]
} -result {1 1}

cleanupTests

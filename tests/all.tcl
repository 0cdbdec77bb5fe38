# ============================================================================
# all.tcl -- run every tcltest file under tests/
# ============================================================================

# Each file runs in its own tclsh. A file that fails a case, skips one, runs
# none or prints no summary fails the whole run.

set root [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $root */*.test]]
if {$files eq {}} {
    puts stderr "all.tcl: no test files under $root"
    exit 1
}

set bad 0
foreach path $files {
    set name [file join [file tail [file dirname $path]] [file tail $path]]
    set code [catch {exec tclsh $path 2>@1} output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts $output
        puts "$name: no summary (exit code $code)"
        incr bad
        continue
    }
    if {$code || $failed || $skipped || $total == 0} {
        puts $output
        incr bad
    }
    puts [format "%-28s %3d passed, %d failed, %d skipped" $name $passed $failed $skipped]
}
exit [expr {$bad > 0}]

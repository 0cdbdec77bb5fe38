# ============================================================================
# run_times.tcl -- run times of a signoff run, by configuration and bench
# ============================================================================
#
# Usage: tclsh tools/run_times.tcl ?FOLDER?
#
# FOLDER (default build/signoff) holds one folder per configuration. signoff
# writes NAME.log.cmd when a tool run is queued, creates NAME.log when the
# run gets its core and writes it last when the run ends, so a run lasts from
# the log's birth to its last change. A folder of logs is one run: a bench's
# deck and its post script at one corner count together.

namespace eval run_times {}

# ----------------------------------------------------------------------------
# File system
# ----------------------------------------------------------------------------

proc run_times::commands {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types f *.log.cmd] {
        lappend found $path
    }
    foreach child [glob -nocomplain -directory $folder -types d *] {
        lappend found {*}[commands $child]
    }
    return $found
}

# Seconds from the start of a tool run to its end. Where the file system
# keeps no birth time, the queue time of the .cmd file stands in, which can
# only make the run look longer.
proc run_times::span {log command} {
    if {![file exists $log]} {
        error "$log is missing, so its run never started"
    }
    lassign [exec stat -c {%W %Y} $log] birth end
    if {![string is integer -strict $birth] || ![string is integer -strict $end]} {
        error "stat gives '$birth $end' for $log"
    }
    if {$birth <= 0} {
        set birth [file mtime $command]
    }
    if {$end < $birth} {
        error "$log ends before it starts"
    }
    return [expr {$end - $birth}]
}

# Runs of one configuration folder: a dict of run folder, relative to the
# configuration, to seconds. The signoff run inside a planted fault is left
# out, because the runs inside it are counted one by one.
proc run_times::runs {folder} {
    set runs [dict create]
    foreach command [lsort [commands $folder]] {
        set channel [open $command r]
        set line [read $channel]
        close $channel
        if {[string match "*signoff run*" $line]} {
            continue
        }
        set seconds [span [string range $command 0 end-4] $command]
        set place [file dirname $command]
        set relative [string range $place [string length $folder] end]
        set relative [string trimleft $relative /]
        if {$relative eq ""} {
            set relative .
        }
        dict incr runs $relative $seconds
    }
    return $runs
}

# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

# The part that a run folder belongs to: a planted fault's runs go to the
# fault, a bench run to its bench, any other run to its check.
proc run_times::part {relative} {
    set parts [file split $relative]
    if {[lindex $parts 0] eq "faults" && [llength $parts] > 1} {
        return "fault [lindex $parts 1]"
    }
    set index [lsearch -exact $parts spec]
    if {$index >= 0 && $index + 2 < [llength $parts]} {
        return "bench [lindex $parts [expr {$index + 1}]]"
    }
    return "check [lindex $parts 0]"
}

# Sums of a dict of run folder to seconds: a dict of group (all for the
# whole) to {count seconds longest longest_run}
proc run_times::sums {runs} {
    set sums [dict create all {0 0 0 none}]
    dict for {relative seconds} $runs {
        if {![string is integer -strict $seconds] || $seconds < 0} {
            error "run $relative has '$seconds' seconds"
        }
        foreach group [list all [part $relative]] {
            if {![dict exists $sums $group]} {
                dict set sums $group {0 0 0 none}
            }
            lassign [dict get $sums $group] count total longest run
            incr count
            incr total $seconds
            if {$seconds > $longest} {
                set longest $seconds
                set run $relative
            }
            dict set sums $group [list $count $total $longest $run]
        }
    }
    return $sums
}

proc run_times::lines {name sums} {
    lassign [dict get $sums all] count total longest run
    set lines [list [format "CI run time of %s: %d runs, %.1f minutes in all, longest %.1f minutes (%s)" \
        $name $count [expr {$total / 60.0}] [expr {$longest / 60.0}] $run]]
    foreach group [lsort [dict keys $sums]] {
        if {$group eq "all"} {
            continue
        }
        lassign [dict get $sums $group] count total longest run
        lappend lines [format "    %-34s %3d runs %7.1f minutes in all, longest %5.1f minutes (%s)" \
            $group $count [expr {$total / 60.0}] [expr {$longest / 60.0}] $run]
    }
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc run_times::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: run_times.tcl ?FOLDER?"
    }
    set top [expr {[llength $arguments] ? [lindex $arguments 0] : [file join build signoff]}]
    if {![file isdirectory $top]} {
        error "no folder $top"
    }
    set configurations [lsort [glob -nocomplain -directory $top -types d *]]
    if {$configurations eq {}} {
        error "$top holds no configuration"
    }
    foreach folder $configurations {
        puts [lines [file tail $folder] [sums [runs $folder]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {run_times::main $argv} message]} {
        puts stderr "run_times.tcl: $message"
        exit 1
    }
}

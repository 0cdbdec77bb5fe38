# ============================================================================
# flow_report.tcl -- slack and violations of the routed logic
# ============================================================================
#
# Usage: tclsh tools/flow_report.tcl DRC_REPORT CORNER_LOG ...
#
# DRC_REPORT is the detailed router's report (empty when clean). Each
# CORNER_LOG is the output of one corner session of flow/flow.tcl. The worst
# slack over the corners is printed with each corner's own, and violations is
# the routing DRC count plus the most antenna net violations of any corner.

namespace eval flow_report {}

proc flow_report::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Routing DRC
# ----------------------------------------------------------------------------

proc flow_report::drc_count {text} {
    set count 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![string match "\t*" $line] && ![string match " *" $line]} {
            error "DRC report: cannot read '$line'"
        }
    }
    return $count
}

# ----------------------------------------------------------------------------
# Corner logs
# ----------------------------------------------------------------------------

# Splits a log into its sections, a dict of name to lines.
proc flow_report::sections {text} {
    set found [dict create]
    set name {}
    foreach line [split $text "\n"] {
        if {[regexp {^== (\S+)(?: (\S+))?$} $line -> key value]} {
            if {$key eq "corner"} {
                dict set found corner $value
                set name {}
                continue
            }
            set name $key
            dict set found $name {}
            continue
        }
        if {$name ne ""} {
            dict lappend found $name $line
        }
    }
    foreach name {corner check_setup worst_slack antennas end} {
        if {![dict exists $found $name]} {
            error "no section $name"
        }
    }
    return $found
}

proc flow_report::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e6} {
        error "$what is '$value'"
    }
    return $value
}

# Returns a dict: corner, setup, hold, antennas.
proc flow_report::corner {text} {
    set found [sections $text]
    set result [dict create corner [dict get $found corner]]

    foreach line [dict get $found check_setup] {
        if {[string match -nocase "*warning*" $line]} {
            error "check_setup: $line"
        }
    }

    foreach line [dict get $found worst_slack] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> kind value]} {
            error "cannot read '$line'"
        }
        set key [expr {$kind eq "max" ? "setup" : "hold"}]
        if {[dict exists $result $key]} {
            error "two $kind slacks"
        }
        dict set result $key [number $value "$kind slack"]
    }

    set nets {}
    foreach line [dict get $found antennas] {
        if {[regexp {Found (\S+) net violations} $line -> value]} {
            if {![string is integer -strict $value] || $value < 0} {
                error "antenna net violations are '$value'"
            }
            lappend nets $value
        }
    }
    if {[llength $nets] != 1} {
        error "[llength $nets] antenna net counts"
    }
    dict set result antennas [lindex $nets 0]

    foreach key {setup hold} {
        if {![dict exists $result $key]} {
            error "no $key slack"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc flow_report::figures {drc corners} {
    if {$corners eq {}} {
        error "no corner log"
    }
    set lines {}
    set setup Inf
    set hold Inf
    set antennas 0
    set names {}
    foreach corner $corners {
        set name [dict get $corner corner]
        if {$name in $names} {
            error "corner $name given twice"
        }
        lappend names $name
        set setup [expr {min($setup, [dict get $corner setup])}]
        set hold [expr {min($hold, [dict get $corner hold])}]
        set antennas [expr {max($antennas, [dict get $corner antennas])}]
        lappend lines [format "setup_slack_%s_ns = %.4f" $name [dict get $corner setup]]
        lappend lines [format "hold_slack_%s_ns = %.4f" $name [dict get $corner hold]]
    }
    lappend lines [format "setup_slack_ns = %.4f" $setup]
    lappend lines [format "hold_slack_ns = %.4f" $hold]
    lappend lines "drc_violations = $drc"
    lappend lines "antenna_violations = $antennas"
    lappend lines "violations = [expr {$drc + $antennas}]"
    return [join $lines "\n"]
}

proc flow_report::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: flow_report.tcl DRC_REPORT CORNER_LOG ..."
    }
    set drc [drc_count [read_text [lindex $arguments 0]]]
    set corners {}
    foreach path [lrange $arguments 1 end] {
        if {[catch {corner [read_text $path]} result]} {
            error "$path: $result"
        }
        lappend corners $result
    }
    puts [figures $drc $corners]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow_report::main $argv} message]} {
        puts stderr "flow_report.tcl: $message"
        exit 1
    }
}

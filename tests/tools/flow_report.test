# ============================================================================
# flow_report.test -- tcltest cases of the flow report reader
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools flow_report.tcl]
set scratch [file join [file dirname $tools] build tests flow_report]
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

proc corner_log {name setup hold {antennas 0}} {
    return [join [list \
        "OpenROAD v2.0" \
        "== corner $name" \
        "== check_setup" \
        "== worst_slack" \
        "worst slack max $setup" \
        "worst slack min $hold" \
        "== antennas" \
        "\[INFO ANT-0002\] Found $antennas net violations." \
        "\[INFO ANT-0001\] Found [expr {2 * $antennas}] pin violations." \
        "== paths" \
        "Startpoint: u_prescaler.gray\[1\]\$_DFF_PN0_/Q (clock source 'ring_quarter')" \
        "worst slack max -9.0000" \
        "== end" \
        ""] "\n"]
}

set drc_two {violation type: Metal Spacing
	srcs: net:sample[8] net:VDD
	bbox = (280.4000, 98.3000) - (280.4600, 98.3800) on Layer Metal3
violation type: Short
	srcs: net:code[1] net:_0123_
	bbox = (20.4000, 9.3000) - (20.4600, 9.3800) on Layer Metal2
}

proc report {drc args} {
    set paths {}
    set index 0
    foreach log $args {
        lappend paths [write_file corner[incr index].log $log]
    }
    flow_report::main [list [write_file drc.rpt $drc] {*}$paths]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "no $name"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test flow_report-1.1 {one corner read back, sign kept} -body {
    flow_report::corner [corner_log slow -0.1234 0.0567 3]
} -result {corner slow setup -0.1234 hold 0.0567 antennas 3}

test flow_report-1.2 {router DRC entries are counted} -body {
    list [flow_report::drc_count ""] [flow_report::drc_count $drc_two]
} -result {0 2}

test flow_report-1.3 {figures of two corners} -body {
    set text [flow_report::figures 2 [list \
        [flow_report::corner [corner_log slow 0.2500 0.0800 1]] \
        [flow_report::corner [corner_log fast 1.5000 0.0400 0]]]]
    list [figure $text setup_slack_slow_ns] [figure $text hold_slack_fast_ns] \
        [figure $text setup_slack_ns] [figure $text hold_slack_ns] [figure $text violations]
} -result {0.2500 0.0400 0.2500 0.0400 3}

# ----------------------------------------------------------------------------
# Worst of unequal values, both orders
# ----------------------------------------------------------------------------

test flow_report-2.1 {worst setup in the first corner} -body {
    set text [flow_report::figures 0 [list \
        [flow_report::corner [corner_log slow -0.3000 0.1000]] \
        [flow_report::corner [corner_log fast 0.6000 0.2000]]]]
    list [figure $text setup_slack_ns] [figure $text hold_slack_ns]
} -result {-0.3000 0.1000}

test flow_report-2.2 {worst setup and hold in the second corner} -body {
    set text [flow_report::figures 0 [list \
        [flow_report::corner [corner_log slow 0.6000 0.2000]] \
        [flow_report::corner [corner_log fast -0.3000 -0.0500]]]]
    list [figure $text setup_slack_ns] [figure $text hold_slack_ns]
} -result {-0.3000 -0.0500}

test flow_report-2.3 {most antenna violations of either corner} -body {
    set first [flow_report::figures 1 [list \
        [flow_report::corner [corner_log slow 1 1 4]] [flow_report::corner [corner_log fast 1 1 2]]]]
    set second [flow_report::figures 1 [list \
        [flow_report::corner [corner_log slow 1 1 2]] [flow_report::corner [corner_log fast 1 1 4]]]]
    list [figure $first violations] [figure $second violations]
} -result {5 5}

test flow_report-2.4 {the whole run prints the figures} -body {
    set output [exec tclsh [file join $tools flow_report.tcl] [write_file clean.rpt ""] \
        [write_file slow.log [corner_log slow 0.0100 0.2000]] \
        [write_file fast.log [corner_log fast 0.3000 0.0200]]]
    list [figure $output setup_slack_ns] [figure $output hold_slack_ns] [figure $output violations]
} -result {0.0100 0.0200 0}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

proc fails {args} {
    global tools
    set code [catch {exec tclsh [file join $tools flow_report.tcl] {*}$args 2>@1} output]
    list $code [string match "*flow_report.tcl:*" $output]
}

test flow_report-3.1 {missing DRC report} -body {
    fails [file join $scratch absent.rpt] [write_file good.log [corner_log slow 1 1]]
} -result {1 1}

test flow_report-3.2 {missing corner log} -body {
    fails [write_file clean.rpt ""] [file join $scratch absent.log]
} -result {1 1}

test flow_report-3.3 {no corner log at all} -body {
    fails [write_file clean.rpt ""]
} -result {1 1}

test flow_report-3.4 {garbled slack} -body {
    fails [write_file clean.rpt ""] [write_file garbled.log [corner_log slow 0.1x 0.2]]
} -result {1 1}

test flow_report-3.5 {slack of a design with no paths} -body {
    fails [write_file clean.rpt ""] [write_file infinite.log [corner_log slow INF 0.2]]
} -result {1 1}

test flow_report-3.12 {slack that is not a number} -body {
    fails [write_file clean.rpt ""] [write_file nan.log [corner_log slow nan 0.2]]
} -result {1 1}

test flow_report-3.6 {log cut short before its end} -body {
    set text [corner_log slow 0.1 0.2]
    fails [write_file clean.rpt ""] [write_file short.log [string range $text 0 [string first "== antennas" $text]-1]]
} -result {1 1}

test flow_report-3.7 {hold slack missing} -body {
    set text [string map {"worst slack min 0.2\n" ""} [corner_log slow 0.1 0.2]]
    fails [write_file clean.rpt ""] [write_file nohold.log $text]
} -result {1 1}

test flow_report-3.8 {check_setup warning} -body {
    set text [string map {"== check_setup\n" "== check_setup\nWarning: There are 3 unclocked register/latch pins.\n"} \
        [corner_log slow 0.1 0.2]]
    fails [write_file clean.rpt ""] [write_file unclocked.log $text]
} -result {1 1}

test flow_report-3.9 {garbled DRC report} -body {
    fails [write_file garbled.rpt "violation type: Short\nsomething else\n"] \
        [write_file good.log [corner_log slow 1 1]]
} -result {1 1}

test flow_report-3.10 {antenna count missing} -body {
    set text [regsub {\[INFO ANT-0002\][^\n]*\n} [corner_log slow 0.1 0.2] {}]
    fails [write_file clean.rpt ""] [write_file noantenna.log $text]
} -result {1 1}

test flow_report-3.11 {one corner given twice} -body {
    fails [write_file clean.rpt ""] [write_file twice_a.log [corner_log slow 1 1]] \
        [write_file twice_b.log [corner_log slow 2 2]]
} -result {1 1}

cleanupTests

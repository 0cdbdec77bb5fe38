# ============================================================================
# logic.tcl -- compile, run and read the logic testbenches
# ============================================================================
#
# Usage: tclsh tb/logic.tcl ?-out DIR?
#
# Runs decimator_tb, logic_tb and reset_tb in Icarus from the project root,
# each in DIR (default $SIGNOFF_DIR, else build/logic_bench). A testbench
# prints only FAIL lines, INFO lines and figures as "name = integer", and a
# bench that does not compile, exits non-zero, prints anything else, leaves
# out a figure or checks nothing stops the run with an error.

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable shown 40
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

proc logic_bench::rtl {} {
    variable root
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    set sources [lsearch -all -inline -not -glob $sources */cosim_top.sv]
    if {$sources eq {}} {
        error "no RTL under [file join $root rtl]"
    }
    return $sources
}

proc logic_bench::path {name} {
    variable root
    return [file join $root $name]
}

# Each entry: top, sources, figures it must print, figures that must not be 0.
proc logic_bench::benches {} {
    set decimator [list [path rtl/sinc2_decimator.sv] [path tb/decimator_check.sv] [path tb/decimator_tb.sv]]
    set channel   [concat [rtl] [list [path model/ring.sv] [path tb/decimator_check.sv] [path tb/logic_tb.sv]]]
    set reset     [concat [rtl] [list [path model/ring.sv] [path tb/reset_tb.sv]]]
    return [list \
        [list decimator_tb $decimator {checks valid_samples failures} {checks valid_samples}] \
        [list logic_tb $channel \
             {checked_codes checked_flags checked_samples dropped_flags late_releases failures} \
             {checked_codes checked_flags checked_samples}] \
        [list reset_tb $reset {checked_clocks valid_samples unknown_outputs} {checked_clocks valid_samples}]]
}

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

proc logic_bench::compile {top sources out} {
    foreach source $sources {
        if {![file readable $source]} {
            error "$top: no source $source"
        }
    }
    set image [file join $out $top.vvp]
    set log [file join $out $top.iverilog.log]
    file delete $image
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources >& $log}] || ![file exists $image]} {
        error "$top: iverilog failed\n[tail $log]"
    }
    return $image
}

proc logic_bench::simulate {top image out} {
    set log [file join $out $top.log]
    if {[catch {exec vvp -n $image > $log 2>@1} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        error "$top: vvp failed ($code)\n[tail $log]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc logic_bench::tail {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    return [join [lrange $lines end-9 end] "\n"]
}

# ----------------------------------------------------------------------------
# Output of a testbench
# ----------------------------------------------------------------------------

# Returns a dict of the figures and, under the key FAIL, the failure lines.
proc logic_bench::figures {top text names positive} {
    set found [dict create FAIL {}]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[string match "FAIL *" $line]} {
            dict lappend found FAIL $line
        } elseif {[string match "INFO *" $line]} {
            continue
        } elseif {[regexp {^\S+:\d+: \$finish called at \d+ \(\w+\)$} $line]} {
            continue
        } elseif {[regexp {^([a-z_]+) = (\d+)$} $line -> name value]} {
            if {$name ni $names} {
                error "$top, line $number: unexpected figure '$line'"
            }
            if {[dict exists $found $name]} {
                error "$top, line $number: $name printed twice"
            }
            dict set found $name $value
        } else {
            error "$top, line $number: unparsed line '$line'"
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$top: no figure $name"
        }
    }
    foreach name $positive {
        if {[dict get $found $name] == 0} {
            error "$top: $name is 0, so nothing was checked"
        }
    }
    return $found
}

proc logic_bench::run {top sources names positive out} {
    file mkdir $out
    set image [compile $top $sources $out]
    return [figures $top [simulate $top $image $out] $names $positive]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# Each result: top, its figures' names, its figures. Returns the report, with
# failures summed over every testbench that prints them.
proc logic_bench::summary {results} {
    variable shown
    set lines {}
    set failures 0
    set unknown 0
    foreach result $results {
        lassign $result top names found
        set figures {}
        foreach name $names {
            lappend figures "$name [dict get $found $name]"
        }
        lappend lines "$top: [join $figures {, }]"
        foreach line [lrange [dict get $found FAIL] 0 [expr {$shown - 1}]] {
            lappend lines "  $line"
        }
        if {[dict exists $found failures]} {
            incr failures [dict get $found failures]
        }
        if {[dict exists $found unknown_outputs]} {
            incr unknown [dict get $found unknown_outputs]
        }
    }
    lappend lines "failures = $failures" "unknown_outputs = $unknown"
    return [join $lines "\n"]
}

proc logic_bench::main {arguments} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set out $::env(SIGNOFF_DIR)
    } else {
        set out [path build/logic_bench]
    }
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-out"} {
        set out [file normalize [lindex $arguments 1]]
    } elseif {[llength $arguments] != 0} {
        error "usage: tclsh tb/logic.tcl ?-out DIR?"
    }

    set results {}
    foreach bench [benches] {
        lassign $bench top sources names positive
        lappend results [list $top $names [run $top $sources $names $positive $out]]
    }
    puts [summary $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main $argv} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}

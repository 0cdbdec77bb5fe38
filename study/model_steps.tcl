# ============================================================================
# model_steps.tcl -- the model bench's stepped run against shorter steps
# ============================================================================
#
# Usage, as the command of bench model_steps (study/model_steps.toml):
#   tclsh study/model_steps.tcl ?-first n? ?-most n? ?-limit pct?
#
# Runs the stepped ring runs that model/run.tcl fits the model to, built by
# its own procedures, beside the same runs with their steps halved -first
# times, all at once, one folder and one ngspice thread a run. A halving
# halves the tran line's step limit and doubles the frequency of the window
# pacing, which halves the steps in the measuring windows. It then halves once more at a time while the last halving
# moves the frequencies at the nine check inputs by -limit % of span or
# more, at most -most halvings in all. The finest run is the reference.
# Figures: the deck's largest distance from the reference at the nine check
# inputs (% of the reference's span), its mean distance (signed), the
# reference's last move, the largest step inside the measuring windows and
# the CPU time of each, and the number of halvings.

set root [pwd]
source [file join $root model run.tcl]
source [file join $root tools steps.tcl]

set options {-first 2 -most 5 -limit 0.1}
foreach {key value} $argv {
    if {![dict exists $options $key] || ![string is double -strict $value]} {
        puts stderr "model_steps.tcl: bad option $key $value"
        exit 1
    }
    dict set options $key $value
}

namespace eval study {}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Starts the stepped runs of halving k in folder halvingK, in the background
proc study::start {k fields levels vdd} {
    set pace [expr {$model::pace * 2 ** $k}]
    set limit [expr {$model::step / 2 ** $k}]
    set handle [model::ring_start [dict merge $fields [dict create PACE [format %.6g $pace] LIMIT [format %.6g $limit]]] \
        $levels $model::preset $model::hold $model::window $vdd halving$k $model::chains]
    puts [format "halving %d: step limit %.4g ps, pace %.4g GHz, started" $k [expr {$limit * 1e12}] [expr {$pace / 1e9}]]
    return [dict merge $handle [dict create k $k pace $pace limit $limit]]
}

# Waits for the halvings' runs, then reads each one's frequencies, largest
# step in the measuring windows and CPU time
proc study::finish {handles check} {
    set finished {}
    foreach handle $handles ring [model::ring_wait $handles $model::window] {
        set results [dict get $ring results]
        set levels [lsort -real [dict keys $results]]
        set step 0.0
        foreach run [dict get $ring runs] {
            set times [wave::column [wave::read [file join [dict get $run dir] ring_steps.txt]] time]
            set windows [lmap end [dict get $run ends] {list [expr {$end - $model::window}] $end}]
            set step [expr {max($step, [steps::largest $times $windows])}]
        }
        dict set handle all [lmap level $levels {expr {1.0 / [dict get $results $level period]}}]
        dict set handle checks [lmap level $check {expr {1.0 / [dict get $results $level period]}}]
        dict set handle step $step
        dict set handle cpu [dict get $ring cpu]
        lappend finished $handle
    }
    return $finished
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc study::main {options} {
    set vdd [model::setting SIGNOFF_VDD]
    model::setting SIGNOFF_VDDA
    set corner [model::setting SIGNOFF_CORNER]
    set header [model::setting SIGNOFF_HEADER]
    set netlist [model::setting SIGNOFF_NETLIST]
    cd [model::setting SIGNOFF_DIR]
    puts "model steps at $corner in [pwd]"

    model::channel channel.spice
    set fields [dict create HEADER $header NETLIST $netlist CHANNEL [file normalize channel.spice] \
        ROOT $::root LOADS [model::loads]]
    lassign [model::inputs] fit check
    set levels [lsort -real [concat $fit $check]]

    # the deck and the first halvings at once, then one halving at a time
    set runs {}
    for {set k 0} {$k <= [dict get $options -first]} {incr k} {
        lappend runs [start $k $fields $levels $vdd]
    }
    set runs [finish $runs $check]
    set chain [steps::chain $runs [dict get $options -limit]]
    while {![dict get $chain converged] && [llength $runs] <= [dict get $options -most]} {
        lappend runs {*}[finish [list [start [llength $runs] $fields $levels $vdd]] $check]
        set chain [steps::chain $runs [dict get $options -limit]]
    }

    # frequencies at the check inputs
    set reference [lindex $runs end]
    set sorted [lsort -real [dict get $reference all]]
    set span [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    puts [format "%-7s %s %12s" input [join [lmap run $runs {format "%12s" "[format %g [expr {[dict get $run limit] * 1e12}]]p/[format %g [expr {[dict get $run pace] / 1e9}]]g"}]] deck_pct]
    foreach level $check n [lsearch -all -glob $check *] {
        set values [lmap run $runs {format "%12.4f" [expr {[lindex [dict get $run checks] $n] / 1e6}]}]
        set distance [expr {100.0 * ([lindex [dict get [lindex $runs 0] checks] $n] - [lindex [dict get $reference checks] $n]) / $span}]
        puts [format "%-7s %s %12.4f" $level [join $values] $distance]
    }
    puts [format "%-7s %s" move [join [lmap move [dict get $chain moves] {
        if {$move eq {}} { format "%12s" - } else { format "%12.4f" $move }
    }]]]
    puts [format "%-7s %s" step_ps [join [lmap run $runs {format "%12.2f" [expr {[dict get $run step] * 1e12}]}]]]
    puts [format "%-7s %s" cpu_s [join [lmap run $runs {format "%12.1f" [dict get $run cpu]}]]]

    set deck [lindex $runs 0]
    model::figure step_error_pct [dict get $chain error]
    model::figure step_offset_pct [dict get $chain offset]
    model::figure reference_move_pct [dict get $chain move]
    model::figure reference_converged [dict get $chain converged]
    model::figure halvings [expr {[llength $runs] - 1}]
    model::figure deck_step_limit_ps [expr {[dict get $deck limit] * 1e12}]
    model::figure reference_step_limit_ps [expr {[dict get $reference limit] * 1e12}]
    model::figure deck_pace_ghz [expr {[dict get $deck pace] / 1e9}]
    model::figure reference_pace_ghz [expr {[dict get $reference pace] / 1e9}]
    model::figure deck_window_step_ps [expr {[dict get $deck step] * 1e12}]
    model::figure reference_window_step_ps [expr {[dict get $reference step] * 1e12}]
    model::figure deck_cpu_s [dict get $deck cpu]
    model::figure reference_cpu_s [dict get $reference cpu]
    model::figure span_mhz [expr {$span / 1e6}]
}

if {[catch {study::main $options} message]} {
    puts stderr "model_steps.tcl: $message"
    exit 1
}

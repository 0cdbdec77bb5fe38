# ============================================================================
# steps.tcl -- a stepped ring run against the same run at shorter steps
# ============================================================================

source [file join [file dirname [info script]] transfer.tcl]

namespace eval steps {}

# ----------------------------------------------------------------------------
# Steps in the measuring windows
# ----------------------------------------------------------------------------

# Largest time step of a run inside any window, s. times are the run's
# time points in rising order, windows a list of {from to} pairs. A step
# counts if it overlaps a window, so a step that straddles a window's edge
# counts in full. A window may pass the run's ends by a billionth of its
# length, the rounding of a sum of holds.
proc steps::largest {times windows} {
    if {[llength $times] < 2} {
        error "[llength $times] time points are too few"
    }
    set previous {}
    foreach time $times {
        if {![transfer::number $time]} {
            error "time '$time' is not a number"
        }
        if {$previous ne {} && $time <= $previous} {
            error "the time points do not rise at $time s"
        }
        set previous $time
    }
    if {$windows eq {}} {
        error "no windows"
    }
    set largest 0.0
    foreach window $windows {
        lassign $window from to
        if {[llength $window] != 2 || ![transfer::number $from] || ![transfer::number $to] || $to <= $from} {
            error "window '$window' is not two times in rising order"
        }
        set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
        if {$from < [lindex $times 0] - $slack || $to > [lindex $times end] + $slack} {
            error "window $from to $to s lies outside the run, [lindex $times 0] to [lindex $times end] s"
        }
        foreach start [lrange $times 0 end-1] stop [lrange $times 1 end] {
            if {$stop > $from && $start < $to} {
                set largest [expr {max($largest, double($stop - $start))}]
            }
        }
    }
    return $largest
}

# ----------------------------------------------------------------------------
# Chain of halved steps
# ----------------------------------------------------------------------------

# runs: the deck's run first, then the same run at each halving of its
# steps, each a dict of checks (frequencies at the check inputs) and all
# (frequencies at every input, for the span). Each run's move is its
# largest distance from the run before it at the check inputs, % of its own
# span. The finest run is the reference; it holds if its move is below
# limit. Returns a dict: moves (one a run, {} for the deck's), move (the
# reference's), converged (0 or 1), error (the deck's largest distance from
# the reference, % of the reference's span) and offset (the deck's mean
# distance, signed, negative where the deck reads the ring slow).
proc steps::chain {runs limit} {
    if {[llength $runs] < 2} {
        error "[llength $runs] runs, the deck's and at least one halving needed"
    }
    if {![transfer::number $limit] || $limit <= 0} {
        error "limit '$limit' is not a positive number"
    }
    foreach run $runs {
        foreach key {checks all} {
            if {![dict exists $run $key]} {
                error "a run holds no $key"
            }
        }
        if {[llength [dict get $run checks]] != [llength [dict get [lindex $runs 0] checks]]} {
            error "the runs hold [llength [dict get $run checks]] and [llength [dict get [lindex $runs 0] checks]] check frequencies"
        }
    }
    set moves [list {}]
    foreach previous [lrange $runs 0 end-1] run [lrange $runs 1 end] {
        lappend moves [transfer::error_pct [dict get $previous checks] [dict get $run checks] [dict get $run all]]
    }
    set deck [lindex $runs 0]
    set reference [lindex $runs end]
    set error [transfer::error_pct [dict get $deck checks] [dict get $reference checks] [dict get $reference all]]
    set sorted [lsort -real [dict get $reference all]]
    set span [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    set sum 0.0
    foreach value [dict get $deck checks] check [dict get $reference checks] {
        set sum [expr {$sum + $value - $check}]
    }
    set offset [expr {100.0 * $sum / [llength [dict get $deck checks]] / $span}]
    set move [lindex $moves end]
    return [dict create moves $moves move $move converged [expr {$move < $limit}] \
        error $error offset $offset]
}

# ============================================================================
# transfer.tcl -- line fits and agreement of model and core
# ============================================================================

namespace eval transfer {}

# A finite number (Tcl takes nan and inf for doubles)
proc transfer::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ----------------------------------------------------------------------------
# Least-squares line
# ----------------------------------------------------------------------------

# points is a list of {x y} pairs. Returns a dict of slope, intercept and
# worst (the largest distance of a point from the line, signed).
proc transfer::line {points} {
    set count [llength $points]
    if {$count < 2} {
        error "$count points are too few for a line"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![number [lindex $point 0]] || ![number [lindex $point 1]]} {
            error "'$point' is not a pair of numbers"
        }
    }
    set meanX [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx <= 0} {
        error "the points share one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$meanY - $slope * $meanX}]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set error [expr {$y - $intercept - $slope * $x}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return [dict create slope $slope intercept $intercept worst $worst]
}

# ----------------------------------------------------------------------------
# Figures of a transfer
# ----------------------------------------------------------------------------

# points: {input frequency} pairs of one transfer, input in V and frequency
# in Hz. centre is the input of zero field (0.5 VDD). Returns gain_mhz_per_v,
# offset_mhz (the line at centre) and inl_pct (largest distance from the
# line, % of the line's span over the inputs).
proc transfer::figures {points centre} {
    set fit [line $points]
    set inputs [lsort -real [lmap point $points {lindex $point 0}]]
    set span [expr {abs([dict get $fit slope]) * ([lindex $inputs end] - [lindex $inputs 0])}]
    if {$span <= 0} {
        error "the frequency does not move with the input"
    }
    return [dict create \
        gain_mhz_per_v [expr {[dict get $fit slope] / 1e6}] \
        offset_mhz     [expr {([dict get $fit intercept] + [dict get $fit slope] * $centre) / 1e6}] \
        inl_pct        [expr {100.0 * abs([dict get $fit worst]) / $span}]]
}

# Largest |model - core| at the check inputs, % of the core's span (highest
# less lowest frequency over all of its inputs). model and checks are lists
# of frequencies at the same check inputs, core all core frequencies.
proc transfer::error_pct {model checks core} {
    if {[llength $model] != [llength $checks] || [llength $model] == 0} {
        error "[llength $model] model values against [llength $checks] core values at the check inputs"
    }
    foreach value [concat $model $checks $core] {
        if {![number $value]} {
            error "'$value' is not a frequency"
        }
    }
    set sorted [lsort -real $core]
    set span [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    if {$span <= 0} {
        error "the core frequency does not move with the input"
    }
    set worst 0.0
    foreach value $model check $checks {
        set worst [expr {max($worst, abs($value - $check))}]
    }
    return [expr {100.0 * $worst / $span}]
}

# ============================================================================
# ring.tcl -- phase spacings, crossing slope and stage noise
# ============================================================================

source [file join [file dirname [info script]] wave.tcl]

namespace eval ring {}

# ----------------------------------------------------------------------------
# Edge spacings
# ----------------------------------------------------------------------------

# table holds time, vin, vls and p0 to p15. The rising edges of p0 within
# the window from to to mark whole periods, at least two of them. Returns a
# dict: period (s), periods (count), spacings (16 values, s, p(k) to p(k+1)
# with p15 to p0 last), vin and vls (means over those periods, V).
proc ring::spacings {table from to} {
    if {![string is double -strict $from] || ![string is double -strict $to] || $to <= $from} {
        error "the window must be two times in rising order, not $from and $to"
    }
    set times [wave::column $table time]
    if {$to > [lindex $times end] * (1 + 1e-9)} {
        error "the record ends at [lindex $times end] s, before the window ends at $to s"
    }
    set level [wave::midlevel [wave::column $table p0]]
    for {set k 0} {$k < 16} {incr k} {
        set edges($k) [wave::rising $times [wave::column $table p$k] $level]
    }

    set marks {}
    foreach edge $edges(0) {
        if {$edge >= $from && $edge <= $to} {
            lappend marks $edge
        }
    }
    if {[llength $marks] < 3} {
        error "[llength $marks] rising edges of p0 from $from to $to s, 3 needed, so the window is too short or the ring is not running"
    }
    set periods [expr {[llength $marks] - 1}]

    # Each phase must rise exactly once in every period, in index order,
    # or the spacings would pair edges of different turns.
    set sums [lrepeat 16 0.0]
    foreach start [lrange $marks 0 end-1] stop [lrange $marks 1 end] {
        set previous $start
        for {set k 1} {$k <= 16} {incr k} {
            if {$k == 16} {
                set inside [list $stop]
            } else {
                set inside {}
                foreach edge $edges($k) {
                    if {$edge > $start && $edge <= $stop} {
                        lappend inside $edge
                    }
                }
            }
            if {[llength $inside] != 1} {
                error "p$k rises [llength $inside] times in the period from $start s"
            }
            set edge [lindex $inside 0]
            if {$edge < $previous} {
                error "p$k rises before p[expr {$k - 1}] in the period from $start s"
            }
            lset sums [expr {$k - 1}] [expr {[lindex $sums $k-1] + $edge - $previous}]
            set previous $edge
        }
    }

    set first [lindex $marks 0]
    set last [lindex $marks end]
    return [dict create \
        period   [expr {($last - $first) / $periods}] \
        periods  $periods \
        spacings [lmap sum $sums {expr {$sum / $periods}}] \
        vin      [wave::mean $times [wave::column $table vin] $first $last] \
        vls      [wave::mean $times [wave::column $table vls] $first $last]]
}

# ----------------------------------------------------------------------------
# Crossing slope
# ----------------------------------------------------------------------------

# Mean slope of plus - minus where it rises through zero, over the crossings
# from the skip-th on, in V/s. The slope at each crossing is taken over the
# two samples that straddle it.
proc ring::crossing_slope {table plus minus skip} {
    set times [wave::column $table time]
    set difference [lmap a [wave::column $table $plus] b [wave::column $table $minus] {expr {$a - $b}}]
    set slopes {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $difference 0]
    foreach time [lrange $times 1 end] value [lrange $difference 1 end] {
        if {$lastValue < 0 && $value >= 0 && $time > $lastTime} {
            lappend slopes [expr {($value - $lastValue) / ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
    set used [lrange $slopes $skip end]
    if {[llength $used] < 1} {
        error "[llength $slopes] rising crossings of $plus - $minus, more than $skip needed"
    }
    return [expr {[tcl::mathop::+ {*}$used] / [llength $used]}]
}

# ----------------------------------------------------------------------------
# Integrated noise
# ----------------------------------------------------------------------------

# table holds frequency and density (V/sqrt(Hz)) on a rising grid. Returns
# the rms voltage over the grid, taking the power density as a power law
# between neighbouring points (exact for white and 1/f noise).
proc ring::rms_noise {table} {
    set frequencies [wave::column $table frequency]
    set densities [wave::column $table density]
    set power 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        if {$f0 <= 0 || $f1 <= $f0} {
            error "the frequencies must be positive and rise, not $f0 then $f1"
        }
        if {$d0 <= 0 || $d1 <= 0} {
            error "a density of $d0 or $d1 is no noise density"
        }
        set s0 [expr {$d0 * $d0}]
        set s1 [expr {$d1 * $d1}]
        set exponent [expr {log($s1 / $s0) / log($f1 / $f0)}]
        if {abs($exponent + 1) < 1e-9} {
            set power [expr {$power + $s0 * $f0 * log($f1 / $f0)}]
        } else {
            set power [expr {$power + $s0 * $f0 / ($exponent + 1) * (($f1 / $f0) ** ($exponent + 1) - 1)}]
        }
    }
    return [expr {sqrt($power)}]
}

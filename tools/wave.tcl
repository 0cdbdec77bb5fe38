# ============================================================================
# wave.tcl -- read ngspice wrdata tables, find threshold crossings
# ============================================================================

namespace eval wave {}

# ----------------------------------------------------------------------------
# Table reader
# ----------------------------------------------------------------------------

# Reads a file written with wr_singlescale and wr_vecnames. Returns a dict of
# column name to list of values; the first column is the scale, time unless
# another is named (v-sweep for a DC sweep).
proc wave::read {path {scale time}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne $scale} {
        error "$path: the first line must name the columns, starting with $scale"
    }
    foreach name $names {
        dict set table $name {}
    }
    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "$path line $row: [llength $values] values, expected $count"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    if {[llength [dict get $table $scale]] < 2} {
        error "$path holds no samples"
    }
    set previous -Inf
    foreach time [dict get $table $scale] {
        if {$time < $previous} {
            error "$path: $scale runs backwards at $time"
        }
        set previous $time
    }
    return $table
}

# Column by name, with a clear error when it is absent
proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

# ----------------------------------------------------------------------------
# Crossings and averages
# ----------------------------------------------------------------------------

# Times at which values cross level going up, by linear interpolation
proc wave::rising {times values level} {
    set found {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$lastValue < $level && $value >= $level} {
            lappend found [expr {$lastTime + ($level - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

# Midway between the lowest and highest value
proc wave::midlevel {values} {
    set sorted [lsort -real $values]
    return [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
}

# Time-weighted mean of values over [from, to]
proc wave::mean {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "window $from to $to lies outside the record"
    }
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set area 0.0
    set lastTime [lindex $times $index]
    set lastValue [lindex $values $index]
    foreach time [lrange $times $index+1 end] value [lrange $values $index+1 end] {
        if {$lastTime >= $to} {
            break
        }
        set start [expr {max($lastTime, $from)}]
        set end [expr {min($time, $to)}]
        if {$end > $start} {
            set slope [expr {($value - $lastValue) / ($time - $lastTime)}]
            set atStart [expr {$lastValue + $slope * ($start - $lastTime)}]
            set atEnd [expr {$lastValue + $slope * ($end - $lastTime)}]
            set area [expr {$area + 0.5 * ($atStart + $atEnd) * ($end - $start)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return [expr {$area / ($to - $from)}]
}

# Values at a rising list of times, by linear interpolation, in one pass
proc wave::sample {times values whens} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set found {}
    set index 1
    set count [llength $times]
    set previous -Inf
    foreach when $whens {
        if {$when < $first || $when > $last} {
            error "time $when lies outside the record ($first to $last)"
        }
        if {$when < $previous} {
            error "sample times must rise"
        }
        set previous $when
        while {$index < $count - 1 && [lindex $times $index] < $when} {
            incr index
        }
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$t1 == $t0} {
            lappend found $v1
        } else {
            lappend found [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
        }
    }
    return $found
}

# Highest less lowest value over [from, to], the ends interpolated
proc wave::peak_to_peak {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "window $from to $to lies outside the record"
    }
    set low Inf
    set high -Inf
    set count [llength $times]
    set index [expr {max(1, [lsearch -sorted -real -bisect $times $from])}]
    for {} {$index < $count} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        foreach when [list $from $to] {
            if {$when >= $t0 && $when <= $t1 && $t1 > $t0} {
                set value [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
                set low [expr {min($low, $value)}]
                set high [expr {max($high, $value)}]
            }
        }
        if {$t1 > $to} {
            break
        }
        if {$t1 >= $from} {
            set low [expr {min($low, $v1)}]
            set high [expr {max($high, $v1)}]
        }
    }
    return [expr {$high - $low}]
}

# ============================================================================
# window.tcl -- window and INL of core candidates from stepped runs
# ============================================================================
#
# Usage: tclsh tools/window.tcl DIR ?-limit pct? ?-low hz? ?-high hz?
#                               ?-corners list? ?-pick q,r,w?
#
# Each folder DIR/core_*/ holds one run of study/core_steps.sp: candidate.txt
# (condition, vdd, level select q, leg ratio r, top weight w) and steps.txt
# (time and v(p0)). A candidate is eligible when it has run at every corner
# and every condition it ran keeps the INL within -limit and the ring within
# -low to -high. Eligible candidates rank by their smallest span.

namespace eval window {
    variable inputs {}
    for {set n 0} {$n <= 16} {incr n} {
        lappend inputs [expr {0.3 + 0.025 * $n}]
    }
    variable timing {preset 360e-9 step 40e-9 window 25e-9}
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Rising crossings of level in a record of time and one voltage
proc window::rising {path level} {
    if {![file readable $path]} {
        error "no record $path"
    }
    set channel [open $path r]
    gets $channel header
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] != 2 || [lindex $names 0] ne "time"} {
        close $channel
        error "$path: the first line must name time and one voltage"
    }
    set edges {}
    set number 1
    set last {}
    while {[gets $channel line] >= 0} {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 0]]
                || ![string is double -strict [lindex $values 1]]} {
            close $channel
            error "$path line $number: expected two numbers"
        }
        lassign $values time value
        if {$last ne {}} {
            lassign $last before previous
            if {$time < $before} {
                close $channel
                error "$path: time runs backwards at $time"
            }
            if {$previous < $level && $value >= $level} {
                lappend edges [expr {$before + ($time - $before) * ($level - $previous) / ($value - $previous)}]
            }
        }
        set last $values
    }
    close $channel
    if {$last eq {}} {
        error "$path holds no samples"
    }
    return [list $edges [lindex $last 0]]
}

# Phase in cycles at time t from the rising edges: interpolated in the
# period around t, or carried on from the last full period before t
proc window::phase {edges t {backward 0}} {
    set low 0
    set high [expr {[llength $edges] - 1}]
    if {$high < 1 || $t < [lindex $edges $backward] || (!$backward && $t > [lindex $edges end])} {
        error "no rising edges around $t s"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$backward} {
        if {[lindex $edges $high] <= $t} {
            set low $high
        }
        set before [lindex $edges $low-1]
        set period [expr {[lindex $edges $low] - $before}]
        return [expr {$low + ($t - [lindex $edges $low]) / $period}]
    }
    set before [lindex $edges $low]
    return [expr {$low + ($t - $before) / ([lindex $edges $high] - $before)}]
}

# Mean frequency over the last window of each step. The phase is taken at
# both ends of the window itself, not at the edges inside it, so every step
# weighs what is left of its settling alike. At the end of the window it is
# carried on from the last period, which the next step has not reached.
proc window::steps {edges end preset step count window} {
    set frequencies {}
    for {set index 0} {$index < $count} {incr index} {
        set to [expr {$preset + ($index + 1) * $step}]
        set from [expr {$to - $window}]
        if {$to > $end * (1 + 1e-9)} {
            error "the record ends at $end s, before step [expr {$index + 1}] ends at $to s"
        }
        if {[catch {expr {[phase $edges $to 1] - [phase $edges $from]}} cycles]} {
            error "step [expr {$index + 1}]: $cycles"
        }
        if {$cycles < 1} {
            error "step [expr {$index + 1}]: [format %.2f $cycles] cycles from $from to $to s"
        }
        lappend frequencies [expr {$cycles / $window}]
    }
    return $frequencies
}

# Condition, vdd and candidate of one run folder
proc window::candidate {folder} {
    set path [file join $folder candidate.txt]
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $lines] != 2 || [llength $values] != 5} {
        error "$path: expected a header and condition, vdd, q, r, w"
    }
    foreach value [lrange $values 1 end] {
        if {![string is double -strict $value]} {
            error "$path: '$value' is not a number"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Best-fit line, INL as a percentage of the line's span
# ----------------------------------------------------------------------------

proc window::fit {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "$count points are too few for a line"
    }
    set meanX 0.0
    set meanY 0.0
    foreach x $xs y $ys {
        set meanX [expr {$meanX + $x / $count}]
        set meanY [expr {$meanY + $y / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx <= 0} {
        error "the input does not move"
    }
    set slope [expr {$sxy / $sxx}]
    set sorted [lsort -real $xs]
    set span [expr {abs($slope) * ([lindex $sorted end] - [lindex $sorted 0])}]
    if {$span <= 0} {
        error "the frequency does not move with the input"
    }
    set worst 0.0
    set errors {}
    foreach x $xs y $ys {
        set error [expr {$y - $meanY - $slope * ($x - $meanX)}]
        lappend errors [expr {100.0 * $error / $span}]
        set worst [expr {max($worst, abs($error))}]
    }
    set sortedY [lsort -real $ys]
    return [dict create inl_pct [expr {100.0 * $worst / $span}] slope $slope \
        f_min [lindex $sortedY 0] f_max [lindex $sortedY end] \
        f_span [expr {[lindex $sortedY end] - [lindex $sortedY 0]}] errors $errors]
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

# Dict of candidate "q r w" to a dict of condition to its fit
proc window::load {dir} {
    variable inputs
    variable timing
    set folders [lsort [glob -nocomplain -directory $dir -type d core_*]]
    if {![llength $folders]} {
        error "no core runs under $dir"
    }
    set candidates {}
    foreach folder $folders {
        lassign [candidate $folder] condition vdd q r w
        lassign [rising [file join $folder steps.txt] [expr {$vdd / 2.0}]] edges end
        set frequencies [steps $edges $end [dict get $timing preset] [dict get $timing step] \
            [llength $inputs] [dict get $timing window]]
        set key [format "%.3f %.3f %.3f" $q $r $w]
        dict set candidates $key $condition [fit $inputs $frequencies]
    }
    return $candidates
}

# Worst INL, lowest f_min and highest f_max over conditions, and the
# smallest span over the corners among them (all of them if none is given)
proc window::summary {results {corners {}}} {
    set inl 0.0
    set low Inf
    set high 0.0
    set span Inf
    dict for {condition result} $results {
        set inl [expr {max($inl, [dict get $result inl_pct])}]
        set low [expr {min($low, [dict get $result f_min])}]
        set high [expr {max($high, [dict get $result f_max])}]
        if {![llength $corners] || $condition in $corners} {
            set span [expr {min($span, [dict get $result f_span])}]
        }
    }
    return [dict create inl_pct $inl f_min $low f_max $high f_span $span]
}

proc window::compare {figure a b} {
    set x [dict get [lindex $a 1] $figure]
    set y [dict get [lindex $b 1] $figure]
    expr {$x < $y ? -1 : $x > $y ? 1 : 0}
}

# Candidates as rows of key, summary and missing corners, eligible ones
# first by their smallest span at the corners, the rest by worst INL
proc window::rank {candidates corners limit low high} {
    set eligible {}
    set others {}
    dict for {key results} $candidates {
        set results [dict filter $results script {condition -} {expr {![string match *:* $condition]}}]
        if {![dict size $results]} {
            continue
        }
        set summary [summary $results $corners]
        set missing [lmap corner $corners {expr {[dict exists $results $corner] ? [continue] : $corner}}]
        set ok [expr {![llength $missing] && [dict get $summary inl_pct] <= $limit
                      && [dict get $summary f_min] >= $low && [dict get $summary f_max] <= $high}]
        set row [list $key $summary $missing]
        if {$ok} {
            lappend eligible $row
        } else {
            lappend others $row
        }
    }
    set eligible [lsort -decreasing -command [list window::compare f_span] $eligible]
    set others [lsort -increasing -command [list window::compare inl_pct] $others]
    return [list $eligible $others]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc window::row {key summary note} {
    lassign $key q r w
    format "%-7.3f %-6.3f %-6.3f %8.2f %8.1f %8.1f %8.1f  %s" $q $r $w \
        [dict get $summary inl_pct] [expr {[dict get $summary f_min] / 1e6}] \
        [expr {[dict get $summary f_max] / 1e6}] [expr {[dict get $summary f_span] / 1e6}] $note
}

proc window::report {candidates corners limit low high pick} {
    lassign [rank $candidates $corners $limit $low $high] eligible others
    puts [format "Candidates, INL at most %.2f%% and the ring within %.0f to %.0f MHz, largest smallest span at a corner first" \
        $limit [expr {$low / 1e6}] [expr {$high / 1e6}]]
    puts [format "%-7s %-6s %-6s %8s %8s %8s %8s  %s" vls/vdd leg weight inl_% fmin fmax span conditions]
    foreach row $eligible {
        lassign $row key summary
        puts [row $key $summary [join [dict keys [dict get $candidates $key]] " "]]
    }
    puts "\nNot eligible, lowest worst INL first"
    foreach row $others {
        lassign $row key summary missing
        set note [expr {[llength $missing] ? "no run at [join $missing {, }]" : [join [dict keys [dict get $candidates $key]] " "]}]
        puts [row $key $summary $note]
    }

    if {$pick ne {}} {
        set key [format "%.3f %.3f %.3f" {*}[split $pick ,]]
        if {![dict exists $candidates $key]} {
            error "no run of candidate $pick"
        }
    } elseif {[llength $eligible]} {
        set key [lindex $eligible 0 0]
    } else {
        puts "\nNo candidate is eligible"
        return
    }
    lassign $key q r w
    puts "\nChosen: vls/vdd = $q, leg ratio = $r, top weight = $w"
    puts [format "%-12s %8s %8s %8s %7s %7s  %s" condition f_min f_max f_span ratio inl_% \
        "error at 0.3, 0.4 .. 0.7 VDD, % of span"]
    dict for {condition result} [dict get $candidates $key] {
        if {[string match *:* $condition]} {
            continue
        }
        set errors [lmap index {0 4 8 12 16} {format %5.2f [lindex [dict get $result errors] $index]}]
        puts [format "%-12s %8.1f %8.1f %8.1f %7.3f %7.2f  %s" $condition \
            [expr {[dict get $result f_min] / 1e6}] [expr {[dict get $result f_max] / 1e6}] \
            [expr {[dict get $result f_span] / 1e6}] \
            [expr {[dict get $result f_max] / [dict get $result f_min]}] [dict get $result inl_pct] \
            [join $errors " "]]
    }
}

# Runs named CONDITION:GROUP:SEED, with mismatch on one group of devices,
# as the worst INL and spread of each group beside the nominal run
proc window::mismatch {candidates} {
    set lines {}
    dict for {key results} $candidates {
        set groups {}
        dict for {condition result} $results {
            if {[regexp {^([^:]+):([^:]+):(\d+)$} $condition -> base group seed]} {
                dict lappend groups "$base $group" [list $seed [dict get $result inl_pct]]
            }
        }
        dict for {name samples} $groups {
            lassign $name base group
            set values [lmap sample [lsort -integer -index 0 $samples] {lindex $sample 1}]
            set nominal -
            if {[dict exists $results $base]} {
                set nominal [format %.2f [dict get $results $base inl_pct]]
            }
            lappend lines [format "%-19s %-10s %-8s %8s %8.2f  %s" $key $base $group $nominal \
                [tcl::mathfunc::max {*}$values] [join [lmap value $values {format %.2f $value}] " "]]
        }
    }
    if {[llength $lines]} {
        puts "\nMismatch runs, INL in % of span"
        puts [format "%-19s %-10s %-8s %8s %8s  %s" candidate condition group nominal worst "each seed"]
        puts [join $lines \n]
    }
}

proc window::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error "usage: window.tcl DIR ?-limit pct? ?-low hz? ?-high hz? ?-corners list? ?-pick q,r,w?"
    }
    set options [dict create -limit 0.8 -low 100e6 -high 800e6 \
        -corners {tt ss_cold ff_hot ff_cold} -pick {}]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {-limit -low -high} {
        if {![string is double -strict [dict get $options $key]]} {
            error "$key [dict get $options $key] is not a number"
        }
    }
    set candidates [load [lindex $arguments 0]]
    report $candidates [dict get $options -corners] [dict get $options -limit] \
        [dict get $options -low] [dict get $options -high] [dict get $options -pick]
    mismatch $candidates
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {window::main $argv} message]} {
        puts stderr "window.tcl: $message"
        exit 1
    }
}

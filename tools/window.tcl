# ============================================================================
# window.tcl -- ring window and INL predicted from one-cell sweeps
# ============================================================================
#
# Usage: tclsh tools/window.tcl DIR ?-cell file? ?-levels list? ?-legs list?
#                               ?-tap step? ?-pick q,r?
#
# DIR holds conditions.txt and, for each condition, ring.txt (frequency of a
# ring whose stages share one control voltage, leg off) and tail.txt (tail
# current of one cell against the control and against the leg gate). A stage
# with control c and leg gate g is taken to run as fast as a stage with the
# leg off and the control that gives the same tail current. The ring
# frequency is then 8 / sum(1 / f(c_k)) over the eight ladder levels c_k.

namespace eval window {
    variable inputs {}
    for {set n 0} {$n <= 16} {incr n} {
        lappend inputs [expr {0.3 + 0.025 * $n}]
    }
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Rows of numbers after one header line, each with count values
proc window::table {path count} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "$path line $number: [llength $values] values, expected $count"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 4} {
        error "$path: [llength $rows] rows are too few"
    }
    return $rows
}

# The one number after the header line of a small file
proc window::number {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set values [lrange [regexp -all -inline {\S+} [read $channel]] 1 end]
    close $channel
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
        error "$path: expected one number after the header"
    }
    return [lindex $values 0]
}

# Width ratio of the leg to the main starving device in the cell file
proc window::legRatio {path} {
    if {![file readable $path]} {
        error "no cell file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach name {XMsn XMln} {
        if {![regexp -line "^$name\\s.*\\sw=(\[0-9.\]+)u\\s" $text -> width]} {
            error "$path: no width for $name"
        }
        set widths($name) $width
    }
    return [expr {double($widths(XMln)) / $widths(XMsn)}]
}

# ----------------------------------------------------------------------------
# Monotone cubic interpolation (Fritsch and Carlson)
# ----------------------------------------------------------------------------

# xs must rise strictly; ys must be monotone
proc window::curve {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a curve needs at least two points and one y for each x"
    }
    set secants {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set dx [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        if {$dx <= 0} {
            error "curve abscissae do not rise at [lindex $xs $i]"
        }
        lappend secants [expr {([lindex $ys $i+1] - [lindex $ys $i]) / $dx}]
    }
    set slopes [list [lindex $secants 0]]
    for {set i 1} {$i < $count - 1} {incr i} {
        set left [lindex $secants $i-1]
        set right [lindex $secants $i]
        if {$left * $right <= 0} {
            lappend slopes 0.0
        } else {
            lappend slopes [expr {2.0 / (1.0 / $left + 1.0 / $right)}]
        }
    }
    lappend slopes [lindex $secants end]
    return [dict create xs $xs ys $ys slopes $slopes]
}

# Value at x, or an error outside the curve
proc window::at {curve x} {
    set xs [dict get $curve xs]
    set ys [dict get $curve ys]
    set slopes [dict get $curve slopes]
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} {
        error [list outside $x [lindex $xs 0] [lindex $xs $last]]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set h [expr {[lindex $xs $high] - $x0}]
    set t [expr {($x - $x0) / $h}]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    set m0 [expr {[lindex $slopes $low] * $h}]
    set m1 [expr {[lindex $slopes $high] * $h}]
    return [expr {(2*$t**3 - 3*$t**2 + 1) * $y0 + ($t**3 - 2*$t**2 + $t) * $m0
                  + (-2*$t**3 + 3*$t**2) * $y1 + ($t**3 - $t**2) * $m1}]
}

# ----------------------------------------------------------------------------
# Cell model of one condition
# ----------------------------------------------------------------------------

# Stage 8 takes the input itself, stage k gets 2^(k-8) of it around vls
proc window::ladder {vin vls} {
    set levels {}
    for {set k 1} {$k <= 8} {incr k} {
        lappend levels [expr {$vls + ($vin - $vls) / 2.0 ** (8 - $k)}]
    }
    return $levels
}

# ring: rows of fraction, level, frequency; tail: rows of gate, main, leg
proc window::model {vdd ringRows tailRows cellLeg} {
    set levels {}
    set logFrequencies {}
    foreach row [lsort -real -index 1 $ringRows] {
        lassign $row fraction level frequency
        if {$frequency > 0} {
            lappend levels $level
            lappend logFrequencies [expr {log($frequency)}]
        }
    }
    if {[llength $levels] < 4} {
        error "the ring ran at [llength $levels] control levels, too few for a curve"
    }
    set gates {}
    set logMain {}
    set legs {}
    foreach row $tailRows {
        lassign $row gate main leg
        if {$main <= 0 || $leg <= 0} {
            error "tail current $main, $leg A at $gate V is not positive"
        }
        if {[llength $logMain] && log($main) <= [lindex $logMain end]} {
            continue
        }
        lappend gates $gate
        lappend logMain [expr {log($main)}]
        lappend legs $leg
    }
    return [dict create vdd $vdd cellLeg $cellLeg \
        frequency [curve $levels $logFrequencies] \
        current [curve $gates $logMain] \
        gate [curve $logMain $gates] \
        leg [curve $gates $legs]]
}

# Ring frequency at input fraction x for leg gate fraction q and leg ratio r.
# Returns 0 where a stage would run below the slowest point of the sweep and
# -1 where one would need more tail current than the sweep reached.
proc window::frequency {model x q r} {
    set vdd [dict get $model vdd]
    set vls [expr {$q * $vdd}]
    set legCurrent [expr {$r / [dict get $model cellLeg] * [at [dict get $model leg] $vls]}]
    set gates [dict get $model gate]
    set levels [dict get $model frequency xs]
    set sum 0.0
    foreach level [ladder [expr {$x * $vdd}] $vls] {
        set logCurrent [expr {log(exp([at [dict get $model current] $level]) + $legCurrent)}]
        if {$logCurrent > [lindex [dict get $gates xs] end]} {
            return -1
        }
        set gate [at $gates $logCurrent]
        if {$gate < [lindex $levels 0]} {
            return 0
        }
        if {$gate > [lindex $levels end]} {
            return -1
        }
        set sum [expr {$sum + exp(-[at [dict get $model frequency] $gate])}]
    }
    return [expr {8.0 / $sum}]
}

# Frequency of a ring whose stages all get control c, with the cell's own leg
# gated at q; the leg check runs compare with this
proc window::uniform {model c q} {
    set vdd [dict get $model vdd]
    set current [expr {exp([at [dict get $model current] $c]) + [at [dict get $model leg] [expr {$q * $vdd}]]}]
    return [expr {exp([at [dict get $model frequency] [at [dict get $model gate] [expr {log($current)}]]])}]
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
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $meanY - $slope * ($x - $meanX)))}]
    }
    set sortedY [lsort -real $ys]
    return [dict create inl_pct [expr {100.0 * $worst / $span}] slope $slope \
        f_min [lindex $sortedY 0] f_max [lindex $sortedY end] \
        f_span [expr {[lindex $sortedY end] - [lindex $sortedY 0]}]]
}

# Window and INL of one candidate at one condition. Where the ring leaves the
# sweep, inl_pct is -1 and off says at which end.
proc window::candidate {model q r} {
    variable inputs
    set frequencies {}
    foreach x $inputs {
        set f [frequency $model $x $q $r]
        if {$f <= 0} {
            return [dict create inl_pct -1 f_min 0 f_max 0 f_span 0 slope 0 \
                off [expr {$f == 0 ? "below table" : "above table"}]]
        }
        lappend frequencies $f
    }
    return [dict merge [fit $inputs $frequencies] {off {}}]
}

# Worst of a list of candidate results: highest INL, a missing one worst of all
proc window::worst {results} {
    set inl 0.0
    foreach result $results {
        set value [dict get $result inl_pct]
        if {$value < 0} {
            return Inf
        }
        set inl [expr {max($inl, $value)}]
    }
    return $inl
}

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

proc window::load {dir cellLeg} {
    set path [file join $dir conditions.txt]
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set models {}
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] name process vdd temp
        if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
            error "$path: bad line '$line'"
        }
        set ring [table [file join $dir $name ring.txt] 3]
        set tail [table [file join $dir $name tail.txt] 3]
        dict set models $name [model $vdd $ring $tail $cellLeg]
        dict set models $name process $process
        dict set models $name temp $temp
    }
    return $models
}

proc window::study {models levels legs corners} {
    set rows {}
    foreach q $levels {
        foreach r $legs {
            set results {}
            foreach corner $corners {
                lappend results [candidate [dict get $models $corner] $q $r]
            }
            lappend rows [list $q $r [worst $results] $results]
        }
    }
    return [lsort -real -index 2 $rows]
}

# Tap that brings the mid-scale frequency of a process at 27 C and 1.2 V
# nearest to the typical part's, from eight taps of step around q
proc window::trim {models part q r step} {
    set target [frequency [dict get $models tt] 0.5 $q $r]
    set best {}
    for {set code 0} {$code < 8} {incr code} {
        set tap [expr {$q + ($code - 4) * $step}]
        if {[catch {frequency [dict get $models $part] 0.5 $tap $r} f] || $f <= 0} {
            continue
        }
        set distance [expr {abs(log($f / $target))}]
        if {$best eq {} || $distance < [lindex $best 1]} {
            set best [list $tap $distance $code]
        }
    }
    if {$best eq {}} {
        error "no tap runs the $part part"
    }
    return $best
}

proc window::report {dir models levels legs corners pick tapStep} {
    set rows [study $models $levels $legs $corners]
    puts "Candidates, worst INL over [join $corners {, }] first"
    puts [format "%-6s %-6s %-9s %s" vls/vdd leg worst_% \
        [join [lmap corner $corners {format "%-24s" "$corner fmin-fmax MHz inl%"}] " "]]
    foreach row $rows {
        lassign $row q r worstInl results
        set cells {}
        foreach result $results {
            if {[dict get $result inl_pct] < 0} {
                lappend cells [format "%-24s" [dict get $result off]]
            } else {
                lappend cells [format "%-24s" [format "%4.0f-%4.0f %5.2f" \
                    [expr {[dict get $result f_min] / 1e6}] [expr {[dict get $result f_max] / 1e6}] \
                    [dict get $result inl_pct]]]
            }
        }
        puts [format "%-6.3f %-6.2f %-9.2f %s" $q $r $worstInl [join $cells " "]]
    }
    if {$pick eq {}} {
        lassign [lindex $rows 0] q r
    } else {
        lassign [split $pick ,] q r
    }
    puts "\nChosen: vls/vdd = $q, leg ratio = $r"
    puts [format "%-12s %8s %8s %8s %8s %7s" condition f_min f_max f_span ratio inl_%]
    dict for {name model} $models {
        set result [candidate $model $q $r]
        if {[dict get $result inl_pct] < 0} {
            puts [format "%-12s %s" $name [dict get $result off]]
            continue
        }
        puts [format "%-12s %8.1f %8.1f %8.1f %8.3f %7.2f" $name \
            [expr {[dict get $result f_min] / 1e6}] [expr {[dict get $result f_max] / 1e6}] \
            [expr {[dict get $result f_span] / 1e6}] \
            [expr {[dict get $result f_max] / [dict get $result f_min]}] [dict get $result inl_pct]]
    }

    foreach name [lsort [glob -nocomplain -directory $dir -tails check_*]] {
        set condition [string range $name 6 end]
        if {![dict exists $models $condition]} {
            continue
        }
        set model [dict get $models $condition]
        set legGate [number [file join $dir $name leg.txt]]
        puts "\nLeg check at $condition, leg gate at $legGate VDD, every stage on one control"
        puts [format "%-10s %12s %12s %8s" control_v measured_mhz table_mhz error_%]
        foreach row [table [file join $dir $name ring.txt] 3] {
            lassign $row fraction level measured
            set predicted [uniform $model $level $legGate]
            puts [format "%-10.3f %12.1f %12.1f %8.2f" $level [expr {$measured / 1e6}] \
                [expr {$predicted / 1e6}] [expr {100.0 * ($predicted - $measured) / $measured}]]
        }
    }

    set fast [dict get [candidate [dict get $models ff_cold] $q $r] f_max]
    set slow [dict get [candidate [dict get $models ss_cold] $q $r] f_min]
    puts [format "\nff_cold f_max / ss_cold f_min = %.2f (at most 8 fits 100 to 800 MHz)" [expr {$fast / $slow}]]

    if {[dict exists $models ss_27] && [dict exists $models ff_27]} {
        puts "\nTrim of $q, three bits of [expr {$tapStep}] VDD, set at 27 C and 1.2 V"
        puts [format "%-6s %-6s %-12s %8s %8s %8s %7s" part tap condition f_min f_max f_span inl_%]
        foreach {part process} {ss_27 ss ff_27 ff} {
            lassign [trim $models $part $q $r $tapStep] tap distance code
            dict for {name model} $models {
                if {[dict get $model process] ne $process} {
                    continue
                }
                set result [candidate $model $tap $r]
                if {[dict get $result inl_pct] < 0} {
                    puts [format "%-6s %-6.3f %-12s %s" $process $tap $name [dict get $result off]]
                    continue
                }
                puts [format "%-6s %-6.3f %-12s %8.1f %8.1f %8.1f %7.2f" $process $tap $name \
                    [expr {[dict get $result f_min] / 1e6}] [expr {[dict get $result f_max] / 1e6}] \
                    [expr {[dict get $result f_span] / 1e6}] [dict get $result inl_pct]]
            }
        }
    }
}

proc window::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error "usage: window.tcl DIR ?-cell file? ?-levels list? ?-legs list? ?-tap step? ?-pick q,r?"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set options [dict create \
        -cell [file join $root cells delay_cell.spice] \
        -levels {0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70} \
        -legs {0.25 0.5 0.75 1.0} \
        -tap 0.025 \
        -pick {}]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set models [load [lindex $arguments 0] [legRatio [dict get $options -cell]]]
    foreach corner {tt ss_cold ff_hot ff_cold} {
        if {![dict exists $models $corner]} {
            error "no sweep of corner $corner"
        }
    }
    report [lindex $arguments 0] $models [dict get $options -levels] [dict get $options -legs] \
        {tt ss_cold ff_hot ff_cold} [dict get $options -pick] [dict get $options -tap]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {window::main $argv} message]} {
        puts stderr "window.tcl: $message"
        exit 1
    }
}

# ============================================================================
# numerics.tcl -- INL deck runs against the converged reference
# ============================================================================
#
# Usage: tclsh tools/numerics.tcl ?-moves pct? ?-agree pct? ?-reference m:r:t?
#                                 ?-weights {corner n ...}? FOLDER ...
#
# Each FOLDER holds the runs of signoff sim as BENCH/CORNER/, each with its
# deck (run.sp), the ngspice log with the CPU time of rusage (run.log) and
# the figures of tools/inl.tcl (post.log). A run's setting is read from its
# deck: the last .options line, the tran line and the frequency of the
# window pacing (.param pace, none if absent). The reference of a corner is
# the finest step of the reference setting without pacing, and holds only if
# it moved by less than -moves from the step twice as long. A setting agrees
# if its distance from the reference, with the reference's own last move
# added, stays within -agree at every corner, because the reference is known
# only that well. The cheapest setting that agrees is chosen, by its CPU
# time weighted by the runs of each corner in CI.

namespace eval numerics {
    variable defaults {
        -moves     0.03
        -agree     0.1
        -reference trap:1e-3:7
        -weights   {tt 11 ss_cold 1 ff_hot 1 ff_cold 1}
    }
}

proc numerics::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc numerics::number {text name path} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)\\s*$" $text -> value]} {
        error "$path: no line '$name = value'"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$path: $name '$value' is not a number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

# Setting of a deck: method, reltol, trtol, step in ps and further options
proc numerics::setting {deck path} {
    set lines [regexp -all -inline -line {^\.options? .*$} $deck]
    if {$lines eq {}} {
        error "$path: no .options line"
    }
    set fields [dict create method trap reltol 1e-3 trtol 7]
    set extra {}
    foreach line $lines {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[regexp {^(method|reltol|trtol)=(\S+)$} $word -> key value]} {
                dict set fields $key $value
            } elseif {[regexp {^(\w+)=(\S+)$} $word -> key value] && $key ne "seed"} {
                dict set extra $key $value
            } elseif {$word ne "klu" && ![string match seed=* $word]} {
                dict set extra $word {}
            }
        }
    }
    foreach key {reltol trtol} {
        if {![string is double -strict [dict get $fields $key]]} {
            error "$path: $key [dict get $fields $key] is not a number"
        }
    }
    if {![regexp -line {^\s*tran\s+(\S+)\s+\S+} $deck -> step]} {
        error "$path: no tran line"
    }
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)p$} $step -> value] || ![string is double -strict $value]} {
        error "$path: tran step $step is not in ps"
    }
    dict set fields step $value
    dict set fields pace 0
    if {[regexp -line {^\.param pace=(\S+)\s*$} $deck -> pace]} {
        if {![regexp {^([0-9.]+(?:[eE][0-9]+)?)([kKmMgG]?)$} $pace -> mantissa suffix]
                || ![string is double -strict $mantissa]} {
            error "$path: pace $pace is not a frequency"
        }
        dict set fields pace [expr {$mantissa * [dict get {{} 1 k 1e3 K 1e3 m 1e-3 M 1e-3 g 1e9 G 1e9} $suffix]}]
    }
    dict set fields extra $extra
    return $fields
}

proc numerics::signed {value} {
    if {$value eq {}} {
        return -
    }
    return [format %+.3f $value]
}

proc numerics::label {fields} {
    set text [format "%s %s %s %g" [dict get $fields method] [dict get $fields reltol] \
        [dict get $fields trtol] [dict get $fields step]]
    if {[dict get $fields pace] != 0} {
        append text [format " pace %g GHz" [expr {[dict get $fields pace] / 1e9}]]
    }
    dict for {key value} [dict get $fields extra] {
        append text " " [expr {$value eq {} ? $key : "$key=$value"}]
    }
    return $text
}

# Figures of one run folder
proc numerics::run {folder} {
    set deck [file join $folder run.sp]
    set fields [setting [slurp $deck] $deck]
    set post [file join $folder post.log]
    set text [slurp $post]
    foreach name {inl_pct f_min_mhz f_max_mhz} {
        dict set fields $name [number $text $name $post]
    }
    set log [file join $folder run.log]
    dict set fields cpu_s [number [slurp $log] "Total analysis time (seconds)" $log]
    dict set fields corner [file tail $folder]
    dict set fields label [label $fields]
    return $fields
}

proc numerics::collect {folders} {
    set runs {}
    foreach folder $folders {
        set found [glob -nocomplain -type d -directory $folder */*]
        if {$found eq {}} {
            error "no runs under $folder"
        }
        foreach path [lsort $found] {
            lappend runs [run $path]
        }
    }
    return $runs
}

# ----------------------------------------------------------------------------
# Reference and agreement
# ----------------------------------------------------------------------------

# Corners in the order of the weights, others after them by name
proc numerics::corner_order {weights a b} {
    set corners [dict keys $weights]
    set i [lsearch -exact $corners $a]
    set j [lsearch -exact $corners $b]
    if {$i < 0 && $j < 0} {
        return [string compare $a $b]
    }
    if {$i < 0 || $j < 0} {
        return [expr {$i < 0 ? 1 : -1}]
    }
    return [expr {$i - $j}]
}

# One dict a corner: the chain of reference steps from the longest, each
# with its move from the step before, and the reference run
proc numerics::references {runs options} {
    lassign [split [dict get $options -reference] :] method reltol trtol
    set chains {}
    foreach run $runs {
        if {[dict get $run method] eq $method && [dict get $run reltol] == $reltol
                && [dict get $run trtol] == $trtol && [dict get $run pace] == 0
                && [dict get $run extra] eq {}} {
            dict lappend chains [dict get $run corner] $run
        }
    }
    set result {}
    foreach corner [lsort -command [list corner_order [dict get $options -weights]] [dict keys $chains]] {
        set chain [dict get $chains $corner]
        set chain [lsort -decreasing -command {apply {{a b} {
            expr {[dict get $a step] < [dict get $b step] ? -1 : [dict get $a step] > [dict get $b step]}
        }}} $chain]
        set steps {}
        set previous {}
        foreach run $chain {
            if {$previous ne {} && abs([dict get $previous step] / [dict get $run step] - 2) < 1e-6} {
                dict set run moved [expr {[dict get $run inl_pct] - [dict get $previous inl_pct]}]
            } else {
                dict set run moved {}
            }
            lappend steps $run
            set previous $run
        }
        set finest [lindex $steps end]
        set moved [dict get $finest moved]
        dict set result $corner [dict create steps $steps reference $finest \
            converged [expr {$moved ne {} && abs($moved) < [dict get $options -moves]}]]
    }
    return $result
}

# One dict a setting: its runs by corner, the worst distance from the
# reference and its corner, the weighted CPU sum and whether it agrees
proc numerics::settings {runs references options} {
    set weights [dict get $options -weights]
    set grouped {}
    foreach run $runs {
        dict set grouped [dict get $run label] [dict get $run corner] $run
    }
    set result {}
    dict for {label corners} $grouped {
        set ordered {}
        foreach corner [lsort -command [list corner_order $weights] [dict keys $corners]] {
            dict set ordered $corner [dict get $corners $corner]
        }
        set corners $ordered
        set worst {}
        set worst_bound {}
        set worst_corner {}
        set complete 1
        set cpu 0.0
        dict for {corner weight} $weights {
            if {![dict exists $corners $corner] || ![dict exists $references $corner]
                    || ![dict get $references $corner converged]} {
                set complete 0
                continue
            }
            set run [dict get $corners $corner]
            set reference [dict get $references $corner reference]
            set distance [expr {[dict get $run inl_pct] - [dict get $reference inl_pct]}]
            set bound [expr {abs($distance) + abs([dict get $reference moved])}]
            dict set corners $corner distance $distance
            dict set corners $corner bound $bound
            if {$worst eq {} || $bound > $worst_bound} {
                set worst $distance
                set worst_bound $bound
                set worst_corner $corner
            }
            set cpu [expr {$cpu + $weight * [dict get $run cpu_s]}]
        }
        dict set result $label [dict create runs $corners worst $worst worst_bound $worst_bound \
            worst_corner $worst_corner ci_cpu_min [expr {$complete ? $cpu / 60.0 : {}}] \
            agrees [expr {$complete && $worst_bound <= [dict get $options -agree]}]]
    }
    return $result
}

# Cheapest setting that agrees, or nothing
proc numerics::choose {settings} {
    set chosen {}
    set least {}
    dict for {label setting} $settings {
        if {[dict get $setting agrees] && ($least eq {} || [dict get $setting ci_cpu_min] < $least)} {
            set least [dict get $setting ci_cpu_min]
            set chosen $label
        }
    }
    return $chosen
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc numerics::main {arguments} {
    variable defaults
    set options $defaults
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments key value]
        if {![dict exists $defaults $key] || $value eq {}} {
            error "bad option $key"
        }
        dict set options $key $value
    }
    if {$arguments eq {}} {
        error "usage: numerics.tcl ?options? FOLDER ..."
    }
    set runs [collect $arguments]
    set references [references $runs $options]
    set settings [settings $runs $references $options]

    puts "Reference: [dict get $options -reference], step halved"
    puts [format "%-8s %8s %8s %10s %10s %8s %9s" corner step_ps inl_pct f_min_mhz f_max_mhz cpu_s moved_pct]
    set status 0
    dict for {corner reference} $references {
        foreach run [dict get $reference steps] {
            set moved [dict get $run moved]
            puts [format "%-8s %8g %8.3f %10.2f %10.2f %8.0f %9s" $corner [dict get $run step] \
                [dict get $run inl_pct] [dict get $run f_min_mhz] [dict get $run f_max_mhz] \
                [dict get $run cpu_s] [signed $moved]]
        }
        if {![dict get $reference converged]} {
            puts "$corner: not converged"
            set status 1
        }
    }

    puts ""
    puts "Settings: method reltol trtol step_ps, distance from the reference"
    puts [format "%-34s %-8s %8s %9s %10s %10s %8s" setting corner inl_pct distance f_min_mhz f_max_mhz cpu_s]
    dict for {label setting} $settings {
        dict for {corner run} [dict get $setting runs] {
            set distance [signed [expr {[dict exists $run distance] ? [dict get $run distance] : {}}]]
            puts [format "%-34s %-8s %8.3f %9s %10.2f %10.2f %8.0f" $label $corner [dict get $run inl_pct] \
                $distance [dict get $run f_min_mhz] [dict get $run f_max_mhz] [dict get $run cpu_s]]
        }
    }

    puts ""
    puts "Worst corner by the distance with the reference's last move added"
    puts [format "%-34s %9s %7s %-8s %10s %s" setting worst bound corner ci_cpu_min agrees]
    dict for {label setting} $settings {
        set worst [dict get $setting worst]
        set bound [dict get $setting worst_bound]
        set cpu [dict get $setting ci_cpu_min]
        puts [format "%-34s %9s %7s %-8s %10s %s" $label \
            [signed $worst] [expr {$bound eq {} ? "-" : [format %.3f $bound]}] [dict get $setting worst_corner] \
            [expr {$cpu eq {} ? "-" : [format %.1f $cpu]}] [expr {[dict get $setting agrees] ? "yes" : "no"}]]
    }
    set chosen [choose $settings]
    puts ""
    if {$chosen eq {}} {
        puts "chosen = none"
        set status 1
    } else {
        puts "chosen = $chosen"
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {numerics::main $argv} status]} {
        puts stderr "numerics.tcl: $status"
        exit 1
    }
    exit $status
}

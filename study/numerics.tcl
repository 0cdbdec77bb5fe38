# ============================================================================
# numerics.tcl -- step and tolerance study of the INL deck
# ============================================================================
#
# Usage: tclsh study/numerics.tcl ?-jobs n? ?-out dir? ?-corners list?
#                                 ?-reference 0|1? ?-settings list?
#
# Every setting runs benches/inl.sp with its .options and tran lines
# replaced, through signoff sim on the extracted core, once at each corner.
# The reference halves the step limit of trapezoidal steps at reltol 1e-3
# from 20 ps until the INL moves by less than 0.03% of span, corner by
# corner. A setting is method:reltol:trtol:step, or method:reltol:trtol:
# step:pace with the frequency of the deck's window pacing, and may end in
# further options after a slash (trap:1e-3:7:20p/abstol=1e-10).

set root [file dirname [file dirname [file normalize [info script]]]]

set options {
    -jobs      5
    -out       build/numerics
    -corners   {tt ss_cold ff_hot ff_cold}
    -reference 1
    -settings  {
        trap:1e-3:7:50p:11g
        trap:1e-3:7:50p:8.7g
        trap:1e-3:7:50p:6.5g
        trap:1e-3:7:50p:5.2g
        trap:1e-3:7:100p:6.5g
        trap:2e-3:7:50p:6.5g
        trap:2e-3:7:20p
        trap:1e-3:7:25p
        trap:1e-3:7:50p
    }
}

# reference chain
set reference_method  trap:1e-3:7
set reference_first   20e-12
set reference_finest  1.25e-12
set reference_moves   0.03

# ----------------------------------------------------------------------------
# Deck variants
# ----------------------------------------------------------------------------

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc picoseconds {step} {
    if {![regexp {^([0-9.]+)p$} $step -> value] || ![string is double -strict $value]} {
        error "step $step is not a number of picoseconds such as 20p"
    }
    return $value
}

# Bench name of a setting, letters, digits and underscores only
proc bench_name {setting} {
    lassign [split $setting /] main extra
    lassign [split $main :] method reltol trtol step pace
    set name [format "%s_r%s_t%s_%sps" $method $reltol $trtol [picoseconds $step]]
    if {$pace ne {}} {
        append name _pace$pace
    }
    if {$extra ne {}} {
        append name _$extra
    }
    return [regsub -all {[^A-Za-z0-9]+} $name _]
}

proc deck_variant {text setting} {
    global root
    lassign [split $setting /] main extra
    set fields [split $main :]
    if {[llength $fields] ni {4 5}} {
        error "setting $setting is not method:reltol:trtol:step or method:reltol:trtol:step:pace"
    }
    lassign $fields method reltol trtol step pace
    if {$pace eq {}} {
        set pace 0
    }
    if {![regexp {^[0-9.]+(e[0-9]+|[kmg])?$} $pace]} {
        error "setting $setting: pace $pace is not a frequency"
    }
    if {$method ni {trap gear}} {
        error "setting $setting: method $method is neither trap nor gear"
    }
    foreach value [list $reltol $trtol] {
        if {![string is double -strict $value]} {
            error "setting $setting: $value is not a number"
        }
    }
    picoseconds $step
    set line ".options method=$method reltol=$reltol trtol=$trtol [string map {, " "} $extra] klu"
    if {[regsub -all -line {^\.options .*$} $text $line text] != 1} {
        error "benches/inl.sp must hold exactly one .options line"
    }
    if {[regsub -all -line {^\.param pace=\S+$} $text ".param pace=$pace" text] != 1} {
        error "benches/inl.sp must hold exactly one .param pace line"
    }
    if {[regsub -all -line {^tran \S+ (\S+)$} $text "tran $step \\1" text] != 1} {
        error "benches/inl.sp must hold exactly one tran line"
    }
    set cells [file join $root cells channel.spice]
    if {[regsub -all -line {^\.include \.\./cells/channel\.spice$} $text ".include $cells" text] != 1} {
        error "benches/inl.sp must include ../cells/channel.spice"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One signoff sim over the settings at the corners, in folder round
proc run_round {round settings corners} {
    global root options
    set out [file join [dict get $options -out] $round]
    file delete -force $out
    file mkdir [file join $out decks]
    set deck [slurp [file join $root benches inl.sp]]
    set config "include = \"signoff/orgringbridge.toml\"\nname    = \"numerics\"\n"
    set benches {}
    foreach setting $settings {
        set bench [bench_name $setting]
        set path [file join $out decks $bench.sp]
        write $path [deck_variant $deck $setting]
        append config [format "\n\[\[bench\]\]\nname    = \"%s\"\ndeck    = \"%s\"\npost    = \"%s\"\ncell    = \[\"core\"\]\nminutes = 90\n" \
            $bench $path {tclsh tools/inl.tcl $SIGNOFF_DIR/wave.txt}]
        lappend benches $bench
    }
    write [file join $out numerics.toml] $config
    puts "numerics: round $round, [llength $benches] settings at [join $corners ,]"
    set status [catch {exec signoff sim [file join $out numerics.toml] {*}$benches \
        --corner [join $corners ,] --samples 0 -j [dict get $options -jobs] \
        --out [file join $out runs] >@ stdout 2>@ stderr}]
    if {$status} {
        puts "numerics: signoff sim of round $round failed"
    }
    return [file join $out runs spec]
}

# INL of a finished run, or an error
proc inl_of {folder} {
    set path [file join $folder post.log]
    if {![file readable $path] || ![regexp -line {^inl_pct = (\S+)$} [slurp $path] -> value]} {
        error "no inl_pct in $path"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "numerics.tcl: unknown option $key"
        exit 1
    }
    dict set options $key $value
}
cd $root
set corners [dict get $options -corners]
set folders {}

# The first three steps of the reference and the candidates in one round.
# signoff starts the runs in this order, so the finest steps, the longest
# runs, go first and the round does not end on them alone.
set settings {}
set steps {}
if {[dict get $options -reference]} {
    for {set step $reference_first} {[llength $steps] < 3} {set step [expr {$step / 2}]} {
        lappend steps $step
        set settings [linsert $settings 0 "$reference_method:[format %g [expr {$step * 1e12}]]p"]
    }
}
foreach setting [dict get $options -settings] {
    if {$setting ni $settings} {
        lappend settings $setting
    }
}
if {$settings ne {}} {
    lappend folders [run_round round1 $settings $corners]
}

# halve further at each corner whose last two steps still differ
set round 1
while {[dict get $options -reference]} {
    set pending {}
    set last [lindex $steps end]
    foreach corner $corners {
        set figures {}
        foreach step [lrange $steps end-1 end] {
            set bench [bench_name "$reference_method:[format %g [expr {$step * 1e12}]]p"]
            set found {}
            foreach folder $folders {
                set path [file join $folder $bench $corner]
                if {[file isdirectory $path]} {
                    set found $path
                }
            }
            if {[catch {inl_of $found} value]} {
                puts "numerics: $corner at [format %g [expr {$step * 1e12}]] ps: $value"
                set figures {}
                break
            }
            lappend figures $value
        }
        if {[llength $figures] == 2 && abs([lindex $figures 0] - [lindex $figures 1]) >= $reference_moves} {
            lappend pending $corner
        }
    }
    if {$pending eq {}} {
        break
    }
    set step [expr {$last / 2}]
    if {$step < $reference_finest * (1 - 1e-9)} {
        puts "numerics: [join $pending ,] not converged at [format %g [expr {$last * 1e12}]] ps"
        break
    }
    lappend steps $step
    incr round
    lappend folders [run_round round$round [list "$reference_method:[format %g [expr {$step * 1e12}]]p"] $pending]
}

set status [catch {exec tclsh [file join $root tools numerics.tcl] {*}$folders >@ stdout 2>@ stderr}]
exit $status

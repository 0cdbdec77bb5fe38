# ============================================================================
# run.tcl -- stepped core runs of window study candidates
# ============================================================================
#
# Usage: tclsh study/run.tcl ?-jobs n? ?-out dir? ?-cells dir?
#                            ?-mismatch groups -seeds list? ?-deck name?
#                            ?-core q,r,w ...? ?condition ...?
#
# Each candidate (level select q as a fraction of VDD, leg ratio r to the
# main starving device, top ladder weight w) runs study/core_steps.sp once at
# each condition, in a folder of its own under the output directory. The
# folder holds the models and conditions, the candidate's ladder and delay
# cell, and a .spiceinit that puts -cells and then cells/ on the source path.
# With -mismatch, each condition runs once for each group and seed with the
# kit's mismatch models on that group of devices alone. -deck runs another
# deck of study/ once at each condition, without a candidate.

set root [file dirname [file dirname [file normalize [info script]]]]

# ----------------------------------------------------------------------------
# Conditions: process, VDD, VDDA, temperature, passives
# ----------------------------------------------------------------------------

# The four corners, then the crossings of the operating range
set conditions {
    tt          {tt 1.20 3.3  27 typ}
    ss_cold     {ss 1.08 3.0 -40 wcs}
    ff_hot      {ff 1.32 3.6 125 bcs}
    ff_cold     {ff 1.32 3.6 -40 bcs}
    ss_hot_lv   {ss 1.08 3.0 125 wcs}
    ff_cold_lv  {ff 1.08 3.0 -40 bcs}
    ff_hot_lv   {ff 1.08 3.0 125 bcs}
    ss_cold_hv  {ss 1.32 3.6 -40 wcs}
    ss_hot_hv   {ss 1.32 3.6 125 wcs}
    ss_cold_bcs {ss 1.08 3.0 -40 bcs}
    ff_cold_wcs {ff 1.32 3.6 -40 wcs}
}

# Models and conditions; a seed switches on the kit's mismatch models
proc header {process vdd vdda temp passives {seed {}}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set suffix [expr {$seed eq {} ? "" : "_mismatch"}]
    return [join [list \
        "* models and conditions" \
        ".lib $models/cornerMOSlv.lib mos_$process$suffix" \
        ".lib $models/cornerMOShv.lib mos_$process$suffix" \
        ".lib $models/cornerRES.lib res_$passives$suffix" \
        ".lib $models/cornerCAP.lib cap_$passives$suffix" \
        ".lib $models/cornerHBT.lib hbt_$passives" \
        ".lib $models/cornerDIO.lib dio_$process" \
        ".option seed=[expr {$seed eq {} ? 1 : $seed}] method=gear reltol=1e-4" \
        ".temp $temp" \
        ".param vdd=$vdd vdda=$vdda"] "\n"]\n
}

proc spiceinit {cells} {
    global root
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 r3_cmc psp103_nqs mosvar} {
        lappend lines "osdi $osdi/$model.osdi"
    }
    set path [file join $root cells]
    if {$cells ne {}} {
        set path "$cells $path"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath $path )"
    return [join $lines "\n"]\n
}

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

# ----------------------------------------------------------------------------
# Candidate cells
# ----------------------------------------------------------------------------

# Ladder with a top weight w: the input reaches ctl8 through n series units
# (w = 1/(1+n)), n parallel units (w = n/(n+1)) or directly (w = 1)
proc ladderVariant {text weight} {
    if {![regexp -line {^XRc8\s+vin\s+ctl8\s+vss\s+(rppd.*?)\s*(\$.*)?$} $text line device]} {
        error "ladder: no series unit XRc8 from vin to ctl8"
    }
    set lines {}
    if {abs($weight - 0.5) < 1e-3} {
        return $text
    } elseif {abs($weight - 1.0) < 1e-3} {
        lappend lines "Vc8  vin  ctl8 0"
    } elseif {$weight < 0.5 + 1e-3} {
        set count [expr {round(1.0 / $weight - 1)}]
        if {$count < 1 || abs(1.0 / (1 + $count) - $weight) > 2e-3} {
            error "top weight $weight is not 1/(1+n)"
        }
        set from vin
        for {set unit 1} {$unit <= $count} {incr unit} {
            set to [expr {$unit == $count ? "ctl8" : "c8_$unit"}]
            lappend lines "XRc8_$unit $from $to vss $device"
            set from $to
        }
    } else {
        set count [expr {round($weight / (1 - $weight))}]
        if {abs(double($count) / ($count + 1) - $weight) > 2e-3} {
            error "top weight $weight is not n/(n+1)"
        }
        for {set unit 1} {$unit <= $count} {incr unit} {
            lappend lines "XRc8_$unit vin ctl8 vss $device"
        }
    }
    return [string map [list $line [join $lines \n]] $text]
}

# Delay cell with each leg at ratio r of the main starving device, on a
# 10 nm grid, and junctions as the cell draws them (0.34 um diffusion)
proc legVariant {text ratio} {
    if {![regexp -line {^XMsn\s.*\sw=([0-9.]+)u\s} $text -> main]} {
        error "delay cell: no width for XMsn"
    }
    set width [expr {round($ratio * $main * 100) / 100.0}]
    if {$width < 0.15} {
        error "leg ratio $ratio gives a width of $width um"
    }
    set area [format %.4g [expr {$width * 0.34}]]
    set perimeter [format %.4g [expr {2 * ($width + 0.34)}]]
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^XMl[np]\s} $line]} {
            if {![regsub {\sw=[0-9.]+u\s} $line " w=${width}u " line]
                    || ![regsub {\sas=\S+\s+ad=\S+} $line " as=${area}p ad=${area}p" line]
                    || ![regsub {\sps=\S+\s+pd=\S+} $line " ps=${perimeter}u pd=${perimeter}u" line]} {
                error "delay cell: leg line without w, as, ad, ps and pd"
            }
            incr count
        }
        lappend lines $line
    }
    if {$count != 2} {
        error "delay cell: $count leg devices, expected XMln and XMlp"
    }
    return [join $lines \n]
}

# Mismatch of one group of devices only: every kit device of a cell file
# whose name does not match keep gets mm_ok=0
set groups {
    all    {ladder .* delay_cell .* phase_buffer .* core .*}
    ladder {ladder .*}
    starve {delay_cell {^XM[sl]}}
    stage  {delay_cell {^XM[pnc]}}
    phase  {phase_buffer .*}
}

proc quiet {text keep} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s.*\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\s} $line -> name]
                && ![regexp $keep $name]} {
            if {[regexp {^(.*?)(\s+\$.*)?$} $line -> device comment]} {
                set line "$device mm_ok=0$comment"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Job queue, at most jobs ngspice runs at once
# ----------------------------------------------------------------------------

set queue {}
set running 0
set failures {}

proc submit {folder deck} {
    lappend ::queue [list $folder $deck]
}

proc launch {} {
    while {$::running < $::jobs && [llength $::queue]} {
        lassign [lindex $::queue 0] folder deck
        set ::queue [lrange $::queue 1 end]
        set log [file join $folder [file rootname $deck].log]
        set pipe [open "|[list sh -c "cd '$folder' && exec ngspice -b '$deck'"] 2>@1" r]
        fconfigure $pipe -blocking 0
        set output [open $log w]
        fileevent $pipe readable [list collect $pipe $output $folder $deck]
        incr ::running
        puts "started $folder"
        flush stdout
    }
    if {$::running == 0} {
        set ::finished 1
    }
}

proc collect {pipe output folder deck} {
    puts -nonewline $output [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    close $output
    if {[catch {close $pipe} message]} {
        lappend ::failures "$folder/$deck: $message"
    } elseif {$deck eq "core_steps.sp" && ![file exists [file join $folder steps.txt]]} {
        lappend ::failures "$folder/$deck: no steps.txt"
    }
    incr ::running -1
    launch
}

proc drain {} {
    set ::finished 0
    launch
    if {!$::finished} {
        vwait ::finished
    }
    if {[llength $::failures]} {
        error "ngspice failed:\n[join $::failures \n]"
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {arguments} {
    global root conditions jobs
    set jobs 2
    set out [file join $root build window]
    set cells {}
    set candidates {}
    set names {}
    set mismatch {}
    set seeds {}
    set deck {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        switch -- $word {
            -jobs  { set jobs  [lindex $arguments [incr index]] }
            -out   { set out   [file normalize [lindex $arguments [incr index]]] }
            -cells { set cells [file normalize [lindex $arguments [incr index]]] }
            -core  { lappend candidates [split [lindex $arguments [incr index]] ,] }
            -mismatch { set mismatch [lindex $arguments [incr index]] }
            -seeds { set seeds [lindex $arguments [incr index]] }
            -deck  { set deck  [lindex $arguments [incr index]] }
            default {
                if {![dict exists $conditions $word]} {
                    error "no condition $word (known: [dict keys $conditions])"
                }
                lappend names $word
            }
        }
    }
    if {![llength $candidates] && $deck eq {}} {
        error "no candidate given with -core q,r,w, and no -deck"
    }
    if {$names eq {}} {
        set names [dict keys $conditions]
    }
    foreach group $mismatch {
        if {![dict exists $::groups $group]} {
            error "no mismatch group $group (known: [dict keys $::groups])"
        }
    }
    if {[llength $mismatch] != 0 && [llength $seeds] == 0} {
        error "mismatch runs need -seeds"
    }
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 1} {
            error "seed $seed is not a positive integer"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }

    # cells as the candidates see them, a -cells copy ahead of cells/
    foreach name {ladder delay_cell phase_buffer core} {
        set path [file join $root cells $name.spice]
        if {$cells ne {} && [file exists [file join $cells $name.spice]]} {
            set path [file join $cells $name.spice]
        }
        set text($name) [slurp $path]
    }

    # one run a candidate and condition, or a candidate, group and seed
    set runs {}
    foreach name $names {
        if {$mismatch eq {}} {
            lappend runs [list $name $name {} {}]
        }
        foreach group $mismatch {
            foreach seed $seeds {
                lappend runs [list $name $name:$group:$seed $group $seed]
            }
        }
    }

    # a study deck of its own at each condition
    set start [clock seconds]
    if {$deck ne {}} {
        if {![file readable [file join $root study $deck]]} {
            error "no deck study/$deck"
        }
        foreach name $names {
            set folder [file join $out [file rootname $deck]_$name]
            file delete -force $folder
            file mkdir $folder
            lassign [dict get $conditions $name] process vdd vdda temp passives
            write [file join $folder header.sp] [header $process $vdd $vdda $temp $passives]
            write [file join $folder .spiceinit] [spiceinit $cells]
            file copy -force [file join $root study $deck] $folder
            submit $folder $deck
        }
    }

    foreach candidate $candidates {
        if {[llength $candidate] != 3} {
            error "candidate '[join $candidate ,]' is not q,r,w"
        }
        lassign $candidate q r w
        foreach value $candidate {
            if {![string is double -strict $value] || $value <= 0} {
                error "candidate '[join $candidate ,]' is not q,r,w"
            }
        }
        set cell(ladder) [ladderVariant $text(ladder) $w]
        set cell(delay_cell) [legVariant $text(delay_cell) $r]
        set cell(phase_buffer) $text(phase_buffer)
        set cell(core) $text(core)
        foreach run $runs {
            lassign $run name label group seed
            set folder [file join $out [format core_%s_%.3f_%.3f_%.3f [string map {: _} $label] $q $r $w]]
            file delete -force $folder
            file mkdir $folder
            lassign [dict get $conditions $name] process vdd vdda temp passives
            write [file join $folder header.sp] [header $process $vdd $vdda $temp $passives $seed]
            write [file join $folder .spiceinit] [spiceinit $cells]
            write [file join $folder candidate.sp] ".param vls_ratio=$q\n"
            write [file join $folder candidate.txt] "condition vdd q r w\n$label $vdd $q $r $w\n"
            foreach file {ladder delay_cell phase_buffer core} {
                set body $cell($file)
                if {$group ne {}} {
                    set keep {^$}
                    if {[dict exists $::groups $group $file]} {
                        set keep [dict get $::groups $group $file]
                    }
                    set body [quiet $body $keep]
                }
                if {$file in {ladder delay_cell} || $group ne {}} {
                    write [file join $folder $file.spice] $body
                }
            }
            file copy -force [file join $root study core_steps.sp] $folder
            submit $folder core_steps.sp
        }
    }
    drain
    puts "core runs done in [expr {[clock seconds] - $start}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "run.tcl: $message"
        exit 1
    }
}

# ============================================================================
# run.tcl -- cell sweeps of the window study, then the window table
# ============================================================================
#
# Usage: tclsh study/run.tcl ?-jobs n? ?-out dir? ?-check ratio? ?condition ...?
#
# Each condition gets its own folder under the output directory, with a
# header of models and conditions, a .spiceinit that puts cells/ on the
# source path, and the two decks of study/. At most n ngspice runs go at once.
# -check runs the ring once more at tt and ss_cold with the leg gate at the
# given fraction of VDD, to compare with what the table predicts for it.

set root [file dirname [file dirname [file normalize [info script]]]]

# ----------------------------------------------------------------------------
# Conditions: process, VDD, VDDA, temperature, passives
# ----------------------------------------------------------------------------

# The four corners, each process at 27 C and 1.2 V where a tap would be set,
# the crossings of the operating range and those of a trimmed part
set conditions {
    tt          {tt 1.20 3.3  27 typ}
    ss_cold     {ss 1.08 3.0 -40 wcs}
    ff_hot      {ff 1.32 3.6 125 bcs}
    ff_cold     {ff 1.32 3.6 -40 bcs}
    ss_27       {ss 1.20 3.3  27 wcs}
    ff_27       {ff 1.20 3.3  27 bcs}
    ss_hot_lv   {ss 1.08 3.0 125 wcs}
    ff_cold_lv  {ff 1.08 3.0 -40 bcs}
    ss_hot_hv   {ss 1.32 3.6 125 wcs}
    ss_cold_hv  {ss 1.32 3.6 -40 wcs}
    ff_hot_lv   {ff 1.08 3.0 125 bcs}
}

proc header {process vdd vdda temp passives} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set dio [dict get {tt tt ss ss ff ff} $process]
    return [join [list \
        "* models and conditions" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_$passives" \
        ".lib $models/cornerCAP.lib cap_$passives" \
        ".lib $models/cornerHBT.lib hbt_$passives" \
        ".lib $models/cornerDIO.lib dio_$dio" \
        ".option seed=1 method=gear reltol=1e-4" \
        ".temp $temp" \
        ".param vdd=$vdd vdda=$vdda"] "\n"]\n
}

proc spiceinit {} {
    global root
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 r3_cmc psp103_nqs mosvar} {
        lappend lines "osdi $osdi/$model.osdi"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath [file join $root cells] )"
    return [join $lines "\n"]\n
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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
        puts "started $folder $deck"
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

# POINT lines of a sweep log into a table of fraction, level and frequency
proc points {folder deck table} {
    set channel [open [file join $folder [file rootname $deck].log] r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    foreach line $lines {
        if {[regexp {^POINT\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> fraction level frequency]} {
            lappend rows [format "%.4f %.5f %.6e" $fraction $level $frequency]
        }
    }
    if {[llength $rows] < 4} {
        error "$folder/$deck: [llength $rows] sweep points"
    }
    write [file join $folder $table] "fraction level_v frequency_hz\n[join $rows \n]\n"
}

proc prepare {folder condition fraction first last step} {
    global conditions root
    file mkdir $folder
    lassign [dict get $conditions $condition] process vdd vdda temp passives
    write [file join $folder header.sp] [header $process $vdd $vdda $temp $passives]
    write [file join $folder .spiceinit] [spiceinit]
    write [file join $folder points.sp] [join [list \
        ".param vls_ratio=$fraction" \
        ".csparam supply={vdd}" \
        ".csparam first=$first" \
        ".csparam last=$last" \
        ".csparam step=$step" \
        ".csparam lowest=20e6"] \n]\n
    foreach deck {ring_sweep.sp tail_dc.sp} {
        file copy -force [file join $root study $deck] $folder
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set jobs 2
set out [file join $root build window]
set check {}
set names {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -jobs  { set jobs  [lindex $argv [incr index]] }
        -out   { set out   [file normalize [lindex $argv [incr index]]] }
        -check { set check [lindex $argv [incr index]] }
        default {
            if {![dict exists $conditions $word]} {
                puts stderr "run.tcl: no condition $word (known: [dict keys $conditions])"
                exit 1
            }
            lappend names $word
        }
    }
}
if {$names eq {}} {
    set names [dict keys $conditions]
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "run.tcl: PDK_ROOT is not set"
    exit 1
}

# leg off, control from VDD down to 0.3 VDD
set start [clock seconds]
foreach name $names {
    set folder [file join $out $name]
    prepare $folder $name 0 1.0 0.3 0.05
    submit $folder tail_dc.sp
    submit $folder ring_sweep.sp
}
if {$check ne {}} {
    foreach name {tt ss_cold} {
        set folder [file join $out check_$name]
        prepare $folder $name $check 0.7 0.3 0.1
        submit $folder ring_sweep.sp
    }
}
if {[catch drain message]} {
    puts stderr "run.tcl: $message"
    exit 1
}
foreach name $names {
    points [file join $out $name] ring_sweep.sp ring.txt
}
if {$check ne {}} {
    foreach name {tt ss_cold} {
        points [file join $out check_$name] ring_sweep.sp ring.txt
        write [file join $out check_$name leg.txt] "vls_ratio\n$check\n"
    }
}
set lines {}
foreach name $names {
    lassign [dict get $conditions $name] process vdd vdda temp passives
    lappend lines "$name $process $vdd $temp"
}
write [file join $out conditions.txt] "name process vdd temp\n[join $lines \n]\n"
puts "sweeps done in [expr {[clock seconds] - $start}] s"

# ============================================================================
# run.tcl -- block runs at one corner, then the channel model
# ============================================================================

set root [pwd]
source [file join $root tools ring.tcl]
source [file join $root tools transfer.tcl]
source [file join $root tools spectrum.tcl]

namespace eval model {
    variable root $::root

    # stepped ring run: first input held for preset, every other for hold,
    # spacings measured over the last window of each hold
    variable preset 200e-9
    variable hold   105e-9
    variable window 25e-9

    # step limit of the stepped runs, and frequency of the pacing sines that
    # hold the steps short in each measuring window (ring_steps.sp): 14 GHz
    # holds them near 10 ps, where the ring reads within 0.2% of span of the
    # converged run at ff_hot (make model_steps)
    variable step 50e-12
    variable pace 14e9

    # stepped runs that share the inputs and run at once, for the time
    variable chains 2

    # tone record at 200 kS/s: 1024 samples, bin 79 (15.43 kHz), -6 dBFS
    variable rate      200e3
    variable samples   1024
    variable tone_bin  79
    variable amplitude 0.1
    variable band      50e3
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set, so this must run under signoff"
    }
    return $::env($name)
}

proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Deck from a template under model/, with @NAME@ replaced from a dict
proc model::deck {template name fields} {
    variable root
    set text [slurp [file join $root model $template]]
    dict for {key value} $fields {
        set text [string map [list @$key@ $value] $text]
    }
    if {[regexp {@[A-Z]+@} $text missing]} {
        error "$template: nothing to put in $missing"
    }
    write $name $text
    return $name
}

# ngspice in batch. A failed run in a .control block still exits 0, so the
# log is searched as well, and the expected outputs must be there. An
# operating point that falls back to a transient one fails too, because it
# leaves the ring in an unknown state.
proc model::spice {deck outputs} {
    set log [file rootname $deck].log
    foreach output $outputs {
        file delete -force $output
    }
    set start [clock milliseconds]
    set failed [catch {exec ngspice -b $deck > $log 2>@1}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    checked $deck $failed $outputs
    puts [format "%-24s %8.1f s wall" [file tail $deck] $seconds]
    return $seconds
}

# The checks of a finished run of deck, failed its exit status
proc model::checked {deck failed outputs} {
    set log [file rootname $deck].log
    set text [slurp $log]
    foreach pattern {{(?m)^Error} {(?im)error:} {(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)no convergence} {(?i)transient op started}} {
        if {[regexp $pattern $text line]} {
            error "$deck: ngspice reports '$line' (see $log)"
        }
    }
    if {$failed} {
        error "$deck: ngspice failed (see $log)"
    }
    foreach output $outputs {
        if {![file exists $output]} {
            error "$deck wrote no $output (see $log)"
        }
    }
}

proc model::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name is '$value'"
    }
    puts [format "%s = %.8g" $name $value]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The INL bench's seventeen inputs, 0.3 to 0.7 VDD in steps of 0.025 VDD.
# Fit inputs: the eight between its nine even steps. Check inputs: those
# nine, both ends among them.
proc model::inputs {} {
    set fit {}
    set check {}
    for {set n 0} {$n <= 16} {incr n} {
        set level [format %.3f [expr {0.3 + 0.025 * $n}]]
        if {$n % 2} {
            lappend fit $level
        } else {
            lappend check $level
        }
    }
    return [list $fit $check]
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

proc model::loads {} {
    set lines {}
    for {set k 0} {$k < 16} {incr k} {
        lappend lines [format "XCw%-2d p%-2d 0 cparasitic c=25f" $k $k]
    }
    for {set k 0} {$k < 16} {incr k} {
        lappend lines [format "XCd%-2d p%-2d 0 cparasitic c=2f" $k $k]
    }
    return [join $lines "\n"]
}

# The channel above the leaf cells, from the project's own level without
# its .include lines, since the signoff netlist holds the leaf cells.
proc model::channel {path} {
    variable root
    set text [slurp [file join $root cells channel.spice]]
    if {![regexp {(?w)^\.subckt channel .*?^\.ends channel} $text body]} {
        error "cells/channel.spice holds no channel subcircuit"
    }
    write $path "* channel level of cells/channel.spice\n$body\n"
}

# DC sweep over the input range (steps of 0.4/28 VDD), for the buffers'
# lines
proc model::buffers {fields vdd} {
    set fields [dict merge $fields [dict create \
        FROM [format %.9g [expr {0.3 * $vdd}]] \
        TO   [format %.9g [expr {0.7 * $vdd + 1e-6}]] \
        STEP [format %.9g [expr {0.4 / 28 * $vdd}]]]]
    set seconds [spice [deck buffers.sp buffers.sp $fields] buffers.txt]
    set table [wave::read buffers.txt v-sweep]
    set bridge [wave::column $table bridge]
    set vin [wave::column $table vin]
    set vls [wave::column $table vls]
    if {[llength $bridge] != 29} {
        error "buffers.txt holds [llength $bridge] points of the sweep, 29 expected"
    }
    set centre [expr {$vdd / 2.0}]
    set tap [expr {0.575 * $vdd}]
    set input [transfer::line [lmap b $bridge v $vin {list [expr {$b - $centre}] [expr {$v - $centre}]}]]
    set level [transfer::line [lmap v $vin l $vls {list [expr {$v - $centre}] [expr {$l - $tap}]}]]
    return [dict create seconds $seconds tap $tap table $table \
        input_gain [dict get $input slope] input_offset [dict get $input intercept] \
        input_worst [dict get $input worst] \
        level_slope [dict get $level slope] level_offset [dict get $level intercept]]
}

# Stepped runs that hold the bridge at each input in rising order, the
# first input of a run for preset and every other for hold, and measure the
# spacings over the last window of each hold, once the buffers, ladder and
# leg filter have settled with the ring running. The sixteen steps between
# the inputs are shared out in rising order among the given number of
# runs, so that each run after the first starts at the last input of the
# run before, held for preset and not kept, and every input after the
# lowest is measured a step of 0.025 VDD above the one before it, as in one
# run. The runs start at once in folders chain0, chain1, ... under folder,
# one ngspice thread each, and ring_wait collects them.
proc model::ring_start {fields levels preset hold window vdd folder chains} {
    set levels [lsort -real $levels]
    set steps [expr {[llength $levels] - 1}]
    set size [expr {($steps + $chains - 1) / $chains}]
    file delete -force $folder
    set here [pwd]
    set runs {}
    for {set first 0; set n 0} {$first == 0 || $first < $steps} {incr first $size; incr n} {
        set group [lrange $levels $first [expr {$first + $size}]]
        set kept [expr {$first == 0 ? $group : [lrange $group 1 end]}]
        set dir [file normalize [file join $folder chain$n]]
        file mkdir $dir
        lassign [ring_plan $fields $group $preset $hold $window $vdd] deckFields ends
        cd $dir
        deck ring_steps.sp ring_steps.sp $deckFields
        exec sh -c {ngspice -b ring_steps.sp > ring_steps.log 2>&1; echo $? > status.txt} &
        cd $here
        lappend runs [dict create dir $dir levels $group kept $kept ends $ends]
    }
    return [dict create folder $folder start [clock milliseconds] runs $runs]
}

# Waits for the runs of each of handles (from ring_start), checks them and
# reads them. Returns one dict a handle: seconds (wall time until its last
# run ended), cpu (ngspice's analysis time, summed over its runs), results
# (input to spacings, at the inputs kept) and runs (dir, levels, kept and
# ends of each).
proc model::ring_wait {handles window} {
    set waiting {}
    foreach handle $handles {
        foreach run [dict get $handle runs] {
            lappend waiting [dict get $run dir]
        }
    }
    set ended {}
    while {[llength $waiting]} {
        set left {}
        foreach dir $waiting {
            if {[file exists [file join $dir status.txt]]} {
                dict set ended $dir [clock milliseconds]
            } else {
                lappend left $dir
            }
        }
        set waiting $left
        if {[llength $waiting]} {
            after 2000
        }
    }
    set here [pwd]
    set collected {}
    foreach handle $handles {
        set results {}
        set cpu 0.0
        set last [dict get $handle start]
        foreach run [dict get $handle runs] {
            cd [dict get $run dir]
            set status [string trim [slurp status.txt]]
            checked ring_steps.sp [expr {$status ne "0"}] ring_steps.txt
            if {![regexp -line {^Total analysis time \(seconds\) = (\S+)\s*$} [slurp ring_steps.log] -> seconds]
                    || ![string is double -strict $seconds]} {
                error "[dict get $run dir]/ring_steps.log holds no analysis time"
            }
            set read [ring_read ring_steps.txt [dict get $run levels] [dict get $run ends] $window]
            foreach level [dict get $run kept] {
                dict set results $level [dict get $read $level]
            }
            cd $here
            set cpu [expr {$cpu + $seconds}]
            set last [expr {max($last, [dict get $ended [dict get $run dir]])}]
        }
        set wall [expr {($last - [dict get $handle start]) / 1000.0}]
        puts [format "%-24s %8.1f s wall, %d runs" [dict get $handle folder] $wall [llength [dict get $handle runs]]]
        lappend collected [dict create seconds $wall cpu $cpu results $results runs [dict get $handle runs]]
    }
    return $collected
}

# Fields of ring_steps.sp for the inputs, and the end of each hold
proc model::ring_plan {fields levels preset hold window vdd} {
    variable pace
    variable step
    set levels [lsort -real $levels]
    set edge 1e-9
    set points [list 0 [format %.6g [expr {[lindex $levels 0] * $vdd}]]]
    set ends {}
    set time $preset
    foreach level $levels {
        set value [format %.6g [expr {$level * $vdd}]]
        if {[llength $ends]} {
            lappend points [format %.6g [expr {$time - $hold + $edge}]] $value
        }
        lappend points [format %.6g $time] $value
        lappend ends $time
        set time [expr {$time + $hold}]
    }
    set stop [lindex $ends end]
    set delay [expr {$preset - $window - 3e-9}]
    set fields [dict merge [dict create PACE [format %.6g $pace] LIMIT [format %.6g $step]] $fields [dict create \
        STEPS  [join $points " "] \
        LOWEST [lindex $levels 0] \
        WINDOW [format "pulse(0 1 %.6g 1n 1n %.6g %.6g)" $delay [expr {$window + 2e-9}] $hold] \
        STOP   [format %.6g $stop]]]
    return [list $fields $ends]
}

# Spacings at each input from a stepped run's table (path), over the last
# window of each hold
proc model::ring_read {path levels ends window} {
    set levels [lsort -real $levels]
    set table [wave::read $path]
    set results {}
    foreach level $levels end $ends {
        if {[catch {ring::spacings $table [expr {$end - $window}] $end} result]} {
            error "$path, input $level VDD: $result"
        }
        dict set results $level $result
    }
    return $results
}

proc model::jitter {fields} {
    set seconds [spice [deck stage_noise.sp stage_noise.sp $fields] {noise.txt crossing.txt}]
    set noise [ring::rms_noise [wave::read noise.txt frequency]]
    set slope [ring::crossing_slope [wave::read crossing.txt] xring.a1 xring.b1 2]
    return [dict create seconds $seconds noise $noise slope $slope jitter [expr {$noise / $slope}]]
}

# ----------------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------------

proc model::parameters {path vdd buffers jitter fit results} {
    set lines [list \
        [format "vdd          %.9g" $vdd] \
        [format "input_gain   %.9g" [dict get $buffers input_gain]] \
        [format "input_offset %.9g" [dict get $buffers input_offset]] \
        [format "level_tap    %.9g" [dict get $buffers tap]] \
        [format "level_offset %.9g" [dict get $buffers level_offset]] \
        [format "level_slope  %.9g" [dict get $buffers level_slope]] \
        [format "jitter_stage %.9g" [dict get $jitter jitter]]]

    # knots at the drive that the model's own buffers give at each fit input
    foreach level $fit {
        set bridge [expr {$level * $vdd}]
        set vin [expr {$vdd / 2.0 + [dict get $buffers input_offset] + [dict get $buffers input_gain] * ($bridge - $vdd / 2.0)}]
        set vls [expr {[dict get $buffers tap] + [dict get $buffers level_offset] + [dict get $buffers level_slope] * ($vin - $vdd / 2.0)}]
        set spacings [dict get $results $level spacings]
        lappend lines "knot [format %.9g [expr {$vin - $vls}]] [join [lmap value $spacings {format %.9g $value}]]"
    }
    write $path "[join $lines \n]\n"
}

proc model::icarus {} {
    variable root
    set sources [list model/channel_model.sv model/channel_model_tb.sv rtl/first_difference.sv rtl/sinc2_decimator.sv]
    if {[catch {exec iverilog -g2012 -s channel_model_tb -o model.vvp \
            {*}[lmap source $sources {file join $root $source}] 2>@1} message]} {
        error "iverilog: $message"
    }
}

proc model::vvp {arguments output} {
    file delete -force $output
    set start [clock milliseconds]
    if {[catch {exec vvp -n model.vvp {*}$arguments 2>@1} message]} {
        error "vvp: $message"
    }
    if {[regexp {(?i)fatal|error} $message line]} {
        error "vvp: $message"
    }
    if {![file exists $output]} {
        error "vvp wrote no $output: $message"
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Model frequency at each midpoint (V), in order
proc model::transfer {midpoints} {
    write inputs.txt "[join $midpoints \n]\n"
    vvp {+parameters=parameters.txt +mode=transfer +inputs=inputs.txt +output=transfer.txt} transfer.txt
    set rows [split [string trim [slurp transfer.txt]] \n]
    if {[llength $rows] != [llength $midpoints]} {
        error "transfer.txt holds [llength $rows] rows for [llength $midpoints] inputs"
    }
    set frequencies {}
    foreach row $rows midpoint $midpoints {
        lassign $row input frequency
        if {![string is double -strict $frequency] || abs($input - $midpoint) > 1e-6} {
            error "transfer.txt: bad row '$row' for input $midpoint"
        }
        lappend frequencies $frequency
    }
    return $frequencies
}

# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

proc model::main {} {
    variable root
    variable preset
    variable hold
    variable window
    variable chains
    variable rate
    variable samples
    variable tone_bin
    variable amplitude
    variable band

    set vdd [setting SIGNOFF_VDD]
    setting SIGNOFF_VDDA
    set corner [setting SIGNOFF_CORNER]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    cd [setting SIGNOFF_DIR]
    puts "model runs at $corner in [pwd]"

    channel channel.spice
    set fields [dict create HEADER $header NETLIST $netlist CHANNEL [file normalize channel.spice] \
        ROOT $root LOADS [loads]]
    lassign [inputs] fit check

    # buffers
    set buffers [buffers $fields $vdd]

    # ring in place, settled at every input
    set all [lsort -real [concat $fit $check]]
    set ring [lindex [ring_wait [list [ring_start $fields $all $preset $hold $window $vdd ring_steps $chains]] $window] 0]
    set results [dict get $ring results]

    # stage jitter
    set jitter [jitter $fields]

    # model
    parameters parameters.txt $vdd $buffers $jitter $fit $results
    icarus
    set checkMidpoints [lmap level $check {expr {$level * $vdd}}]
    set modelChecks [transfer $checkMidpoints]
    set coreChecks [lmap level $check {expr {1.0 / [dict get $results $level period]}}]
    set coreAll [lmap level $all {expr {1.0 / [dict get $results $level period]}}]

    puts [format "%-6s %-9s %9s %9s %12s %12s %9s" use level vin_v vls_v core_mhz model_mhz error_pct]
    set span [expr {[tcl::mathfunc::max {*}$coreAll] - [tcl::mathfunc::min {*}$coreAll]}]
    set modelAll [transfer [lmap level $all {expr {$level * $vdd}}]]
    foreach level $all core $coreAll value $modelAll {
        set use [expr {$level in $fit ? "fit" : "check"}]
        puts [format "%-6s %-9s %9.5f %9.5f %12.4f %12.4f %9.4f" $use $level \
            [dict get $results $level vin] [dict get $results $level vls] \
            [expr {$core / 1e6}] [expr {$value / 1e6}] [expr {100.0 * ($value - $core) / $span}]]
    }

    # transfer figures: agreement, then the model over seventeen steps
    figure transfer_error_pct [transfer::error_pct $modelChecks $coreChecks $coreAll]
    set steps {}
    for {set n 0} {$n <= 16} {incr n} {
        lappend steps [expr {(0.3 + 0.025 * $n) * $vdd}]
    }
    set line [transfer::figures [lmap midpoint $steps value [transfer $steps] {list $midpoint $value}] [expr {$vdd / 2.0}]]
    figure gain_mhz_per_v [dict get $line gain_mhz_per_v]
    figure offset_mhz [dict get $line offset_mhz]
    figure inl_pct [dict get $line inl_pct]
    set coreLine [transfer::figures [lmap level $all value $coreAll {list [expr {$level * $vdd}] $value}] [expr {$vdd / 2.0}]]
    figure core_inl_pct [dict get $coreLine inl_pct]
    figure core_span_mhz [expr {$span / 1e6}]

    # tone through the difference and the decimator
    set tone [expr {$tone_bin * $rate / $samples}]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 1}]
    set toneSeconds [vvp [list +parameters=parameters.txt +mode=tone +tone=$tone +amplitude=$amplitude \
        +samples=$samples +seed=$seed +output=samples.txt] samples.txt]
    set spectrum [spectrum::sndr [spectrum::read samples.txt] $rate $tone $band]
    figure sndr_db [dict get $spectrum sndr_db]
    figure tone_hz $tone
    figure record_samples $samples

    # blocks
    figure jitter_fs_estimate [expr {[dict get $jitter jitter] * 1e15}]
    figure stage_noise_mv_estimate [expr {[dict get $jitter noise] * 1e3}]
    figure crossing_slope_v_per_ns [expr {[dict get $jitter slope] * 1e-9}]
    figure input_gain [dict get $buffers input_gain]
    figure input_offset_mv [expr {[dict get $buffers input_offset] * 1e3}]
    figure input_nonlinearity_mv [expr {abs([dict get $buffers input_worst]) * 1e3}]
    figure level_offset_mv [expr {[dict get $buffers level_offset] * 1e3}]
    figure level_slope [dict get $buffers level_slope]

    # run times
    figure buffers_run_s [dict get $buffers seconds]
    figure ring_run_s [dict get $ring seconds]
    figure ring_cpu_s [dict get $ring cpu]
    figure noise_run_s [dict get $jitter seconds]
    figure tone_run_s $toneSeconds
}

# The study of the stepped run's time steps (study/model_steps.tcl) sources
# this file for its procedures alone.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model/run.tcl: $message"
        exit 1
    }
}

# ============================================================================
# run.tcl -- block runs at one corner, then the channel model
# ============================================================================

set root [pwd]
source [file join $root tools ring.tcl]
source [file join $root tools transfer.tcl]
source [file join $root tools spectrum.tcl]

namespace eval model {
    variable root $::root

    # ring runs: periods left out after the first p0 edge, periods measured
    variable skip    1
    variable periods 2

    # kick runs at the lowest input, five periods at the slowest corner
    variable first_stop 40e-9
    variable nodes {vleg ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8}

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
    puts [format "%-24s %8.1f s wall" [file tail $deck] $seconds]
    return $seconds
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

# Fit inputs: eight midpoints from 0.3 to 0.7 VDD in equal steps. Check
# inputs: the middle of each step, and a quarter step in from both ends,
# where a bow is steepest. All lie on the DC sweep's grid of 0.4/28 VDD.
proc model::inputs {} {
    set fit {}
    set check {}
    set step [expr {0.4 / 7}]
    for {set i 0} {$i < 8} {incr i} {
        lappend fit [format %.6f [expr {0.3 + $i * $step}]]
    }
    for {set i 0} {$i < 7} {incr i} {
        lappend check [format %.6f [expr {0.3 + ($i + 0.5) * $step}]]
    }
    set check [lsort -real [concat $check [format %.6f [expr {0.3 + 0.25 * $step}]] \
        [format %.6f [expr {0.7 - 0.25 * $step}]]]]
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

# DC sweep over every input of the ring runs (steps of 0.4/28 VDD), for the
# buffers' lines and the operating points that the ring runs start from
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

# Node voltage of the DC sweep at a bridge midpoint of the sweep
proc model::operating {sweep node bridge} {
    set index 0
    foreach value [wave::column $sweep bridge] {
        if {abs($value - $bridge) < 1e-5} {
            return [lindex [wave::column $sweep $node] $index]
        }
        incr index
    }
    error "the DC sweep has no point at $bridge V"
}

# One ngspice run over a list of inputs, each from its operating point with
# its control nodes raised by their kicks (a dict of node to volts)
proc model::ring_runs {fields levels stop name precharges sweep vdd} {
    variable skip
    variable periods
    set stop [format %.4g $stop]
    set block {}
    foreach level $levels {
        lappend block "* input $level VDD" "alterparam level = $level"
        dict for {node kick} $precharges {
            set start [expr {[operating $sweep $node [expr {$level * $vdd}]] + $kick}]
            lappend block "alterparam ic_$node = [format %.6f $start]"
        }
        lappend block reset "tran 10p $stop 0 10p" \
            "let vin = v(xdut.vin)" "let vls = v(xdut.vls)" "let vleg = v(xdut.xcore.vleg)"
        for {set k 1} {$k <= 8} {incr k} {
            lappend block "let ctl$k = v(xdut.xcore.ctl$k)"
        }
        lappend block "wrdata ring_$level.txt vin vls vleg ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15" \
            "rusage time" ""
    }
    set fields [dict merge $fields [dict create RUNS [join $block \n]]]
    set outputs [lmap level $levels {format ring_%s.txt $level}]
    set seconds [spice [deck ring_in_place.sp $name $fields] $outputs]
    set results {}
    foreach level $levels output $outputs {
        set table [wave::read $output]
        if {[lindex [dict get $table time] end] < $stop * (1 - 1e-6)} {
            error "$output ends at [lindex [dict get $table time] end] s, before $stop s"
        }
        if {[catch {ring::measure $table $skip $periods} result]} {
            error "$output: $result"
        }
        dict set result table $table
        dict set results $level $result
    }
    return [list $seconds $results]
}

# One ngspice run that holds the bridge at each input in rising order, the
# first for preset and every other for hold, and measures the spacings over
# the last window of each hold, once the buffers, ladder and leg filter have
# settled with the ring running. Returns {seconds results}, results a dict
# of input to spacings.
proc model::ring_steps {fields levels preset hold window vdd} {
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
    set fields [dict merge $fields [dict create \
        STEPS  [join $points " "] \
        LOWEST [lindex $levels 0] \
        WINDOW [format "pulse(0 1 %.6g 1n 1n %.6g %.6g)" $delay [expr {$window + 2e-9}] $hold] \
        STOP   [format %.6g $stop]]]
    set seconds [spice [deck ring_steps.sp ring_steps.sp $fields] ring_steps.txt]
    set table [wave::read ring_steps.txt]
    set results {}
    foreach level $levels end $ends {
        if {[catch {ring::spacings $table [expr {$end - $window}] $end} result]} {
            error "ring_steps.txt, input $level VDD: $result"
        }
        dict set results $level $result
    }
    return [list $seconds $results]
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

# Model against the core's settled transfer at nine inputs, 0.3 to 0.7 VDD,
# each held 200 ns and measured over its last 100 ns as in the INL bench
proc model::settled {fields vdd} {
    set levels [lmap n {0 1 2 3 4 5 6 7 8} {format %.3f [expr {0.3 + 0.05 * $n}]}]
    lassign [ring_steps $fields $levels 400e-9 200e-9 100e-9 $vdd] seconds results
    set core [lmap level $levels {expr {1.0 / [dict get $results $level period]}}]
    set model [transfer [lmap level $levels {expr {$level * $vdd}}]]
    puts [format "%-9s %12s %12s" level settled_mhz model_mhz]
    foreach level $levels value $core estimate $model {
        puts [format "%-9s %12.4f %12.4f" $level [expr {$value / 1e6}] [expr {$estimate / 1e6}]]
    }
    figure settled_error_pct [transfer::error_pct $model $core $core]
    figure settled_run_s $seconds
}

# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

proc model::main {} {
    variable root
    variable first_stop
    variable skip
    variable periods
    variable rate
    variable samples
    variable nodes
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

    # ring in place. Two runs at the lowest input find the kicks: one from
    # the operating point, one started above it by the first estimate. The
    # second run's period sets the stop time of every input.
    set all [lsort -real [concat $fit $check]]
    set lowest [lindex $all 0]
    set zero [dict create {*}[concat {*}[lmap node $nodes {list $node 0}]]]
    set sweep [dict get $buffers table]
    lassign [ring_runs $fields [list $lowest] $first_stop ring_kick.sp $zero $sweep $vdd] kickSeconds results
    set first [ring::kicks [dict get $results $lowest table] $nodes 1 3]
    file rename -force ring_$lowest.txt ring_kick.txt
    lassign [ring_runs $fields [list $lowest] $first_stop ring_refine.sp \
        [dict map {node value} $first {lindex $value 0}] $sweep $vdd] refineSeconds results
    set precharges [dict map {node value} [ring::refine [dict get $results $lowest table] $first $skip $periods] {
        lindex $value 0
    }]
    file rename -force ring_$lowest.txt ring_refine.txt
    set slowest [dict get $results $lowest]
    set stop [expr {[dict get $slowest start] + ($skip + $periods + 0.7) * [dict get $slowest period] + 0.5e-9}]
    lassign [ring_runs $fields $all $stop ring_in_place.sp $precharges $sweep $vdd] ringSeconds results
    puts [format "ring runs stop at %.1f ns; kicks in mV: %s" [expr {$stop * 1e9}] \
        [join [lmap {node kick} $precharges {format "%s %.2f" $node [expr {$kick * 1e3}]}] ", "]]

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
    settled $fields $vdd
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
    figure ring_run_s [expr {$kickSeconds + $refineSeconds + $ringSeconds}]
    figure noise_run_s [dict get $jitter seconds]
    figure tone_run_s $toneSeconds
}

if {[catch {model::main} message]} {
    puts stderr "model/run.tcl: $message"
    exit 1
}

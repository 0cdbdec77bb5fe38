# ============================================================================
# plot.tcl -- datasheet plots from sign-off runs
# ============================================================================
#
# Usage: tclsh tools/plot.tcl transfer RUN OUT.png
#        tclsh tools/plot.tcl spectrum RUN OUT.png
#
# RUN is a signoff output folder (build/signoff/orgringbridge). transfer
# reads the INL bench's step table of every corner, spectrum the model's
# decimated samples of the typical corner. The plot is drawn as ImageMagick vector
# graphics and rendered with convert.

namespace eval plot {
    variable font    /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
    variable colours {#1f4e9c #c0392b #27864a #8e44ad #d68910}
    variable corners {tt ss_cold ff_hot ff_cold}
}

# ----------------------------------------------------------------------------
# Input tables
# ----------------------------------------------------------------------------

# Rows of numbers under a header line that starts with the given word
proc plot::table {path header} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set rows {}
    set inside 0
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq $header} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {![string is double -strict [lindex $line 0]]} break
        lappend rows $line
    }
    close $handle
    if {[llength $rows] < 2} {
        error "$path: no table under '$header'"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Chart
# ----------------------------------------------------------------------------

proc plot::ticks {low high} {
    set raw [expr {($high - $low) / 5.0}]
    set power [expr {10 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} break
    }
    set values {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $step} \
            {set value [expr {$value + $step}]} {
        lappend values $value
    }
    return $values
}

# One panel: series is a list of {label points}, points a flat x y list
proc plot::panel {box title xlabel ylabel series} {
    variable font
    variable colours
    lassign $box left top width height
    set xs {}
    set ys {}
    foreach {label points} $series {
        foreach {x y} $points {
            lappend xs $x
            lappend ys $y
        }
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set ymin [tcl::mathfunc::min {*}$ys]
    set ymax [tcl::mathfunc::max {*}$ys]
    set margin [expr {0.05 * ($ymax - $ymin) + 1e-12}]
    set ymin [expr {$ymin - $margin}]
    set ymax [expr {$ymax + $margin}]
    set sx [expr {$width / ($xmax - $xmin)}]
    set sy [expr {$height / ($ymax - $ymin)}]

    set mvg {}
    lappend mvg "fill none stroke #000000 stroke-width 1 rectangle $left,$top [expr {$left + $width}],[expr {$top + $height}]"
    lappend mvg "fill #000000 stroke none font '$font' font-size 13"
    lappend mvg "text $left,[expr {$top - 8}] '$title'"
    lappend mvg "font-size 11"
    foreach value [ticks $xmin $xmax] {
        set x [expr {$left + ($value - $xmin) * $sx}]
        lappend mvg "text [expr {$x - 10}],[expr {$top + $height + 14}] '[format %.4g $value]'"
        lappend mvg "stroke #dddddd line $x,$top $x,[expr {$top + $height}] stroke none"
    }
    foreach value [ticks $ymin $ymax] {
        set y [expr {$top + $height - ($value - $ymin) * $sy}]
        lappend mvg "text [expr {$left - 42}],[expr {$y + 4}] '[format %.4g $value]'"
        lappend mvg "stroke #dddddd line $left,$y [expr {$left + $width}],$y stroke none"
    }
    lappend mvg "text [expr {$left + $width / 2 - 40}],[expr {$top + $height + 30}] '$xlabel'"
    lappend mvg "text [expr {$left - 42}],[expr {$top + $height + 30}] '$ylabel'"

    set index 0
    foreach {label points} $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set coordinates {}
        foreach {x y} $points {
            lappend coordinates [format %.1f,%.1f [expr {$left + ($x - $xmin) * $sx}] \
                [expr {$top + $height - ($y - $ymin) * $sy}]]
        }
        lappend mvg "fill none stroke $colour stroke-width 1.5 polyline [join $coordinates { }]"
        set ykey [expr {$top + 14 + 14 * $index}]
        lappend mvg "stroke $colour line [expr {$left + $width + 10}],[expr {$ykey - 4}] [expr {$left + $width + 30}],[expr {$ykey - 4}]"
        lappend mvg "fill #000000 stroke none text [expr {$left + $width + 34}],$ykey '$label'"
        incr index
    }
    return $mvg
}

proc plot::render {width height mvg out} {
    set path [file rootname $out].mvg
    set handle [open $path w]
    puts $handle "viewbox 0 0 $width $height"
    puts $handle "fill #ffffff rectangle 0,0 $width,$height"
    puts $handle [join $mvg \n]
    close $handle
    exec convert -density 96 mvg:$path $out
    file delete $path
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

# Ring frequency and INL error against the bridge midpoint, every corner
proc plot::transfer {run out} {
    variable corners
    set frequency {}
    set error {}
    foreach corner $corners {
        set rows [table [file join $run spec inl $corner post.log] step]
        set vdd [expr {[lindex $rows end 1] / 0.7}]
        set fpoints {}
        set epoints {}
        foreach row $rows {
            lassign $row step bridge vin mhz percent
            set share [expr {$bridge / $vdd}]
            lappend fpoints $share $mhz
            lappend epoints $share $percent
        }
        lappend frequency $corner $fpoints
        lappend error $corner $epoints
    }
    set mvg [panel {70 30 420 250} "Ring frequency (MHz), extracted core" \
        "bridge midpoint / VDD" "" $frequency]
    lappend mvg {*}[panel {70 360 420 250} "Error from the best-fit line (% of span)" \
        "bridge midpoint / VDD" "" $error]
    render 600 660 $mvg $out
}

# Samples, one a line, the value last
proc plot::samples {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set samples {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} continue
        if {![string is double -strict [lindex $line end]]} {
            close $handle
            error "$path: not a sample: $line"
        }
        lappend samples [lindex $line end]
    }
    close $handle
    if {[llength $samples] < 64} {
        error "$path: [llength $samples] samples"
    }
    return $samples
}

# Power of bins 1 to N/2 in dB from the largest, DFT without a window
proc plot::bins {samples} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set pi [expr {acos(-1)}]
    set powers {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        set re 0.0
        set im 0.0
        set index 0
        foreach value $samples {
            set angle [expr {2.0 * $pi * $bin * $index / $count}]
            set re [expr {$re + ($value - $mean) * cos($angle)}]
            set im [expr {$im - ($value - $mean) * sin($angle)}]
            incr index
        }
        lappend powers [expr {$re * $re + $im * $im + 1e-30}]
    }
    set peak [tcl::mathfunc::max {*}$powers]
    return [lmap power $powers {expr {10.0 * log10($power / $peak)}}]
}

# Output spectrum of the model at the typical corner, from the 200 kS/s
# samples of its coherent tone run
proc plot::spectrum {run out} {
    set samples [samples [file join $run spec model tt samples.txt]]
    set count [llength $samples]
    set points {}
    set bin 1
    foreach level [bins $samples] {
        lappend points [expr {200.0 * $bin / $count}] $level
        incr bin
    }
    set mvg [panel {70 30 420 250} "Output spectrum at tt, -6 dBFS tone (dB from the tone), model" \
        "frequency (kHz)" "" [list tt $points]]
    render 600 320 $mvg $out
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3 || [lindex $argv 0] ni {transfer spectrum}} {
        puts stderr "usage: tclsh tools/plot.tcl transfer|spectrum RUN OUT.png"
        exit 2
    }
    lassign $argv kind run out
    plot::$kind $run $out
}

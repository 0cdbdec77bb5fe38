# ============================================================================
# window.test -- tcltest cases of the window study tools
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file dirname [file normalize [info script]]]]
set root [file dirname $tests]
source [file join $root tools window.tcl]
source [file join $root study run.tcl]
set scratch [file join $root build tests window]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Record of p0 for a ring at the given frequency in each step, with the
# preset at the first one. Each edge is a 2 ps ramp through vdd/2.
proc record {path frequencies vdd} {
    set preset [dict get $window::timing preset]
    set step [dict get $window::timing step]
    set rows [list "time v(p0)"]
    set t 0.0
    set high 0
    set end [expr {$preset + [llength $frequencies] * $step + 20e-9}]
    while {$t < $end} {
        set index [expr {max(0, min([llength $frequencies] - 1, int(($t - $preset) / $step)))}]
        set half [expr {0.5 / [lindex $frequencies $index]}]
        lappend rows [format "%.6e %.4f" [expr {$t - 1e-12}] [expr {$high ? $vdd : 0.0}]]
        set high [expr {!$high}]
        lappend rows [format "%.6e %.4f" [expr {$t + 1e-12}] [expr {$high ? $vdd : 0.0}]]
        set t [expr {$t + $half}]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
}

# Frequencies at the 17 inputs: a line from low to high plus a bow of the
# given fraction of the span at mid-scale
proc transfer {low high bow} {
    lmap x $window::inputs {
        set u [expr {($x - 0.3) / 0.4}]
        expr {$low + ($high - $low) * ($u + 4 * $bow * $u * (1 - $u))}
    }
}

proc run {dir condition q r w frequencies {vdd 1.2}} {
    set folder [file join $dir [format core_%s_%.3f_%.3f_%.3f $condition $q $r $w]]
    file mkdir $folder
    set channel [open [file join $folder candidate.txt] w]
    puts $channel "condition vdd q r w\n$condition $vdd $q $r $w"
    close $channel
    record [file join $folder steps.txt] $frequencies $vdd
    return $folder
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

test rising-edges {rising crossings only, interpolated on the sample ramp} -body {
    set path [file join $scratch triangle.txt]
    set channel [open $path w]
    puts $channel "time v(p0)\n0 0\n1 1.0\n2 1.0\n3 0\n4 0\n5 1.0"
    close $channel
    window::rising $path 0.25
} -result {{0.25 4.25} 5}

test rising-garbled {a word in the record fails} -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel "time v(p0)\n0 0\n1 one\n2 0"
    close $channel
    window::rising $path 0.5
} -returnCodes error -match glob -result {*line 3: expected two numbers}

test rising-header {a record without its column names fails} -body {
    set path [file join $scratch noheader.txt]
    set channel [open $path w]
    puts $channel "0 0\n1 1"
    close $channel
    window::rising $path 0.5
} -returnCodes error -match glob -result {*must name time*}

test rising-missing {a missing record fails} -body {
    window::rising [file join $scratch none.txt] 0.5
} -returnCodes error -match glob -result {no record *}

test phase-uneven {phase is linear between edges of unequal spacing} -body {
    list [window::phase {0 1 3} 2.0] [window::phase {0 1 3} 0.5]
} -result {1.5 0.5}

test phase-outside {a time beyond the last edge is an error} -body {
    window::phase {0 1 2} 2.5
} -returnCodes error -match glob -result {no rising edges around*}

test phase-backward {carried on from the last period, the next one is not seen} -body {
    list [window::phase {0 1 3} 1.5 1] [window::phase {0 1 2 2.5} 2.0 1]
} -result {1.5 2.0}

test steps-known {two steps at 100 and 250 MHz read back in order} -body {
    set path [file join $scratch two.txt]
    record $path {100e6 250e6} 1.2
    lassign [window::rising $path 0.6] edges end
    lmap f [window::steps $edges $end [dict get $window::timing preset] 40e-9 2 25e-9] {format %.4f [expr {$f / 1e6}]}
} -result {100.0000 250.0000}

test steps-short {a record that ends before the last step fails} -body {
    set path [file join $scratch two.txt]
    lassign [window::rising $path 0.6] edges end
    window::steps $edges $end [dict get $window::timing preset] 40e-9 3 25e-9
} -returnCodes error -match glob -result {the record ends at * before step 3*}

test steps-slow {a window shorter than one period fails} -body {
    set path [file join $scratch slow.txt]
    record $path {30e6 30e6} 1.2
    lassign [window::rising $path 0.6] edges end
    window::steps $edges $end [dict get $window::timing preset] 40e-9 2 25e-9
} -returnCodes error -match glob -result {step 1: 0.75 cycles*}

# ----------------------------------------------------------------------------
# Best-fit line
# ----------------------------------------------------------------------------

# x^2 over 17 points on 0..1: the line is x - 0.15625, so the end points are
# 0.15625 off a span of 1
proc squares {sign} {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 16} {incr i} {
        set x [expr {$i / 16.0}]
        lappend xs $x
        lappend ys [expr {$sign * $x * $x}]
    }
    list $xs $ys
}

test fit-bow {a parabola gives 15.625% of span} -body {
    lassign [squares 1] xs ys
    format %.4f [dict get [window::fit $xs $ys] inl_pct]
} -result 15.6250

test fit-falling {a falling parabola gives the same INL and a negative slope} -body {
    lassign [squares -1] xs ys
    set result [window::fit $xs $ys]
    list [format %.4f [dict get $result inl_pct]] [format %.4f [dict get $result slope]]
} -result {15.6250 -1.0000}

test fit-sign {the error of a bowed-up middle is positive there} -body {
    lassign [squares -1] xs ys
    set errors [dict get [window::fit $xs $ys] errors]
    list [expr {[lindex $errors 8] > 0}] [expr {[lindex $errors 0] < 0}]
} -result {1 1}

test fit-line {a straight line has no INL, and the window is read off} -body {
    set result [window::fit {0.3 0.5 0.7} {2e8 4e8 6e8}]
    list [format %.6f [dict get $result inl_pct]] [expr {[dict get $result f_min] / 1e6}] \
         [expr {[dict get $result f_max] / 1e6}] [expr {[dict get $result f_span] / 1e6}]
} -result {0.000000 200.0 600.0 400.0}

test fit-flat {a frequency that never moves is an error} -body {
    window::fit {0.3 0.5 0.7} {2e8 2e8 2e8}
} -returnCodes error -result {the frequency does not move with the input}

# ----------------------------------------------------------------------------
# Worst case and ranking
# ----------------------------------------------------------------------------

proc result {inl low high} {
    dict create inl_pct $inl f_min $low f_max $high f_span [expr {$high - $low}]
}

test summary-order {worst INL, lowest f_min, highest f_max, smallest span in either order} -body {
    set a [result 0.3 150e6 200e6]
    set b [result 0.7 120e6 260e6]
    set c [result 0.5 180e6 190e6]
    list [window::summary [dict create x $a y $b z $c]] [window::summary [dict create z $c y $b x $a]]
} -result [lrepeat 2 {inl_pct 0.7 f_min 120000000.0 f_max 260000000.0 f_span 10000000.0}]

test summary-corners {a crossing counts for INL and window but not for the span} -body {
    set results [dict create tt [result 0.3 200e6 250e6] ss_hot_lv [result 0.6 110e6 130e6]]
    window::summary $results {tt ss_cold}
} -result {inl_pct 0.6 f_min 110000000.0 f_max 250000000.0 f_span 50000000.0}

proc candidates {} {
    dict create \
        {0.500 0.750 0.500} [dict create tt [result 0.4 150e6 190e6] ss_cold [result 0.6 110e6 140e6]] \
        {0.550 0.500 0.500} [dict create tt [result 0.3 170e6 230e6] ss_cold [result 0.7 120e6 170e6]] \
        {0.600 0.375 0.500} [dict create tt [result 0.9 200e6 280e6] ss_cold [result 0.5 150e6 210e6]] \
        {0.450 1.000 0.500} [dict create tt [result 0.2 120e6 200e6] ss_cold [result 0.3 90e6 140e6]] \
        {0.650 0.250 0.500} [dict create tt [result 0.2 250e6 330e6]]
}

test rank-span {eligible candidates rank by their smallest span} -body {
    lassign [window::rank [candidates] {tt ss_cold} 0.8 100e6 800e6] eligible others
    lmap row $eligible {lindex $row 0}
} -result {{0.550 0.500 0.500} {0.500 0.750 0.500}}

test rank-span-order {the ranking does not follow the order of the runs} -body {
    set reversed {}
    foreach key [lreverse [dict keys [candidates]]] {
        dict set reversed $key [dict get [candidates] $key]
    }
    lassign [window::rank $reversed {tt ss_cold} 0.8 100e6 800e6] eligible others
    lmap row $eligible {lindex $row 0}
} -result {{0.550 0.500 0.500} {0.500 0.750 0.500}}

test rank-excluded {INL over the limit, a slow ring and a missing corner exclude} -body {
    lassign [window::rank [candidates] {tt ss_cold} 0.8 100e6 800e6] eligible others
    lmap row $others {list [lindex $row 0] [lindex $row 2]}
} -result {{{0.650 0.250 0.500} ss_cold} {{0.450 1.000 0.500} {}} {{0.600 0.375 0.500} {}}}

test mismatch-worst {each group shows its worst seed whichever comes first} -body {
    window::mismatch [dict create {0.550 0.500 0.500} [dict create \
        tt [result 0.30 200e6 250e6] \
        tt:ladder:2 [result 0.55 200e6 250e6] tt:ladder:1 [result 0.41 200e6 250e6] \
        tt:starve:1 [result 0.72 200e6 250e6] tt:starve:2 [result 0.35 200e6 250e6]]]
} -match regexp -output {ladder\s+0.30\s+0.55  0.41 0.55\n.*starve\s+0.30\s+0.72  0.72 0.35\n}

test mismatch-ranked-apart {mismatch runs do not count as conditions of a candidate} -body {
    lassign [window::rank [dict create {0.550 0.500 0.500} [dict create \
        tt [result 0.30 200e6 250e6] tt:all:1 [result 1.9 200e6 250e6]]] {tt} 0.8 100e6 800e6] eligible
    llength $eligible
} -result 1

# ----------------------------------------------------------------------------
# Candidate cells
# ----------------------------------------------------------------------------

set ladder [slurp [file join $root cells ladder.spice]]
set cell [slurp [file join $root cells delay_cell.spice]]

test ladder-third {a top weight of one third puts two units in series} -body {
    regexp -all -inline -line {^XRc8\S*\s+\S+\s+\S+} [ladderVariant $ladder 0.333]
} -result {{XRc8_1 vin c8_1} {XRc8_2 c8_1 ctl8}}

test ladder-two-thirds {a top weight of two thirds puts two units in parallel} -body {
    regexp -all -inline -line {^XRc8\S*\s+\S+\s+\S+} [ladderVariant $ladder 0.667]
} -result {{XRc8_1 vin ctl8} {XRc8_2 vin ctl8}}

test ladder-half {a top weight of one half keeps the ladder as it is} -body {
    expr {[ladderVariant $ladder 0.5] eq $ladder}
} -result 1

test ladder-odd {a weight that units cannot make is refused} -body {
    ladderVariant $ladder 0.4
} -returnCodes error -result {top weight 0.4 is not 1/(1+n)}

test leg-width {a leg of one half of the 3.23 um main device is 1.62 um wide} -body {
    regexp -all -inline -line {^XMl[np].*pd=\S+} [legVariant $cell 0.5]
} -match glob -result {{XMln *w=1.62u *l=2u*as=0.5508p ad=0.5508p*ps=3.92u pd=3.92u} {XMlp *w=1.62u *l=2u*as=0.5508p ad=0.5508p*ps=3.92u pd=3.92u}}

test leg-missing {a cell without its legs is refused} -body {
    legVariant [regsub -all -line {^XMl[np].*$} $cell {}] 0.5
} -returnCodes error -result {delay cell: 0 leg devices, expected XMln and XMlp}

test quiet-others {devices outside the group lose their mismatch, comments stay} -body {
    set text "XMsn  t c vss vss sg13_lv_nmos w=4u l=2u   \$ main\nXMpn  o i vdd vdd sg13_lv_pmos w=4.4u l=0.13u\nX1 a b c delay_cell"
    split [quiet $text {^XM[sl]}] \n
} -result {{XMsn  t c vss vss sg13_lv_nmos w=4u l=2u   $ main} {XMpn  o i vdd vdd sg13_lv_pmos w=4.4u l=0.13u mm_ok=0} {X1 a b c delay_cell}}

test quiet-comment {mm_ok goes ahead of the comment} -body {
    quiet "XC8 ctl8 vss cap_cmim w=18u l=18u  \$ 0.5 pF" {^$}
} -result {XC8 ctl8 vss cap_cmim w=18u l=18u mm_ok=0  $ 0.5 pF}

test header-mismatch {a seed selects the mismatch sections and sets the seed} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /pdk
} -body {
    set text [header tt 1.2 3.3 27 typ 7]
    list [regexp {mos_tt_mismatch} $text] [regexp {res_typ_mismatch} $text] [regexp {seed=7 } $text] \
         [regexp {mismatch} [header tt 1.2 3.3 27 typ]]
} -cleanup {
    array set ::env $saved
} -result {1 1 1 0}

test main-seeds {mismatch runs without seeds are refused} -body {
    main {-mismatch ladder -core 0.575,0.5,0.5 tt}
} -returnCodes error -result {mismatch runs need -seeds}

test main-group {an unknown mismatch group is refused} -body {
    main {-mismatch buffers -seeds 1 -core 0.575,0.5,0.5 tt}
} -returnCodes error -match glob -result {no mismatch group buffers*}

test main-candidate {a candidate without its weight is refused} -body {
    main [list -out [file join $scratch refused] -core 0.575,0.5 tt]
} -returnCodes error -result {candidate '0.575,0.5' is not q,r,w}

test main-deck {a study deck that does not exist is refused} -body {
    main [list -out [file join $scratch refused] -deck none.sp tt]
} -returnCodes error -result {no deck study/none.sp}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc studyFolder {name} {
    global scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    foreach condition {tt ss_cold ff_hot ff_cold} low {180e6 110e6 200e6 350e6} {
        run $dir $condition 0.55 0.5 0.5 [transfer $low [expr {1.25 * $low}] 0.004]
        run $dir $condition 0.5 0.75 0.5 [transfer $low [expr {1.4 * $low}] 0.016]
    }
    return $dir
}

test command-choice {a complete folder picks the candidate within the limit} -body {
    set dir [studyFolder good]
    set output [exec tclsh [file join $root tools window.tcl] $dir]
    list [regexp {Chosen: vls/vdd = 0.550, leg ratio = 0.500, top weight = 0.500} $output] \
         [regexp -line {^tt\s+180.0\s+225.0\s+45.0\s+1.250\s+0.25} $output]
} -result {1 1}

test command-missing {a run without its record fails} -body {
    set dir [studyFolder missing]
    file delete [file join $dir core_ff_cold_0.550_0.500_0.500 steps.txt]
    exec tclsh [file join $root tools window.tcl] $dir
} -returnCodes error -match glob -result {*no record *core_ff_cold_0.550_0.500_0.500*steps.txt*}

test command-garbled {a candidate file with a word for a number fails} -body {
    set dir [studyFolder garbled]
    set channel [open [file join $dir core_tt_0.500_0.750_0.500 candidate.txt] w]
    puts $channel "condition vdd q r w\ntt 1.2 half 0.75 0.5"
    close $channel
    exec tclsh [file join $root tools window.tcl] $dir
} -returnCodes error -match glob -result {*'half' is not a number*}

test command-empty {a folder without runs fails} -body {
    file mkdir [file join $scratch empty]
    exec tclsh [file join $root tools window.tcl] [file join $scratch empty]
} -returnCodes error -match glob -result {*no core runs under*}

cleanupTests

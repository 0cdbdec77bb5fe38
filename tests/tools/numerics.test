# ============================================================================
# numerics.test -- tcltest cases of the INL deck study table
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools numerics.tcl]
set scratch [file join [file dirname $tools] build tests numerics]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Synthetic run folders
# ----------------------------------------------------------------------------

# One run as signoff sim leaves it: FOLDER/BENCH/CORNER with the deck, the
# ngspice log and the post-processor's figures. options is the deck's own
# .options line after the header's.
proc made {folder bench corner options step inl cpu {fmin 246.4} {fmax 294.1} {pace 0}} {
    global scratch
    set path [file join $scratch $folder $bench $corner]
    file mkdir $path
    set channel [open [file join $path run.sp] w]
    puts $channel "* run at $corner\n.option seed=1 method=gear reltol=1e-4\n.temp 27\n.param pace=$pace"
    puts $channel ".options $options\n.control\nsave p0\ntran $step 3.6u\n.endc\n.end"
    close $channel
    set channel [open [file join $path run.log] w]
    puts $channel "No. of Data Rows : 72207\nTotal analysis time (seconds) = $cpu\nNote: done"
    close $channel
    set channel [open [file join $path post.log] w]
    puts $channel "inl_pct = $inl\nf_min_mhz = $fmin\nf_max_mhz = $fmax\nf_span_mhz = [expr {$fmax - $fmin}]"
    close $channel
    return [file join $scratch $folder]
}

set trap "method=trap reltol=1e-3 trtol=7 klu"

# Reference steps of 20, 10 and 5 ps at every corner, where the INL moves by
# 0.05 and then 0.01 at tt, and a 50 ps and a gear candidate
proc study {folder {gear {0.90 0.43 0.30 0.47}} {gear_cpu {900 900 900 900}}} {
    global trap
    set corners {tt ss_cold ff_hot ff_cold}
    foreach corner $corners fine {0.875 0.410 0.290 0.460} {
        made $folder trap_20ps $corner $trap 20p [expr {$fine + 0.06}] 600
        made $folder trap_10ps $corner $trap 10p [expr {$fine + 0.01}] 1000
        made $folder trap_5ps  $corner $trap 5p  $fine 1800
        made $folder trap_50ps $corner $trap 50p [expr {$fine + 0.25}] 380
    }
    foreach corner $corners value $gear cpu $gear_cpu {
        made $folder gear_10ps $corner "method=gear reltol=1e-3 trtol=7 klu" 10p $value $cpu
    }
    return [file join $::scratch $folder]
}

proc analyse {folders} {
    set runs [numerics::collect $folders]
    set references [numerics::references $runs $numerics::defaults]
    list $references [numerics::settings $runs $references $numerics::defaults]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test numerics-1.1 {setting read from the deck's own options line and tran step} -body {
    set deck ".option seed=1 method=gear reltol=1e-4\n.options method=trap reltol=2e-3 klu\n.control\ntran 12.5p 3.6u\n.endc"
    set fields [numerics::setting $deck deck]
    list [dict get $fields method] [dict get $fields reltol] [dict get $fields trtol] \
        [dict get $fields step] [numerics::label $fields]
} -result {trap 2e-3 7 12.5 {trap 2e-3 7 12.5}}

test numerics-1.1b {window pacing read from its parameter and named in the label} -body {
    set deck ".param pace=6.5g\n.options method=trap reltol=1e-3 klu\n.control\ntran 50p 3.6u\n.endc"
    set fields [numerics::setting $deck deck]
    list [dict get $fields pace] [numerics::label $fields]
} -result {6500000000.0 {trap 1e-3 7 50 pace 6.5 GHz}}

test numerics-1.1c {no pacing when the parameter is 0} -body {
    set deck ".param pace=0\n.options method=trap reltol=1e-3 klu\n.control\ntran 20p 3.6u\n.endc"
    numerics::label [numerics::setting $deck deck]
} -result {trap 1e-3 7 20}

test numerics-1.2 {reference is the finest step, with its move from twice the step} -body {
    lassign [analyse [study known]] references settings
    set tt [dict get $references tt]
    list [dict get $tt reference step] [dict get $tt reference inl_pct] \
        [near [dict get $tt reference moved] -0.01 1e-9] [dict get $tt converged] \
        [llength [dict get $tt steps]] [dict get [lindex [dict get $tt steps] 0] moved]
} -result {5 0.875 1 1 4 {}}

test numerics-1.3 {distances, weighted CPU and the cheapest agreeing setting} -body {
    lassign [analyse [study known]] references settings
    set coarse [dict get $settings {trap 1e-3 7 50}]
    set twenty [dict get $settings {trap 1e-3 7 20}]
    set gear [dict get $settings {gear 1e-3 7 10}]
    list [near [dict get $coarse worst] 0.25 1e-9] [dict get $coarse agrees] \
        [near [dict get $twenty worst] 0.06 1e-9] [dict get $twenty agrees] \
        [near [dict get $twenty ci_cpu_min] [expr {14 * 600 / 60.0}] 1e-9] \
        [near [dict get $gear worst] 0.025 1e-9] [dict get $gear worst_corner] \
        [numerics::choose $settings]
} -result {1 0 1 1 1 1 tt {trap 1e-3 7 20}}

# The tt run counts eleven times: gear at 400 s at tt and 1000 s elsewhere
# (123.3 min) beats 20 ps (140 min), but at 1000 s at tt and 400 s elsewhere
# (203.3 min) it loses.
# A paced run of the reference setting is a candidate, never a reference
test numerics-1.4 {paced runs stay out of the reference chain} -body {
    set folder [study paced]
    foreach corner {tt ss_cold ff_hot ff_cold} {
        made paced trap_50ps_paced $corner $trap 50p 0.10 400 246.4 294.1 6.5g
    }
    lassign [analyse $folder] references settings
    list [llength [dict get $references tt steps]] [dict get $references tt reference inl_pct] \
        [dict get $settings {trap 1e-3 7 50 pace 6.5 GHz} agrees] [numerics::choose $settings]
} -result {4 0.875 0 {trap 1e-3 7 20}}

test numerics-2.1 {the cheapest setting, tt weighted: gear cheap at tt} -body {
    lassign [analyse [study cheap_a {0.90 0.43 0.30 0.47} {400 1000 1000 1000}]] references settings
    list [near [dict get $settings {gear 1e-3 7 10} ci_cpu_min] 123.333 0.05] [numerics::choose $settings]
} -result {1 {gear 1e-3 7 10}}

test numerics-2.2 {the cheapest setting, tt weighted: gear dear at tt} -body {
    lassign [analyse [study cheap_b {0.90 0.43 0.30 0.47} {1000 400 400 400}]] references settings
    list [near [dict get $settings {gear 1e-3 7 10} ci_cpu_min] 203.333 0.05] [numerics::choose $settings]
} -result {1 {trap 1e-3 7 20}}

# Gear 0.08 off at ss_cold and 0.02 at ff_cold, then the other way round
test numerics-2.3 {worst distance at the second corner} -body {
    lassign [analyse [study worst_a {0.875 0.49 0.29 0.48}]] references settings
    set gear [dict get $settings {gear 1e-3 7 10}]
    list [near [dict get $gear worst] 0.08 1e-9] [dict get $gear worst_corner]
} -result {1 ss_cold}

test numerics-2.4 {worst distance at the last corner} -body {
    lassign [analyse [study worst_b {0.875 0.43 0.29 0.54}]] references settings
    set gear [dict get $settings {gear 1e-3 7 10}]
    list [near [dict get $gear worst] 0.08 1e-9] [dict get $gear worst_corner]
} -result {1 ff_cold}

test numerics-2.5 {a negative distance past the limit does not agree} -body {
    lassign [analyse [study below {0.76 0.41 0.29 0.46}]] references settings
    set gear [dict get $settings {gear 1e-3 7 10}]
    list [near [dict get $gear worst] -0.115 1e-9] [dict get $gear agrees]
} -result {1 0}

# The reference is known only to its last move (0.01 here), so a distance of
# 0.095 is too far and one of 0.085 is not
test numerics-2.6 {a distance within the limit fails once the reference's move is added} -body {
    lassign [analyse [study bound_far {0.970 0.41 0.29 0.46}]] references settings
    set gear [dict get $settings {gear 1e-3 7 10}]
    list [near [dict get $gear worst] 0.095 1e-9] [near [dict get $gear worst_bound] 0.105 1e-9] \
        [dict get $gear agrees] [numerics::choose $settings]
} -result {1 1 0 {trap 1e-3 7 20}}

test numerics-2.7 {a distance with room for the reference's move agrees} -body {
    lassign [analyse [study bound_near {0.960 0.41 0.29 0.46} {100 100 100 100}]] references settings
    set gear [dict get $settings {gear 1e-3 7 10}]
    list [near [dict get $gear worst_bound] 0.095 1e-9] [dict get $gear agrees] [numerics::choose $settings]
} -result {1 1 {gear 1e-3 7 10}}

# Gear 0.06 off at tt and 0.05 at ff_cold; the reference moved 0.01 at tt and
# 0.025 at ff_cold, then the other way round
test numerics-2.8 {worst corner by the bound, the larger move at the last corner} -body {
    set folder [study move_a {0.935 0.41 0.29 0.51}]
    made move_a trap_10ps ff_cold $trap 10p 0.485 1000
    lassign [analyse $folder] references settings
    set gear [dict get $settings {gear 1e-3 7 10}]
    list [dict get $gear worst_corner] [near [dict get $gear worst] 0.05 1e-9] \
        [near [dict get $gear worst_bound] 0.075 1e-9]
} -result {ff_cold 1 1}

test numerics-2.9 {worst corner by the bound, the larger move at the first corner} -body {
    set folder [study move_b {0.925 0.41 0.29 0.52}]
    made move_b trap_10ps tt $trap 10p 0.900 1000
    lassign [analyse $folder] references settings
    set gear [dict get $settings {gear 1e-3 7 10}]
    list [dict get $gear worst_corner] [near [dict get $gear worst] 0.05 1e-9] \
        [near [dict get $gear worst_bound] 0.075 1e-9]
} -result {tt 1 1}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

proc fails {args} {
    global tools
    set code [catch {exec tclsh [file join $tools numerics.tcl] {*}$args 2>@1} output]
    list $code [expr {[string match "*numerics.tcl:*" $output] || [string match "*not converged*" $output]
        || [string match "*chosen = none*" $output]}]
}

test numerics-3.1 {missing folder} -body {
    fails [file join $scratch absent]
} -result {1 1}

test numerics-3.2 {missing post-processor figures} -body {
    set folder [study nopost]
    file delete [file join $folder trap_10ps ff_hot post.log]
    fails $folder
} -result {1 1}

test numerics-3.3 {garbled INL} -body {
    set folder [study garbled]
    made garbled trap_10ps ss_cold $trap 10p nan 1000
    fails $folder
} -result {1 1}

test numerics-3.4 {no CPU time in the log} -body {
    set folder [study nocpu]
    set path [file join $folder gear_10ps tt run.log]
    set channel [open $path w]
    puts $channel "No. of Data Rows : 72207"
    close $channel
    fails $folder
} -result {1 1}

test numerics-3.5 {no tran line in the deck} -body {
    set folder [study notran]
    set path [file join $folder trap_5ps tt run.sp]
    set channel [open $path w]
    puts $channel ".options $trap\n.end"
    close $channel
    fails $folder
} -result {1 1}

test numerics-3.5b {garbled pace} -body {
    set folder [study badpace]
    made badpace trap_5ps ss_cold $trap 5p 0.41 1800 246.4 294.1 fast
    fails $folder
} -result {1 1}

test numerics-3.6 {reference still moving at the finest step} -body {
    set folder [study moving]
    made moving trap_5ps ff_cold $trap 5p 0.43 1800
    fails $folder
} -result {1 1}

test numerics-3.7 {a corner missing from a setting keeps it from being chosen} -body {
    set folder [study partial {0.875 0.41 0.29 0.46} {100 100 100 100}]
    file delete -force [file join $folder gear_10ps ff_cold]
    lassign [analyse $folder] references settings
    list [dict get $settings {gear 1e-3 7 10} agrees] [dict get $settings {gear 1e-3 7 10} ci_cpu_min] \
        [numerics::choose $settings]
} -result {0 {} {trap 1e-3 7 20}}

test numerics-3.8 {the whole run prints the tables and the choice} -body {
    set output [exec tclsh [file join $tools numerics.tcl] [file join $scratch known]]
    list [regexp -line {^chosen = trap 1e-3 7 20$} $output] \
        [regexp -line {^tt\s+5\s+0\.875\s+246\.40\s+294\.10\s+1800\s+-0\.010$} $output]
} -result {1 1}

cleanupTests

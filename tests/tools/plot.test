# ============================================================================
# plot.test -- tcltest cases of the datasheet plot inputs
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools plot.tcl]
set scratch [file join [file dirname $tools] build tests plot]
file mkdir $scratch

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A tone in bin 8 of 128 samples and a second tone in bin 16, a hundredth of it
proc tones {first second} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < 128} {incr n} {
        lappend samples [expr {1000 + $first * sin(2 * $pi * 8 * $n / 128.0) \
            + $second * sin(2 * $pi * 16 * $n / 128.0)}]
    }
    return $samples
}

# ----------------------------------------------------------------------------
# Step tables
# ----------------------------------------------------------------------------

test table-known {rows under the header, up to the first other line} -body {
    plot::table [write known.log "noise\nstep a b\n1 0.36 235.0\n2 0.39 238.5\ninl_pct = 2\n"] step
} -result {{1 0.36 235.0} {2 0.39 238.5}}

test table-missing {a missing file fails} -body {
    plot::table [file join $scratch none.log] step
} -returnCodes error -match glob -result {no file *}

test table-garbled {a file with no table fails} -body {
    plot::table [write garbled.log "step a b\nnot a number\n"] step
} -returnCodes error -match glob -result {*no table under 'step'}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

test bins-known {the tone is 0 dB and a tone of a hundredth -40 dB} -body {
    set levels [plot::bins [tones 100.0 1.0]]
    list [format %.2f [lindex $levels 7]] [format %.2f [lindex $levels 15]] \
        [expr {[lindex $levels 11] < -200}]
} -result {0.00 -40.00 1}

test bins-swapped {the larger tone sets 0 dB in either order} -body {
    set levels [plot::bins [tones 1.0 100.0]]
    list [format %.2f [lindex $levels 7]] [format %.2f [lindex $levels 15]]
} -result {-40.00 0.00}

test samples-garbled {a sample that is not a number fails} -body {
    plot::samples [write garbled.txt "1\n2\nthree\n"]
} -returnCodes error -match glob -result {*not a sample: three}

test samples-short {a record of a few samples fails} -body {
    plot::samples [write short.txt "1\n2\n3\n"]
} -returnCodes error -match glob -result {*3 samples}

test samples-missing {a missing file fails} -body {
    plot::samples [file join $scratch none.txt]
} -returnCodes error -match glob -result {no file *}

cleanupTests

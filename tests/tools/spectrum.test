# ============================================================================
# spectrum.test -- tcltest cases of the SNDR measurement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools spectrum.tcl]
set scratch [file join [file dirname $tools] build tests spectrum]
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# 1024 samples at 200 kS/s, tone in bin 79 (15429.6875 Hz). tones is a list
# of {bin amplitude} pairs; offset is added and step, if not zero, rounds
# every sample to a multiple of it.
proc record {tones {offset 0.0} {step 0}} {
    set samples {}
    set pi 3.14159265358979
    for {set n 0} {$n < 1024} {incr n} {
        set value $offset
        foreach tone $tones {
            lassign $tone bin amplitude
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / 1024.0 + 0.3)}]
        }
        if {$step != 0} {
            set value [expr {$step * round($value / $step)}]
        }
        lappend samples $value
    }
    return $samples
}

proc sndr {samples} {
    dict get [spectrum::sndr $samples 200e3 15429.6875 50e3] sndr_db
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# Rounding to 10 bits over the full swing gives 6.02 * 10 + 1.76 dB over the
# Nyquist band, and 3 dB more over the half of it that is counted.
test sndr-1 {an ideal 10-bit sine is quantisation limited} -body {
    set value [sndr [record {{79 511.5}} 512.0 1.0]]
    near $value 65.0 1.5
} -result 1

test sndr-2 {a second harmonic 40 dB down gives 40 dB} -body {
    near [sndr [record {{79 1.0} {158 0.01}}]] 40.0 0.01
} -result 1

test sndr-3 {a harmonic 20 dB down gives 20 dB} -body {
    near [sndr [record {{79 1.0} {237 0.1}}]] 20.0 0.01
} -result 1

test sndr-4 {the DC bin is left out} -body {
    near [sndr [record {{79 1.0} {158 0.01}} 1000.0]] 40.0 0.01
} -result 1

test sndr-5 {a harmonic above 50 kHz is left out} -body {
    near [sndr [record {{79 1.0} {316 0.1} {200 0.001}}]] 60.0 0.01
} -result 1

test sndr-6 {tone bin and counted bins} -body {
    set result [spectrum::sndr [record {{79 1.0} {158 0.01}}] 200e3 15429.6875 50e3]
    list [dict get $result bin] [dict get $result bins]
} -result {79 256}

# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

test bad-1 {a tone that is not coherent fails} -body {
    spectrum::sndr [record {{79 1.0} {158 0.01}}] 200e3 15500 50e3
} -returnCodes error -match glob -result {*not a whole number}

test bad-2 {a record that is no power of two fails} -body {
    spectrum::sndr [lrange [record {{79 1.0} {158 0.01}}] 0 999] 200e3 15429.6875 50e3
} -returnCodes error -match glob -result {1000 samples*}

test bad-3 {a tone beyond the band fails} -body {
    spectrum::sndr [record {{79 1.0} {158 0.01}}] 200e3 61523.4375 50e3
} -returnCodes error -match glob -result {*outside the band*}

test bad-4 {a record with no tone fails} -body {
    spectrum::sndr [record {{158 0.01}}] 200e3 15429.6875 50e3
} -returnCodes error -match glob -result {no tone*}

test bad-5 {a missing file fails} -body {
    spectrum::read [file join $scratch none.txt]
} -returnCodes error -match glob -result {no sample file*}

test bad-6 {a garbled line fails} -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel "2849438\n28x4655\n2866099"
    close $channel
    spectrum::read $path
} -returnCodes error -match glob -result {*line 2: '28x4655' is not a number}

test bad-7 {a record read back gives the same figure} -body {
    set path [file join $scratch samples.txt]
    set channel [open $path w]
    puts $channel [join [record {{79 1000.0} {158 10.0}} 3e6] \n]
    close $channel
    near [sndr [spectrum::read $path]] 40.0 0.01
} -result 1

cleanupTests

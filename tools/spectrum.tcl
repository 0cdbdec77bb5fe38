# ============================================================================
# spectrum.tcl -- SNDR of a coherent tone record
# ============================================================================

package require math::fourier

namespace eval spectrum {}

# ----------------------------------------------------------------------------
# Record reader
# ----------------------------------------------------------------------------

# One number a line, blank lines allowed
proc spectrum::read {path} {
    if {![file readable $path]} {
        error "no sample file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set samples {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is double -strict $line]} {
            error "$path line $row: '$line' is not a number"
        }
        lappend samples $line
    }
    return $samples
}

# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

# samples at rate (Hz) hold a tone at tone (Hz) that fits a whole number of
# cycles into the record, whose length is a power of two. Bins 1 up to band
# (Hz) are counted; the tone's bin is the signal and every other one noise
# and distortion. The tone's bin must be the largest of them. Returns a dict of sndr_db, bin and bins (the last bin
# counted).
proc spectrum::sndr {samples rate tone band} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "$count samples, a power of two of at least 16 needed"
    }
    set exact [expr {double($tone) * $count / $rate}]
    set bin [expr {int(round($exact))}]
    if {abs($exact - $bin) > 1e-6} {
        error "the tone makes $exact cycles in the record, not a whole number"
    }
    set bins [expr {int(floor(double($band) * $count / $rate + 1e-9))}]
    if {$bins > $count / 2} {
        error "the band of $band Hz lies beyond half the rate of $rate Hz"
    }
    if {$bin < 1 || $bin > $bins} {
        error "the tone at $tone Hz lies outside the band of $band Hz"
    }

    set spectrum [math::fourier::dft $samples]
    set signal 0.0
    set noise 0.0
    set largest 0.0
    for {set k 1} {$k <= $bins} {incr k} {
        lassign [lindex $spectrum $k] re im
        set power [expr {$re * $re + $im * $im}]
        if {$k == $bin} {
            set signal $power
        } else {
            set noise [expr {$noise + $power}]
            set largest [expr {max($largest, $power)}]
        }
    }
    if {$signal <= $largest} {
        error "no tone in bin $bin, another bin in the band is as large"
    }
    if {$noise <= 0} {
        error "no noise in the band, so the record cannot be a measured one"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] bin $bin bins $bins]
}

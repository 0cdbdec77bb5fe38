# ============================================================================
# power.tcl -- channel power with the logic's clock-rate part
# ============================================================================
#
# Usage: tclsh tools/power.tcl RUN_LOG
#
# RUN_LOG is the log of benches/power.sp, which prints analog_mw,
# ring_logic_mw (the ring-rate flops as the kit's cells) and ring_mhz. The
# clock-rate part is a Liberty estimate: the synthesised logic runs in Icarus
# with its ring at ring_mhz, and OpenSTA takes each instance's power at the
# typical Liberty from that activity. The ring-side instances
# (tools/ring_side.tcl) are left out of it, because the deck simulates them.
# power_mw is the sum of the three parts.

source [file join [file dirname [info script]] ring_side.tcl]

namespace eval power {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable cycles 250
}

proc power::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc power::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Deck figures
# ----------------------------------------------------------------------------

proc power::deck_figures {text} {
    set found [dict create]
    foreach name {analog_mw ring_logic_mw ring_mhz} {
        set values [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $text]
        if {[llength $values] != 2} {
            error "the deck log holds [expr {[llength $values] / 2}] values of $name"
        }
        set value [lindex $values 1]
        if {![is_number $value] || $value <= 0 || $value > 1e6} {
            error "$name is '$value'"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

# ----------------------------------------------------------------------------
# Liberty estimate
# ----------------------------------------------------------------------------

# TEXT holds "unannotated N" and one "power NAME WATTS" line for each
# instance. Returns a dict: clock_w for the instances not in RING (SPICE
# names), ring_w for those in it, and count.
proc power::liberty_parts {text ring} {
    set unannotated {}
    set clock 0.0
    set ringWatts 0.0
    set count 0
    set seen [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            unannotated {
                set unannotated [lindex $words 1]
            }
            power {
                if {[llength $words] != 3 || ![is_number [lindex $words 2]] || [lindex $words 2] < 0} {
                    error "cannot read '$line'"
                }
                set name X[verilog_spice::spice_name [lindex $words 1]]
                if {[dict exists $seen $name]} {
                    error "instance $name twice"
                }
                dict set seen $name 1
                if {$name in $ring} {
                    set ringWatts [expr {$ringWatts + [lindex $words 2]}]
                } else {
                    set clock [expr {$clock + [lindex $words 2]}]
                }
                incr count
            }
        }
    }
    if {![string is integer -strict $unannotated]} {
        error "no activity annotation count"
    }
    if {$unannotated != 0} {
        error "$unannotated pins have no activity from the VCD"
    }
    if {$count == 0} {
        error "no instance power"
    }
    foreach name $ring {
        if {![dict exists $seen $name]} {
            error "ring-side $name has no power"
        }
    }
    return [dict create clock_w $clock ring_w $ringWatts count $count]
}

proc power::figures {deck parts} {
    set clock [expr {1000.0 * [dict get $parts clock_w]}]
    set lines {}
    lappend lines "clock-rate part: Liberty estimate (typical Liberty, Icarus activity, [dict get $parts count] instances)"
    lappend lines [format "clock_logic_liberty_mw = %.5f" $clock]
    lappend lines [format "ring_logic_liberty_mw = %.5f" [expr {1000.0 * [dict get $parts ring_w]}]]
    lappend lines [format "power_mw = %.5f" \
        [expr {[dict get $deck analog_mw] + [dict get $deck ring_logic_mw] + $clock}]]
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc power::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        puts stderr [read_text $log]
        error "[lindex $args 0] failed, see $log"
    }
}

proc power::activity {folder ring_ns} {
    variable root
    variable cycles
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set models [file join $kit verilog]
    set vvp [file join $folder power_tb.vvp]
    set vcd [file join $folder logic.vcd]
    run [file join $folder iverilog.log] iverilog -g2012 -s power_tb -o $vvp \
        [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v] \
        [file join $root build logic channel_logic.v] [file join $root benches power_tb.sv]
    run [file join $folder vvp.log] vvp -n $vvp +ring_ns=$ring_ns +cycles=$cycles +vcd=$vcd
    if {![file exists $vcd]} {
        error "no VCD from the activity run"
    }
    return $vcd
}

proc power::liberty {folder vcd} {
    variable root
    set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_typ_1p20V_25C.lib]
    set script [file join $folder liberty_power.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty $liberty" \
        "read_verilog [file join $root build logic channel_logic.v]" \
        "link_design channel_logic" \
        "create_clock -name clk -period 40 \[get_ports clk\]" \
        "read_vcd -scope power_tb/dut $vcd" \
        "report_activity_annotation" \
        "foreach instance \[get_cells *\] \{" \
        "    set watts \[lindex \[sta::instance_power \$instance \[sta::cmd_scene\]\] 3\]" \
        "    puts \"power \[get_full_name \$instance\] \$watts\"" \
        "\}"] "\n"]
    close $channel
    set log [file join $folder liberty_power.log]
    run $log sta -no_splash -exit $script
    return [read_text $log]
}

proc power::main {arguments} {
    variable root
    if {[llength $arguments] != 1} {
        error "usage: power.tcl RUN_LOG"
    }
    set runLog [lindex $arguments 0]
    set deck [deck_figures [read_text $runLog]]
    set folder [file dirname [file normalize $runLog]]

    set logic [file join $root build logic channel_logic.spice]
    set cells [verilog_spice::read_cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref \
        sg13g2_stdcell spice sg13g2_stdcell.spice]]
    set ring [ring_side::classify [ring_side::instances [read_text $logic] $cells channel_logic]]

    set vcd [activity $folder [expr {1000.0 / [dict get $deck ring_mhz]}]]
    set parts [liberty_parts [liberty $folder $vcd] $ring]
    puts [figures $deck $parts]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {power::main $argv} message]} {
        puts stderr "power.tcl: $message"
        exit 1
    }
}

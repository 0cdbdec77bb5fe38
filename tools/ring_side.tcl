# ============================================================================
# ring_side.tcl -- ring-rate cells of the logic as a SPICE subcircuit
# ============================================================================
#
# Usage: tclsh tools/ring_side.tcl LOGIC.spice CELLS.spice OUT.spice
#
# LOGIC.spice is the whole logic from verilog_spice.tcl. The ring side is
# every flop clocked from phase0 or phase8, directly or through ring-side
# cells, and every gate whose inputs all come from the ring side, rst_n or a
# rail. OUT.spice holds the kit's subcircuits of the cells it uses and the
# subcircuit ring_side (phase0 phase8 rst_n VDD VSS), with wire and pin
# loads on the nets that it drives.

source [file join [file dirname [info script]] verilog_spice.tcl]

namespace eval ring_side {
    variable outputs {Y X Q Q_N L_HI L_LO}
    variable ports   {phase0 phase8 rst_n}

    # About 35 um of Metal2 a net, the mean of the routed logic, at 0.1 fF/um
    variable wire_farads 4e-15
    # A D pin of sg13g2_dfrbpq_1 is 1.42 fF at typical
    variable pin_farads  1.5e-15
}

# ----------------------------------------------------------------------------
# Reading the logic
# ----------------------------------------------------------------------------

# Returns a dict of instance name to {type pins nodes}.
proc ring_side::instances {text cells top} {
    regsub -all {\n\+} $text { } text
    set found [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $top} {
            set inside 1
            continue
        }
        if {!$inside || $words eq {} || [string index $first 0] eq "*"} continue
        if {$first eq ".ends"} {
            set inside 2
            break
        }
        if {[string index $first 0] ne "x"} {
            error "cannot read '$line'"
        }
        set type [lindex $words end]
        if {![dict exists $cells $type]} {
            error "instance [lindex $words 0]: cell $type is not in the library"
        }
        set pins [dict get $cells $type]
        set nodes [lrange $words 1 end-1]
        if {[llength $nodes] != [llength $pins]} {
            error "instance [lindex $words 0]: [llength $nodes] nodes for [llength $pins] pins"
        }
        dict set found [lindex $words 0] [list $type $pins $nodes]
    }
    if {$inside != 2} {
        error "no complete subcircuit $top"
    }
    if {[dict size $found] == 0} {
        error "subcircuit $top has no instances"
    }
    return $found
}

# Splits the pins of one instance into inputs and outputs, rails left out.
proc ring_side::split_pins {pins nodes} {
    variable outputs
    set in {}
    set out {}
    foreach pin $pins node $nodes {
        if {$pin in {VDD VSS}} continue
        if {$pin in $outputs} {
            lappend out $pin $node
        } else {
            lappend in $pin $node
        }
    }
    return [list $in $out]
}

# ----------------------------------------------------------------------------
# Ring side
# ----------------------------------------------------------------------------

# Returns the names of the ring-side instances.
proc ring_side::classify {instances} {
    set ring [dict create phase0 1 phase8 1]
    set quiet [dict create rst_n 1 VDD 1 VSS 1]
    set chosen [dict create]

    set changed 1
    while {$changed} {
        set changed 0
        dict for {name instance} $instances {
            if {[dict exists $chosen $name]} continue
            lassign $instance type pins nodes
            lassign [split_pins $pins $nodes] in out
            if {[dict exists $in CLK]} {
                set take [dict exists $ring [dict get $in CLK]]
            } else {
                set take [expr {[dict size $in] > 0}]
                set any 0
                foreach node [dict values $in] {
                    if {[dict exists $ring $node]} {
                        set any 1
                    } elseif {![dict exists $quiet $node]} {
                        set take 0
                    }
                }
                set take [expr {$take && $any}]
            }
            if {$take} {
                dict set chosen $name 1
                foreach node [dict values $out] {
                    dict set ring $node 1
                }
                set changed 1
            }
        }
    }

    # tie cells that feed the ring side
    set needed [dict create]
    foreach name [dict keys $chosen] {
        lassign [dict get $instances $name] type pins nodes
        lassign [split_pins $pins $nodes] in out
        foreach node [dict values $in] {
            dict set needed $node 1
        }
    }
    dict for {name instance} $instances {
        lassign $instance type pins nodes
        lassign [split_pins $pins $nodes] in out
        if {[dict size $in] == 0 && [llength [lmap node [dict values $out] {
                expr {[dict exists $needed $node] ? $node : [continue]}}]]} {
            dict set chosen $name 1
            foreach node [dict values $out] {
                dict set ring $node 1
            }
        }
    }

    # every input of the ring side must come from it or from its ports
    foreach name [dict keys $chosen] {
        lassign [dict get $instances $name] type pins nodes
        lassign [split_pins $pins $nodes] in out
        dict for {pin node} $in {
            if {![dict exists $ring $node] && ![dict exists $quiet $node]} {
                error "ring-side $name reads $node ($pin) from the clock domain"
            }
        }
    }
    if {[dict size $chosen] == 0} {
        error "no cell is clocked from phase0 or phase8"
    }
    return [lsort [dict keys $chosen]]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Returns the kit's .subckt blocks of the given cells, as written there.
proc ring_side::cell_text {text types} {
    set lines [split $text "\n"]
    set blocks {}
    foreach type $types {
        set start -1
        set index 0
        foreach line $lines {
            if {[regexp -nocase "^\\.subckt\\s+(\\S+)" $line -> name] && $name eq $type} {
                set start $index
                break
            }
            incr index
        }
        set end [lsearch -start $start -regexp $lines {(?i)^\.ends}]
        if {$start < 0 || $end < 0} {
            error "no subcircuit $type in the cell library"
        }
        lappend blocks [join [lrange $lines $start $end] "\n"]
    }
    return [join $blocks "\n\n"]
}

proc ring_side::subcircuit {instances chosen} {
    variable ports
    variable wire_farads
    variable pin_farads

    set lines [list ".subckt ring_side [join $ports] VDD VSS"]
    set driven [dict create]
    foreach name $chosen {
        lassign [dict get $instances $name] type pins nodes
        lappend lines [verilog_spice::wrap "$name [join $nodes] $type"]
        lassign [split_pins $pins $nodes] in out
        foreach node [dict values $out] {
            dict set driven $node 0
        }
        foreach node [concat [dict values $in] [dict values $out]] {
            if {$node ni [concat $ports VDD VSS] && ![dict exists $driven $node]} {
                dict set driven $node 0
            }
        }
    }

    # pins of clock-domain cells on nets that the ring side drives
    dict for {name instance} $instances {
        if {$name in $chosen} continue
        lassign $instance type pins nodes
        lassign [split_pins $pins $nodes] in out
        foreach node [dict values $in] {
            if {[dict exists $driven $node]} {
                dict incr driven $node
            }
        }
    }

    lappend lines "" "* wire and clock-domain pin loads"
    foreach node [lsort [dict keys $driven]] {
        set farads [expr {$wire_farads + [dict get $driven $node] * $pin_farads}]
        lappend lines [format "XC%-24s %-22s VSS cparasitic c=%.2ff" $node $node [expr {$farads * 1e15}]]
    }
    lappend lines ".ends ring_side"
    return [join $lines "\n"]
}

proc ring_side::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: ring_side.tcl LOGIC.spice CELLS.spice OUT.spice"
    }
    lassign $arguments logic library output
    foreach path [list $logic $library] {
        if {![file readable $path]} {
            error "no file $path"
        }
    }
    set channel [open $logic r]
    set text [read $channel]
    close $channel
    set channel [open $library r]
    set library_text [read $channel]
    close $channel

    set cells [verilog_spice::read_cells $library]
    set instances [instances $text $cells channel_logic]
    set chosen [classify $instances]
    set types [lsort -unique [lmap name $chosen {lindex [dict get $instances $name] 0}]]

    set rule [string repeat = 76]
    set channel [open $output w]
    puts $channel "* $rule"
    puts $channel "* [file tail $output] -- ring-rate cells of the logic, generated"
    puts $channel "* $rule"
    puts $channel ""
    puts $channel "* Written by tools/ring_side.tcl from [file tail $logic]; the cell"
    puts $channel "* subcircuits are copied from [file tail $library]."
    puts $channel ""
    puts $channel [cell_text $library_text $types]
    puts $channel ""
    puts $channel [subcircuit $instances $chosen]
    close $channel
    puts "ring side: [llength $chosen] cells ([join $types {, }])"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ring_side::main $argv} message]} {
        puts stderr "ring_side.tcl: $message"
        exit 1
    }
}

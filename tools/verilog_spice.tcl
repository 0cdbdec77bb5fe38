# ============================================================================
# verilog_spice.tcl -- gate-level Verilog to a standard-cell SPICE subcircuit
# ============================================================================

# Usage: tclsh tools/verilog_spice.tcl NETLIST.v CELLS.spice TOP OUT.spice
#
# Cell pins are written in the order of the kit's .subckt lines, because
# Yosys writes them in Liberty order and a wrong order is a silent short.
# The subcircuit's ports are the module's ports, vectors from bit 0 up with
# the index appended (phase[3] becomes phase3), followed by VDD and VSS.

namespace eval verilog_spice {}

# ----------------------------------------------------------------------------
# Cell library
# ----------------------------------------------------------------------------

# Returns a dict of subcircuit name to its pin list.
proc verilog_spice::read_cells {path} {
    if {![file readable $path]} {
        error "no cell library $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    regsub -all {\n\+} $text { } text
    set cells [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt" || [llength $words] < 2} continue
        set pins {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} break
            lappend pins $word
        }
        dict set cells [lindex $words 1] $pins
    }
    if {[dict size $cells] == 0} {
        error "$path holds no .subckt"
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Verilog reader
# ----------------------------------------------------------------------------

proc verilog_spice::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=#]}
    set result {}
    foreach token [regexp -all -inline -- $pattern $text] {
        if {[string index $token 0] eq "\\"} {
            set token [string range $token 1 end]
        }
        lappend result $token
    }
    set stripped [regsub -all -- $pattern $text {}]
    if {[string trim $stripped] ne ""} {
        error "unexpected text '[string range [string trim $stripped] 0 20]'"
    }
    return $result
}

# Parses one module into a dict: ports (names in order), ranges (name to
# {msb lsb} of every declared vector), instances (list of {type name
# connections}, connections a list of pin and expression tokens) and assigns
# (list of {left right} token lists).
proc verilog_spice::parse {text top} {
    set tokens [tokens $text]
    set count [llength $tokens]
    set start [lsearch -exact $tokens module]
    while {$start >= 0 && [lindex $tokens [expr {$start + 1}]] ne $top} {
        set start [lsearch -exact -start [expr {$start + 1}] $tokens module]
    }
    if {$start < 0} {
        error "no module $top"
    }

    set i [expr {$start + 2}]
    set ports {}
    if {[lindex $tokens $i] eq "("} {
        incr i
        while {[lindex $tokens $i] ne ")"} {
            if {$i >= $count} {
                error "port list of $top is not closed"
            }
            if {[lindex $tokens $i] ne ","} {
                lappend ports [lindex $tokens $i]
            }
            incr i
        }
        incr i
    }
    if {[lindex $tokens $i] ne ";"} {
        error "module $top: ';' expected after the port list"
    }
    incr i

    set module [dict create ports $ports ranges {} directions {} instances {} assigns {}]
    while {1} {
        if {$i >= $count} {
            error "module $top has no endmodule"
        }
        set word [lindex $tokens $i]
        set end [lsearch -exact -start $i $tokens ";"]
        if {$word eq "endmodule"} {
            break
        }
        if {$end < 0} {
            error "module $top: statement at '$word' has no ';'"
        }
        set statement [lrange $tokens $i [expr {$end - 1}]]
        set i [expr {$end + 1}]

        switch -- $word {
            input - output - inout - wire - reg {
                set rest [lrange $statement 1 end]
                set range {}
                if {[lindex $rest 0] eq "\["} {
                    if {![regexp {^\[ (\d+) : (\d+) \]$} [join [lrange $rest 0 4]] -> msb lsb]} {
                        error "module $top: bad range in '[join $statement]'"
                    }
                    set range [list $msb $lsb]
                    set rest [lrange $rest 5 end]
                }
                foreach name $rest {
                    if {$name eq ","} continue
                    if {$range ne ""} {
                        dict set module ranges $name $range
                    }
                    if {$word in {input output inout}} {
                        dict set module directions $name $word
                    }
                }
            }
            assign {
                set equals [lsearch -exact $statement =]
                if {$equals < 2} {
                    error "module $top: bad assign '[join $statement]'"
                }
                dict lappend module assigns [list [lrange $statement 1 [expr {$equals - 1}]] \
                                                 [lrange $statement [expr {$equals + 1}] end]]
            }
            default {
                dict lappend module instances [instance $statement $top]
            }
        }
    }
    return $module
}

# A cell instance: TYPE NAME ( .PIN(EXPR), ... )
proc verilog_spice::instance {statement top} {
    lassign $statement type name open
    if {$open ne "(" || [lindex $statement end] ne ")"} {
        error "module $top: cannot read '[join [lrange $statement 0 5]]'"
    }
    set connections {}
    set body [lrange $statement 3 end-1]
    set j 0
    while {$j < [llength $body]} {
        if {[lindex $body $j] eq ","} {
            incr j
            continue
        }
        if {[lindex $body $j] ne "." || [lindex $body [expr {$j + 2}]] ne "("} {
            error "instance $name: only named connections are read"
        }
        set pin [lindex $body [expr {$j + 1}]]
        set depth 0
        set k [expr {$j + 2}]
        set expression {}
        while {$k < [llength $body]} {
            set token [lindex $body $k]
            if {$token eq "("} {incr depth}
            if {$token eq ")"} {incr depth -1}
            if {$depth == 0} break
            if {$depth > 1 || $token ne "("} {
                lappend expression $token
            }
            incr k
        }
        if {$depth != 0} {
            error "instance $name: pin $pin is not closed"
        }
        lappend connections $pin $expression
        set j [expr {$k + 1}]
    }
    return [list $type $name $connections]
}

# ----------------------------------------------------------------------------
# Bits and nets
# ----------------------------------------------------------------------------

# Expands an expression into single bits, most significant first. A bit is
# {name index} ({name {}} for a scalar) or {const 0|1}.
proc verilog_spice::bits {module tokens} {
    set result {}
    set k 0
    if {[lindex $tokens 0] eq "\{"} {
        if {[lindex $tokens end] ne "\}"} {
            error "unclosed concatenation '[join $tokens]'"
        }
        set tokens [lrange $tokens 1 end-1]
    }
    while {$k < [llength $tokens]} {
        set token [lindex $tokens $k]
        incr k
        if {$token eq ","} continue
        if {[regexp {^(\d+)'([bBhHdD])([0-9a-fA-F_]+)$} $token -> width base digits]} {
            set digits [string map {_ {}} $digits]
            set value [expr {[string tolower $base] eq "b" ? "0b$digits" : ([string tolower $base] eq "h" ? "0x$digits" : $digits)}]
            for {set b [expr {$width - 1}]} {$b >= 0} {incr b -1} {
                lappend result [list const [expr {($value >> $b) & 1}]]
            }
            continue
        }
        if {$token in {( ) [ ] \{ \} . , ; : = #} || [string is digit $token]} {
            error "cannot read '$token' in '[join $tokens]'"
        }
        set range [expr {[dict exists $module ranges $token] ? [dict get $module ranges $token] : {}}]
        if {[lindex $tokens $k] eq "\["} {
            set select [join [lrange $tokens $k [expr {$k + 4}]]]
            if {[regexp {^\[ (\d+) \]} $select -> index]} {
                set msb $index
                set lsb $index
                incr k 3
            } elseif {[regexp {^\[ (\d+) : (\d+) \]$} $select -> msb lsb]} {
                incr k 5
            } else {
                error "bad select on $token"
            }
            if {$range eq ""} {
                error "$token is not a declared vector"
            }
        } elseif {$range ne ""} {
            lassign $range msb lsb
        } else {
            lappend result [list $token {}]
            continue
        }
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set b $msb} {1} {incr b $step} {
            lappend result [list $token $b]
            if {$b == $lsb} break
        }
    }
    return $result
}

proc verilog_spice::find {parents key} {
    upvar 1 $parents parent
    while {[dict exists $parent $key] && [dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

# Returns the SPICE text of module TOP.
proc verilog_spice::convert {text cells top} {
    set module [parse $text $top]

    # port bits in order, bit 0 first
    set portNets {}
    foreach port [dict get $module ports] {
        if {![dict exists $module directions $port]} {
            error "port $port has no direction"
        }
        set portBits [lreverse [bits $module [list $port]]]
        foreach bit $portBits {
            lassign $bit name index
            set net [spice_name "$name$index"]
            if {[dict exists $portNets $bit] || $net in [dict values $portNets]} {
                error "port net $net is declared twice"
            }
            dict set portNets $bit $net
        }
    }

    # assigns join nets
    set parent [dict create]
    foreach assign [dict get $module assigns] {
        lassign $assign left right
        set text "[join $left] = [join $right]"
        set leftBits [bits $module $left]
        set rightBits [bits $module $right]
        if {[llength $leftBits] != [llength $rightBits]} {
            error "assign '$text' joins [llength $leftBits] bits to [llength $rightBits]"
        }
        foreach a $leftBits b $rightBits {
            if {"const" in [list [lindex $a 0] [lindex $b 0]]} {
                error "assign '$text' ties a net to a constant"
            }
            set a [find parent $a]
            set b [find parent $b]
            if {$a eq $b} continue
            if {[dict exists $portNets $a] && [dict exists $portNets $b]} {
                error "assign '$text' shorts two ports"
            }
            if {[dict exists $portNets $b]} {
                dict set parent $a $b
            } else {
                dict set parent $b $a
            }
        }
    }

    # instances
    set names [dict create]
    set used [dict create VDD supply VSS supply]
    foreach net [dict values $portNets] {
        dict set used $net port
    }
    set lines {}
    foreach instance [dict get $module instances] {
        lassign $instance type name connections
        if {![dict exists $cells $type]} {
            error "instance $name: cell $type is not in the library"
        }
        set pins [dict get $cells $type]
        foreach {pin expression} $connections {
            if {$pin ni $pins} {
                error "instance $name: $type has no pin $pin"
            }
        }
        set nodes {}
        foreach pin $pins {
            if {$pin in {VDD VSS}} {
                lappend nodes $pin
                continue
            }
            if {![dict exists $connections $pin] || [dict get $connections $pin] eq ""} {
                error "instance $name: pin $pin of $type is not connected"
            }
            set pinBits [bits $module [dict get $connections $pin]]
            if {[llength $pinBits] != 1} {
                error "instance $name: pin $pin takes [llength $pinBits] bits"
            }
            set bit [find parent [lindex $pinBits 0]]
            if {[lindex $bit 0] eq "const"} {
                lappend nodes [expr {[lindex $bit 1] ? "VDD" : "VSS"}]
            } elseif {[dict exists $portNets $bit]} {
                lappend nodes [dict get $portNets $bit]
            } else {
                if {![dict exists $names $bit]} {
                    lassign $bit base index
                    set net [spice_name [expr {$index eq "" ? $base : "${base}_$index"}]]
                    if {[dict exists $used $net]} {
                        error "net $net: two Verilog names give the same SPICE name"
                    }
                    dict set used $net $bit
                    dict set names $bit $net
                }
                lappend nodes [dict get $names $bit]
            }
        }
        set instanceName X[spice_name $name]
        if {[dict exists $used $instanceName]} {
            error "instance $instanceName is named twice"
        }
        dict set used $instanceName instance
        lappend lines [wrap "$instanceName [join $nodes] $type"]
    }
    if {$lines eq {}} {
        error "module $top has no cell instances"
    }

    set header [wrap ".subckt $top [join [dict values $portNets]] VDD VSS"]
    return [join [list $header {*}$lines ".ends $top"] "\n"]
}

proc verilog_spice::spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# Breaks a long card into continuation lines.
proc verilog_spice::wrap {card} {
    set lines {}
    set line ""
    foreach word [split $card " "] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc verilog_spice::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: verilog_spice.tcl NETLIST.v CELLS.spice TOP OUT.spice"
    }
    lassign $arguments netlist library top output
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel

    set body [convert $text [read_cells $library] $top]
    set rule [string repeat = 76]
    set channel [open $output w]
    puts $channel "* $rule"
    puts $channel "* [file tail $output] -- $top on the kit's standard cells"
    puts $channel "* $rule"
    puts $channel ""
    puts $channel $body
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog_spice::main $argv} message]} {
        puts stderr "verilog_spice.tcl: $message"
        exit 1
    }
}

# ============================================================================
# ring_side.test -- tcltest cases of the ring-side selection
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools ring_side.tcl]
set scratch [file join [file dirname $tools] build tests ring_side]
file mkdir $scratch

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Small library and logic
# ----------------------------------------------------------------------------

set library {* cells in the kit's pin order
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP1 L_HI VSS VDD VDD sg13_lv_pmos w=1.155u l=130.00n
.ends
}
set cells [verilog_spice::read_cells [write_file cells.spice $library]]

# Prescaler flop on phase0, an inverter feeding a ripple stage's clock, a
# copy on phase8, a gate of two ring nets, and a clk-domain sampler and gate.
set logic {* logic
.subckt channel_logic clk rst_n phase0 phase8 out VDD VSS
Xreset  ring_rst_n phase0 tie rst_n VDD VSS sg13g2_dfrbpq_1
Xtie    tie VDD VSS sg13g2_tiehi
Xgray   gray phase0 gray_n ring_rst_n VDD VSS sg13g2_dfrbpq_1
Xinv    gray_n gray VDD VSS sg13g2_inv_1
Xstage  count gray_n count_n ring_rst_n VDD VSS sg13g2_dfrbpq_1
Xinv2   count_n count VDD VSS sg13g2_inv_1
Xcopy   half phase8 gray ring_rst_n VDD VSS sg13g2_dfrbpq_1
Xboth   both gray half VDD VSS sg13g2_nand2_1
Xmeta   meta clk both rst_n VDD VSS sg13g2_dfrbpq_1
Xsync   out clk meta rst_n VDD VSS sg13g2_dfrbpq_1
Xmixed  mixed meta gray VDD VSS sg13g2_nand2_1
Xuse    used clk mixed
+ rst_n VDD VSS sg13g2_dfrbpq_1
.ends channel_logic
}

proc chosen {text} {
    global cells
    ring_side::classify [ring_side::instances $text $cells channel_logic]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test ring_side-1.1 {ring-clocked flops, their gates and the tie are chosen} -body {
    chosen $logic
} -result {Xboth Xcopy Xgray Xinv Xinv2 Xreset Xstage Xtie}

test ring_side-1.2 {a continuation line is read with its card} -body {
    lindex [dict get [ring_side::instances $logic $cells channel_logic] Xuse] 2
} -result {used clk mixed rst_n VDD VSS}

test ring_side-1.3 {the subcircuit loads each driven net, clk-domain pins included} -body {
    set instances [ring_side::instances $logic $cells channel_logic]
    set text [ring_side::subcircuit $instances [ring_side::classify $instances]]
    list [regexp -line {^XCboth\s+both\s+VSS cparasitic c=5\.50f$} $text] \
        [regexp -line {^XCgray\s+gray\s+VSS cparasitic c=5\.50f$} $text] \
        [regexp -line {^XCcount\s+count\s+VSS cparasitic c=4\.00f$} $text] \
        [regexp -line {^\.subckt ring_side phase0 phase8 rst_n VDD VSS$} $text] \
        [regexp {Xmeta|Xsync|Xmixed|XCmeta} $text]
} -result {1 1 1 1 0}

test ring_side-1.4 {the kit's subcircuits are copied whole} -body {
    ring_side::cell_text $library {sg13g2_tiehi sg13g2_inv_1}
} -result {.subckt sg13g2_tiehi L_HI VDD VSS
XP1 L_HI VSS VDD VDD sg13_lv_pmos w=1.155u l=130.00n
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends}

test ring_side-1.5 {the whole run writes cells and subcircuit} -body {
    set out [file join $scratch ring_side.spice]
    exec tclsh [file join $tools ring_side.tcl] [write_file logic.spice $logic] \
        [file join $scratch cells.spice] $out
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^\.subckt } $text] [regexp -all -line {^X\S+ .* sg13g2_} $text]
} -result {5 8}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test ring_side-2.1 {a ring flop fed from the clock domain} -body {
    chosen [string map {"Xcopy   half phase8 gray" "Xcopy   half phase8 meta"} $logic]
} -returnCodes error -result {ring-side Xcopy reads meta (D) from the clock domain}

test ring_side-2.2 {no flop on the ring} -body {
    chosen [string map {phase0 clk phase8 clk} $logic]
} -returnCodes error -result {no cell is clocked from phase0 or phase8}

proc fails {args} {
    global tools
    set code [catch {exec tclsh [file join $tools ring_side.tcl] {*}$args 2>@1} output]
    list $code [string match "*ring_side.tcl:*" $output]
}

test ring_side-2.3 {missing logic netlist} -body {
    fails [file join $scratch absent.spice] [file join $scratch cells.spice] [file join $scratch out.spice]
} -result {1 1}

test ring_side-2.4 {unknown cell} -body {
    fails [write_file unknown.spice [string map {sg13g2_nand2_1 sg13g2_nor9_1} $logic]] \
        [file join $scratch cells.spice] [file join $scratch out.spice]
} -result {1 1}

test ring_side-2.5 {node count that does not fit the cell} -body {
    fails [write_file short.spice [string map {"Xinv    gray_n gray VDD VSS" "Xinv    gray_n VDD VSS"} $logic]] \
        [file join $scratch cells.spice] [file join $scratch out.spice]
} -result {1 1}

test ring_side-2.6 {subcircuit without its end} -body {
    fails [write_file open.spice [string map {".ends channel_logic" ""} $logic]] \
        [file join $scratch cells.spice] [file join $scratch out.spice]
} -result {1 1}

cleanupTests

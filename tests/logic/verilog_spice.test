# ============================================================================
# verilog_spice.test -- tcltest cases of the gate netlist converter
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set tools [file normalize [file join [file dirname [info script]] .. .. tools]]
source [file join $tools verilog_spice.tcl]
set scratch [file join [file dirname $tools] build tests verilog_spice]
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
# Small library and netlist
# ----------------------------------------------------------------------------

# Output pins first, as in the kit, so that Liberty order differs.
set library {* two cells
.subckt nor2 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.SUBCKT dff Q CLK D
+ RESET_B VDD VSS
.ends
.subckt tie L_HI VDD VSS w=1u
.ends
}
set cells [verilog_spice::read_cells [write_file cells.spice $library]]

set netlist {/* Generated */
module pair(clk, rst_n, data, result, flag);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] data;
  wire [1:0] data;
  output [1:0] result;
  output flag;
  wire _1_;
  wire [1:0] \inner.q ;
  nor2 _10_ (
    .B(data[1]),
    .Y(_1_),
    .A(data[0])
  );
  dff \inner.q_reg[0]$_DFF_PN0_  (
    .RESET_B(rst_n),
    .D(_1_),
    .CLK(clk),
    .Q(\inner.q [0])
  );
  dff _12_ (
    .CLK(clk),
    .D(\inner.q [0]),
    .Q(\inner.q [1]),
    .RESET_B(1'h1)
  );
  nor2 _13_ (
    .A(\inner.q [1]),
    .B(\inner.q [0]),
    .Y(flag)
  );
  assign result = \inner.q ;
endmodule
}

set expected {.subckt pair clk rst_n data0 data1 result0 result1 flag VDD VSS
X_10_ _1_ data0 data1 VDD VSS nor2
Xinner_q_reg_0___DFF_PN0_ result0 clk _1_ rst_n VDD VSS dff
X_12_ result1 clk result0 VDD VDD VSS dff
X_13_ flag result1 result0 VDD VSS nor2
.ends pair}

# ----------------------------------------------------------------------------
# Library reader
# ----------------------------------------------------------------------------

test cells-1 {pins in subcircuit order, continuation joined, parameters dropped} -body {
    list [dict get $cells nor2] [dict get $cells dff] [dict get $cells tie]
} -result {{Y A B VDD VSS} {Q CLK D RESET_B VDD VSS} {L_HI VDD VSS}}

test cells-2 {the kit's flop and and-or-invert keep their order} -body {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set kitCells [verilog_spice::read_cells $kit]
    list [dict get $kitCells sg13g2_dfrbpq_1] [dict get $kitCells sg13g2_o21ai_1]
} -result {{Q CLK D RESET_B VDD VSS} {Y A1 A2 B1 VDD VSS}}

test cells-3 {a missing library fails} -body {
    verilog_spice::read_cells [file join $scratch none.spice]
} -returnCodes error -match glob -result {no cell library *}

test cells-4 {a file without subcircuits fails} -body {
    verilog_spice::read_cells [write_file empty.spice "* nothing\nR1 a b 1k\n"]
} -returnCodes error -match glob -result {*holds no .subckt}

# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

test convert-1 {known netlist: pin order, port bits, aliases and a constant} -body {
    verilog_spice::convert $netlist $cells pair
} -result $expected

test convert-2 {pins given in library order give the same text} -body {
    set reordered [string map [list \
        ".B(data\[1\]),\n    .Y(_1_),\n    .A(data\[0\])" \
        ".Y(_1_),\n    .A(data\[0\]),\n    .B(data\[1\])"] $netlist]
    expr {$reordered ne $netlist && [verilog_spice::convert $reordered $cells pair] eq $expected}
} -result 1

test convert-3 {swapped inputs of a cell show in the output} -body {
    set swapped [string map [list {.B(data[1])} {.B(data[0])} {.A(data[0])} {.A(data[1])}] $netlist]
    lindex [split [verilog_spice::convert $swapped $cells pair] "\n"] 1
} -result {X_10_ _1_ data1 data0 VDD VSS nor2}

test convert-4 {a vector slice assigned in either direction joins bit by bit} -body {
    set sliced [string map [list {assign result = \inner.q ;} {assign \inner.q [1:0] = result[1:0];}] $netlist]
    verilog_spice::convert $sliced $cells pair
} -result $expected

test convert-5 {unknown cell fails} -body {
    verilog_spice::convert [string map {"nor2 _10_" "nand2 _10_"} $netlist] $cells pair
} -returnCodes error -result {instance _10_: cell nand2 is not in the library}

test convert-6 {unknown pin fails} -body {
    verilog_spice::convert [string map {".B(data" ".C(data"} $netlist] $cells pair
} -returnCodes error -result {instance _10_: nor2 has no pin C}

test convert-7 {unconnected pin fails} -body {
    verilog_spice::convert [string map [list ".RESET_B(1'h1)" ".RESET_B()"] $netlist] $cells pair
} -returnCodes error -result {instance _12_: pin RESET_B of dff is not connected}

test convert-8 {two ports joined by an assign fail} -body {
    verilog_spice::convert [string map [list {assign result = \inner.q ;} {assign flag = clk;}] $netlist] $cells pair
} -returnCodes error -result {assign 'flag = clk' shorts two ports}

test convert-9 {an assign of unequal widths fails} -body {
    verilog_spice::convert [string map [list {assign result = \inner.q ;} {assign result = _1_;}] $netlist] $cells pair
} -returnCodes error -result {assign 'result = _1_' joins 2 bits to 1}

test convert-10 {a missing module fails} -body {
    verilog_spice::convert $netlist $cells other
} -returnCodes error -result {no module other}

test convert-11 {garbled text fails} -body {
    verilog_spice::convert [string map {"endmodule" "endmodule ?"} $netlist] $cells pair
} -returnCodes error -match glob -result {unexpected text*}

test convert-12 {a truncated netlist fails} -body {
    verilog_spice::convert [string range $netlist 0 [string first "dff _12_" $netlist]] $cells pair
} -returnCodes error -match glob -result {module pair*}

test convert-13 {a module without cells fails} -body {
    verilog_spice::convert "module empty(a);\n  input a;\nendmodule\n" $cells empty
} -returnCodes error -result {module empty has no cell instances}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test main-1 {writes the subcircuit under a banner} -body {
    set out [file join $scratch pair.spice]
    file delete $out
    exec tclsh [file join $tools verilog_spice.tcl] [write_file pair.v $netlist] \
        [file join $scratch cells.spice] pair $out
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list [string match "* ====*\n* pair.spice -- *" $text] [string trim [lindex [split $text =] end]]
} -result [list 1 $expected]

test main-2 {a missing netlist exits non-zero} -body {
    list [catch {exec tclsh [file join $tools verilog_spice.tcl] [file join $scratch none.v] \
        [file join $scratch cells.spice] pair [file join $scratch none.spice]} message] $message
} -match glob -result {1 {verilog_spice.tcl: no netlist */none.v}}

test main-3 {a wrong argument count exits non-zero} -body {
    catch {exec tclsh [file join $tools verilog_spice.tcl] only.v}
} -result 1

cleanupTests

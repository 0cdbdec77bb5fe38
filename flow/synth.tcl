# ============================================================================
# synth.tcl -- channel logic to the kit's standard cells
# ============================================================================

# Run from the project root as: TMPDIR=/tmp yosys -c flow/synth.tcl

set top     channel_logic
set kit     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cells   [file join $kit spice sg13g2_stdcell.spice]
set output  [file join build logic]

set sources [lsort [glob rtl/*.sv]]
set sources [lsearch -all -inline -not -exact $sources rtl/cosim_top.sv]
file mkdir $output

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# The clock-to-output delays in the RTL are for simulation only.
yosys read_slang --ignore-timing {*}$sources --top $top
yosys read_liberty -lib $liberty
yosys synth -flatten -top $top

# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# A port driven straight from another port or a constant needs a cell of
# its own, because a SPICE subcircuit cannot join two of its ports.
yosys insbuf -buf sg13g2_buf_1 A X x:*
yosys check -assert
yosys tee -o [file join $output $top.stat] stat -liberty $liberty

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

yosys write_verilog -noattr [file join $output $top.v]
exec tclsh tools/verilog_spice.tcl [file join $output $top.v] $cells $top \
    [file join $output $top.spice] >@ stdout 2>@ stderr

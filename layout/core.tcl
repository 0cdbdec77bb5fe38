# ============================================================================
# core.tcl -- Magic drawing of the ladder, ring and decoupling
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Transistors of cells/delay_cell.spice and cells/phase_buffer.spice, total
# width and length in um. The p half of the delay cell mirrors the n half.
#          kind   w      l      fingers
set mos {
    Mpn    pmos   4.68   0.13   2
    Mcn    pmos   1.19   0.13   1
    Mnn    nmos   5.61   0.13   2
    Msn    nmos   3.23   2.0    1
    Mln    nmos   1.62   2.0    1
    Mp1    pmos   0.3    0.13   1
    Mn1    nmos   0.15   0.13   1
    Mp2    pmos   1.2    0.13   1
    Mn2    nmos   0.6    0.13   1
}

# rppd unit of cells/ladder.spice and of the leg filter in cells/core.spice
set unit_w 1.0
set unit_l 77.0

# cmim of cells/core.spice, square, side in um, and their places in rows
# from the bottom up by the net of the top plate
set node_side 18.0
set leg_side  26.0
set cap_rows {
    {ctl1 ctl2 ctl3}
    {ctl4 ctl5 ctl6}
    {ctl7 ctl8 vleg}
}

# Unit row from left to right, with the nets at the top and bottom ends. The
# two units of each shunt lie mirrored about the middle of the row, so both
# share one centroid, and the series units and the leg filter's unit fill the
# middle. The shunt at ctl7 is one unit in parallel with a branch of two in
# series: the branch's units lie mirrored like the other shunts, and the
# single unit sits beside the leg filter's unit in the middle. Dummies fill
# the two places that the earlier shunt of five units held, so every unit
# keeps its place, and the dummies end on vls at both ends.
#          top    bottom
set row {
    dummy  vls    vls
    Rt1a   ctl1   t1
    Rs1a   ctl1   s1
    Rs2a   s2     ctl2
    Rs3a   ctl3   s3
    Rs4a   s4     ctl4
    Rs5a   ctl5   s5
    Rs6a   s6     ctl6
    Rs7c   s7     ctl7
    Rs8a   s8     ctl8
    Rc8    vin    ctl8
    Rc7    ctl7   ctl8
    Rc6    ctl7   ctl6
    Rc5    ctl5   ctl6
    dummy  vls    vls
    Rs7a   ctl7   vls
    Rg     vls    vleg
    dummy  vls    vls
    Rc4    ctl5   ctl4
    Rc3    ctl3   ctl4
    Rc2    ctl3   ctl2
    Rc1    ctl1   ctl2
    Rs8b   s8     vls
    Rs7d   s7     vls
    Rs6b   s6     vls
    Rs5b   vls    s5
    Rs4b   s4     vls
    Rs3b   vls    s3
    Rs2b   s2     vls
    Rs1b   vls    s1
    Rt1b   vls    t1
    dummy  vls    vls
}

# Tracks above the row (outwards) and below it, down to the ring
set top_tracks    {s8 s7 s6 s4 s2 ctl1 ctl3 ctl5 ctl7 vls vin}
set bottom_tracks {t1 s1 s3 s5 vls ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 vleg vss}

# Ring order along the row, folded so that every stage drives a stage at
# most two places away, and the lanes of each stage's outputs a and b. The
# a nodes run on the lower four lanes and the b nodes on the upper four, so
# that no node runs beside its complement.
set order {1 8 2 7 3 6 4 5}
set lanes {1 {0 4} 2 {1 5} 3 {0 4} 4 {1 5} 5 {2 6} 6 {3 7} 7 {2 6} 8 {3 7}}

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------

set grid        0.005
set unit_space  0.48   ;# rppd spacing of the kit's arrays
set column_gap  0.6
set slice_edge  0.5
set track_pitch 0.5
set lane_pitch  1.8
set track_width 0.2
set chan_pitch  0.6
set chan_width  0.3
set wire_width  0.3
set tap_gap     0.6

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# A box of half sizes dx, dy about a point. The centre is snapped first, so
# that a via keeps its exact size.
proc square {layer x y dx {dy ""}} {
    if {$dy eq ""} {
        set dy $dx
    }
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Horizontal and vertical wires between via centres, with an end cap
proc hwire {layer width y x1 x2} {
    set half [expr {$width / 2.0}]
    set y [snap $y]
    rect $layer [expr {[snap [expr {min($x1, $x2)}]] - 0.15}] [expr {$y - $half}] \
        [expr {[snap [expr {max($x1, $x2)}]] + 0.15}] [expr {$y + $half}]
}

proc vwire {layer width x y1 y2} {
    set half [expr {$width / 2.0}]
    set x [snap $x]
    rect $layer [expr {$x - $half}] [expr {[snap [expr {min($y1, $y2)}]] - 0.15}] \
        [expr {$x + $half}] [expr {[snap [expr {max($y1, $y2)}]] + 0.15}]
}

# Vias from metal lower to metal upper, landing pads big enough for the
# minimum area of the metals in between, drawn along x or y
proc stack {x y lower upper {along y}} {
    for {set level $lower} {$level <= $upper} {incr level} {
        if {$level > $lower && $level < $upper && $along eq "x"} {
            square m$level $x $y 0.3 0.15
        } elseif {$level > $lower && $level < $upper} {
            square m$level $x $y 0.15 0.3
        } else {
            square m$level $x $y 0.15
        }
    }
    for {set level $lower} {$level < $upper} {incr level} {
        square via$level $x $y 0.1
    }
}

proc label_on {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

proc port_on {name layer x y} {
    label_on $name $layer $x $y
    select area label
    port make
    select clear
}

# Substrate (p) and well (n) tap strips along x centred on y, and rings of
# them on centre lines. The diffusion of a strip may stop short of its metal.
array set tap {p {psd psc} n {nsd nsc}}

proc tap_strip {kind x1 x2 y {inset 0}} {
    lassign $::tap($kind) diffusion contact
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    set x1 [expr {$x1 + $inset}]
    set x2 [expr {$x2 - $inset}]
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
}

proc tap_ring {kind x1 y1 x2 y2} {
    lassign $::tap($kind) diffusion contact
    tap_strip $kind $x1 $x2 $y1
    tap_strip $kind $x1 $x2 $y2
    foreach x [list $x1 $x2] {
        rect $diffusion [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        rect m1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.5}] [expr {$x + 0.08}] [expr {$y2 - 0.5}]
    }
}

# ----------------------------------------------------------------------------
# Device cells from the kit's generators
# ----------------------------------------------------------------------------

proc generate {cell generator parameters} {
    set defaults [sg13g2::${generator}_defaults]
    cellname create $cell
    pushstack $cell
    sg13g2::${generator}_draw [dict merge $defaults $parameters]
    popstack
}

# Extent of some layers in a device cell
proc extent {cell layers} {
    load $cell
    select top cell
    set bbox [box values]
    box values {*}$bbox
    select area $layers
    set found [select bbox]
    select clear
    return $found
}

# A transistor with its gate contacts on one side, and its outline: contact
# columns and gate pads in the cell's own coordinates. The generator puts its
# drain on the outer columns. A device of two fingers is used the other way
# round, so that its drain is the one middle column and carries the Via1.
proc transistor {cell kind w l fingers gate} {
    global shape
    set inner [expr {$fingers % 2 == 0}]
    generate $cell sg13_lv_$kind [dict create \
        w [snap [expr {$w / $fingers}]] l $l nf $fingers \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] \
        viagate 0 viasrc [expr {$inner ? 100 : 0}] viadrn [expr {$inner ? 0 : 100}] \
        conn_gates [expr {$fingers > 1}] doports 0]
    load $cell
    select top cell
    set bbox [box values]
    set contact [expr {$kind eq "pmos" ? "pdc" : "ndc"}]
    set shape($cell) [dict create bbox $bbox fingers $fingers \
        contacts [extent $cell $contact] pads [extent $cell pc]]
}

# Place a transistor, turned over left to right with orient h, so that its
# contact columns are centred on x and their bottom or top end lies on y.
# Returns the columns {x role} and the spans of contacts and gate pads.
proc place {cell x y end {orient 0}} {
    global shape
    lassign [dict get $shape($cell) bbox] bx1 by1 bx2 by2
    lassign [dict get $shape($cell) contacts] cx1 cy1 cx2 cy2
    lassign [dict get $shape($cell) pads] px1 py1 px2 py2
    set fingers [dict get $shape($cell) fingers]
    set half [expr {($cx2 - $cx1) / 2.0}]
    set left [snap [expr {$orient eq "h" ? $x - ($bx2 - $cx2) - $half : $x - ($cx1 - $bx1) - $half}]]
    set bottom [snap [expr {$y - ($end eq "bottom" ? $cy1 : $cy2) + $by1}]]
    box values $left $bottom $left $bottom
    getcell $cell $orient

    # cell x to parent x
    set flip [expr {$orient eq "h" ? -1 : 1}]
    set origin [expr {$orient eq "h" ? $left + $bx2 : $left - $bx1}]
    set shift [expr {$bottom - $by1}]
    set step [expr {($cx2 - $cx1 - 0.16) / $fingers}]
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set u [expr {$cx1 + 0.08 + $i * $step}]
        lappend columns [list [expr {$origin + $flip * $u}] [expr {($i + $fingers) % 2 ? "D" : "S"}]]
    }
    return [dict create columns $columns \
        bottom [expr {$cy1 + $shift}] top [expr {$cy2 + $shift}] \
        pad_low [expr {$py1 + $shift}] pad_high [expr {$py2 + $shift}] \
        gate_x [expr {$origin + $flip * ($px1 + $px2) / 2.0}]]
}

proc columns_of {device role} {
    set found {}
    foreach column [dict get $device columns] {
        if {[lindex $column 1] eq $role} {
            lappend found [lindex $column 0]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Build the device cells
# ----------------------------------------------------------------------------

foreach {name kind w l fingers} $mos {
    set size($name) [list $kind $w $l $fingers]
}

# Row A pmos gates up, row B nmos gates down, row C nmos gates up. Sources
# leave in Metal1, drains in Metal2.
foreach name {Mpn Mcn Mp1 Mp2} {
    transistor $name {*}$size($name) top
}
foreach name {Mnn Mn1 Mn2} {
    transistor $name {*}$size($name) bottom
}
foreach name {Msn Mln} {
    transistor $name {*}$size($name) top
}

generate unit rppd [dict create w $unit_w l $unit_l bar 0 guard 0 doports 0]
load unit
select top cell
set unit_box [box values]

foreach {cell side} [list node_cap $node_side leg_cap $leg_side] {
    generate $cell cap_cmim [dict create w $side l $side doports 0]
    load $cell
    select top cell
    set cap_box($cell) [box values]
    set cap_plate($cell) [extent $cell m6]
}

# ----------------------------------------------------------------------------
# Slice: one delay cell and the buffers of its two outputs
# ----------------------------------------------------------------------------

# Rows A (pmos) and B (nmos) in columns, left to right. Each column pairs an
# inverter's devices, so their gates and drains meet in straight links. The
# p half of the delay cell and buffer b mirror the n half and buffer a.
#          upper        lower        orientation
set columns {
    Mp2a  Mp2   Mn2a  Mn2   0
    Mp1a  Mp1   Mn1a  Mn1   0
    Mcn   Mcn   -     -     0
    Mpn   Mpn   Mnn   Mnn   0
    Mpp   Mpn   Mnp   Mnn   h
    Mcp   Mcn   -     -     h
    Mp1b  Mp1   Mn1b  Mn1   h
    Mp2b  Mp2   Mn2b  Mn2   h
}

# Row C, the starving devices, under the middle of the slice
set starving {
    Mln   Mln   0
    Msn   Msn   0
    Msp   Msn   h
    Mlp   Mln   h
}

proc cell_width {cell} {
    global shape
    lassign [dict get $shape($cell) contacts] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc height {cell} {
    global shape
    lassign [dict get $shape($cell) contacts] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# How far the gate pads reach past the contact columns
proc overhang {cell} {
    global shape
    lassign [dict get $shape($cell) contacts] cx1 cy1 cx2 cy2
    lassign [dict get $shape($cell) pads] px1 py1 px2 py2
    return [expr {max($py2 - $cy2, $cy1 - $py1)}]
}

# horizontal plan
set x $slice_edge
set centres {}
foreach {upper cell_a lower cell_b orient} $columns {
    set width [cell_width $cell_a]
    if {$lower ne "-"} {
        set width [expr {max($width, [cell_width $cell_b])}]
    }
    lappend centres [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $column_gap}]
}
set rows_ab [expr {$x - $column_gap + $slice_edge}]
set rows_c 0
foreach {name cell orient} $starving {
    set rows_c [expr {$rows_c + [cell_width $cell] + $column_gap}]
}
set rows_c [expr {$rows_c - $column_gap + 2 * $slice_edge}]
set slice_width [snap [expr {max($rows_ab, $rows_c)}]]
set centres [lmap centre $centres {expr {$centre + ($slice_width - $rows_ab) / 2.0}}]
set middle [expr {$slice_width / 2.0}]

# Vertical plan, from the vdd rail up. Rows A and B line up their gate ends
# on the gap, so that every link across it is as short as the gap.
foreach name {height_a height_b height_c overhang_a overhang_b overhang_c} {
    set $name 0
}
foreach {upper cell_a lower cell_b orient} $columns {
    set height_a [expr {max($height_a, [height $cell_a])}]
    set overhang_a [expr {max($overhang_a, [overhang $cell_a])}]
    if {$lower ne "-"} {
        set height_b [expr {max($height_b, [height $cell_b])}]
        set overhang_b [expr {max($overhang_b, [overhang $cell_b])}]
    }
}
foreach {name cell orient} $starving {
    set height_c [expr {max($height_c, [height $cell])}]
    set overhang_c [expr {max($overhang_c, [overhang $cell])}]
}
set vdd_y   0.6
set row_a   [expr {$vdd_y + 0.3 + $tap_gap + 0.07 + $height_a}]
set gap_low [expr {$row_a + $overhang_a + 0.5}]
set index 0
foreach net {outp mid in outn} {
    set local_y($net) [expr {$gap_low + $index * $track_pitch}]
    incr index
}
set gap_high [expr {$local_y(outn) + 0.5}]

# Metal5 lanes of the ring, centred on the gap and spread over rows A and B.
# At a closer pitch each lane couples its node to the lanes beside it.
set lane_y {}
for {set i 0} {$i < 8} {incr i} {
    lappend lane_y [expr {($gap_low + $gap_high) / 2.0 + ($i - 3.5) * $lane_pitch}]
}
set row_b   [expr {$gap_high + $overhang_b}]
set vss_y   [expr {$row_b + $height_b + 0.07 + $tap_gap + 0.3}]
set row_c   [expr {$vss_y + 0.3 + $tap_gap + 0.07}]
set ctl_y   [expr {$row_c + $height_c + $overhang_c + 0.5}]
set leg_y   [expr {$ctl_y + $chan_pitch}]
set slice_height [snap [expr {$leg_y + 0.6}]]

load slice
foreach {upper cell_a lower cell_b orient} $columns centre $centres {
    set device($upper) [place $cell_a $centre $row_a top $orient]
    if {$lower ne "-"} {
        set device($lower) [place $cell_b $centre $row_b bottom $orient]
    }
}
set x [expr {$middle - ($rows_c - 2 * $slice_edge) / 2.0}]
foreach {name cell orient} $starving {
    set width [cell_width $cell]
    set device($name) [place $cell [expr {$x + $width / 2.0}] $row_c bottom $orient]
    set x [expr {$x + $width + $column_gap}]
}

# rails and well
tap_strip n 0 $slice_width $vdd_y 0.3
tap_strip p 0 $slice_width $vss_y
rect nwell 0 [expr {$vdd_y - 0.62}] $slice_width [expr {$row_a + $overhang_a + 0.4}]

# Sources to their rails in Metal1. Drain contacts of narrow devices hold
# too little Metal1 alone, so each drain column grows away from its gates.
proc column_m1 {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}
foreach name {Mp2a Mp1a Mcn Mpn Mpp Mcp Mp1b Mp2b Mln Msn Msp Mlp} {
    set y [dict get $device($name) bottom]
    set rail [expr {[string index $name 1] in {s l} ? $vss_y : $vdd_y}]
    foreach x [columns_of $device($name) S] {
        column_m1 $x $rail [expr {$y + 0.1}]
    }
    foreach x [columns_of $device($name) D] {
        column_m1 $x [expr {$y - 0.25}] [expr {$y + 0.1}]
    }
}
foreach name {Mn2a Mn1a Mnn Mnp Mn1b Mn2b} {
    set y [dict get $device($name) top]
    foreach x [columns_of $device($name) D] {
        column_m1 $x [expr {$y - 0.1}] [expr {$y + 0.25}]
    }
    if {$name ni {Mnn Mnp}} {
        foreach x [columns_of $device($name) S] {
            column_m1 $x [expr {$y - 0.1}] $vss_y
        }
    }
}

# Tails on a Metal2 bar over the vss rail. The input pair's sources rise in
# Metal1 and change to Metal2 just under the rail, which keeps Metal2 off
# the length of the device beside its drains.
set tail_via [expr {$vss_y - 0.3 - $tap_gap / 2.0}]
foreach {pair main leg} {Mnn Msn Mln Mnp Msp Mlp} {
    set xs {}
    foreach x [columns_of $device($pair) S] {
        column_m1 $x [expr {[dict get $device($pair) top] - 0.1}] [expr {$tail_via + 0.15}]
        stack $x $tail_via 1 2
        vwire m2 $wire_width $x $tail_via $vss_y
        lappend xs $x
    }
    foreach name [list $main $leg] {
        foreach x [columns_of $device($name) D] {
            rect m2 [expr {$x - 0.15}] $vss_y [expr {$x + 0.15}] [expr {[dict get $device($name) bottom] + 0.1}]
            lappend xs $x
        }
    }
    hwire m2 $wire_width $vss_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Links from a device of row A to its partner in row B, or, for a device
# with no partner, up to a track. Gate links run in Metal1 over the first
# source column, which leaves the device through its other end, and reach
# the gate pads in short stubs. They keep off the drain column, whose Metal2
# link crosses the same gap.
proc gate_stub {x gate device} {
    rect m1 [expr {min($x, $gate) - 0.13}] [dict get $device pad_low] \
        [expr {max($x, $gate) + 0.13}] [dict get $device pad_high]
}

proc gate_link {upper to} {
    global device local_y
    set x [lindex [columns_of $device($upper) S] 0]
    set gate [dict get $device($upper) gate_x]
    gate_stub $x $gate $device($upper)
    if {[info exists local_y($to)]} {
        set y2 [expr {$local_y($to) + 0.3}]
    } else {
        set y2 [dict get $device($to) pad_high]
        gate_stub $x [dict get $device($to) gate_x] $device($to)
    }
    rect m1 [expr {$x - 0.13}] [dict get $device($upper) pad_low] [expr {$x + 0.13}] $y2
    return $x
}

proc drain_link {upper to} {
    global device local_y
    set xs {}
    foreach x [columns_of $device($upper) D] {
        if {[info exists local_y($to)]} {
            set x2 $x
            set y2 [expr {$local_y($to) + 0.15}]
        } else {
            set x2 [lindex [columns_of $device($to) D] [llength $xs]]
            set y2 [expr {[dict get $device($to) bottom] + 0.1}]
        }
        rect m2 [expr {min($x, $x2) - 0.15}] [expr {[dict get $device($upper) top] - 0.1}] \
            [expr {max($x, $x2) + 0.15}] $y2
        lappend xs $x
    }
    return $xs
}

# taps of a gate link or a drain link onto a Metal3 track
proc gate_tap {x y} {
    square m2 $x $y 0.14 0.28
    square m3 $x $y 0.35 0.12
    square via1 $x $y 0.1
    square via2 $x $y 0.1
}

proc drain_tap {x y} {
    square m3 $x $y 0.15 0.12
    square via2 $x $y 0.1
}

proc track {y xs} {
    global track_width
    hwire m3 $track_width $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

set gate(inp)  [gate_link Mpn Mnn]
set gate(inn)  [gate_link Mpp Mnp]
set gate(cn)   [gate_link Mcn outp]
set gate(cp)   [gate_link Mcp outn]
set gate(a1)   [gate_link Mp1a Mn1a]
set gate(a2)   [gate_link Mp2a Mn2a]
set gate(b1)   [gate_link Mp1b Mn1b]
set gate(b2)   [gate_link Mp2b Mn2b]
set drain(outn) [concat [drain_link Mpn Mnn] [drain_link Mcn outn]]
set drain(outp) [concat [drain_link Mpp Mnp] [drain_link Mcp outp]]
set drain(a1)   [drain_link Mp1a Mn1a]
set drain(b1)   [drain_link Mp1b Mn1b]
set drain(a2)   [drain_link Mp2a Mn2a]
set drain(b2)   [drain_link Mp2b Mn2b]

# Ring nodes. Both jogs to the lanes leave from the middle of the slice,
# between the drain links of the input pair, where no gate link runs. The b
# lanes lie above the gap and the a lanes below it, so the two jogs part.
set jog(outn) [expr {([lindex $centres 3] + [lindex $centres 4]) / 2.0}]
set jog(outp) $jog(outn)
foreach {net cross buffer} {outn cp b1 outp cn a1} {
    foreach x $drain($net) {
        drain_tap $x $local_y($net)
    }
    gate_tap $gate($cross) $local_y($net)
    gate_tap $gate($buffer) $local_y($net)
    track $local_y($net) [concat $drain($net) $gate($cross) $gate($buffer) $jog($net)]
}
gate_tap $gate(inp) $local_y(in)
gate_tap $gate(inn) $local_y(in)

# buffer middle nodes
foreach {first second} {a1 a2 b1 b2} {
    foreach x $drain($first) {
        drain_tap $x $local_y(mid)
    }
    gate_tap $gate($second) $local_y(mid)
    track $local_y(mid) [concat $drain($first) $gate($second)]
}

# buffer outputs down to the bottom edge in Metal4
foreach net {a2 b2} {
    set x [lindex $drain($net) 0]
    stack $x $local_y(in) 2 4 x
    vwire m4 $wire_width $x 0 $local_y(in)
    set phase($net) $x
}

# control and leg gates up to their Metal2 trunks, then Metal4 to the top edge
foreach {name net} {Msn ctl Msp ctl Mln leg Mlp leg} {
    set x [dict get $device($name) gate_x]
    set y [expr {$net eq "ctl" ? $ctl_y : $leg_y}]
    rect m1 [expr {$x - 0.15}] [dict get $device($name) pad_low] [expr {$x + 0.15}] [expr {$y + 0.15}]
    stack $x $y 1 2
    lappend trunk($net) $x
}
set riser(ctl) [expr {$middle - 0.6}]
set riser(leg) [expr {$middle + 0.6}]
foreach {net y} [list ctl $ctl_y leg $leg_y] {
    set xs [lsort -real [concat $trunk($net) $riser($net)]]
    hwire m2 $chan_width $y [lindex $xs 0] [lindex $xs end]
    stack $riser($net) $y 2 4
    vwire m4 $wire_width $riser($net) $y $slice_height
}

select top cell
set slice_box [box values]

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

load core

# ladder row and its tracks
lassign $unit_box ux1 uy1 ux2 uy2
foreach net {ctl7 ctl5 ctl3 ctl1 vls} {
    set drop($net) [expr {0.6 + [llength [array names drop]] * $chan_pitch}]
}
set ladder_x0 [expr {$drop(vls) + 1.4}]
set ring_x0 $ladder_x0
set first_unit [expr {$ladder_x0 + 1.0 + $unit_w / 2.0}]
set units [expr {[llength $row] / 3}]
set pitch_unit [expr {$unit_w + $unit_space}]
set last_unit [expr {$first_unit + ($units - 1) * $pitch_unit}]
set ladder_x1 [expr {$last_unit + $unit_w / 2.0 + 1.0}]

# Slice risers, in the order of the ring along the row
set slice_risers {}
for {set position 0} {$position < 8} {incr position} {
    set x [expr {$ring_x0 + 1.0 + $position * $slice_width}]
    lappend slice_risers [expr {$x + $riser(ctl)}] [expr {$x + $riser(leg)}]
}

proc clear_of {xs risers} {
    foreach x $xs {
        foreach riser $risers {
            if {abs($x - $riser) < 0.9} {
                return 0
            }
        }
    }
    return 1
}

# The ladder's tie to vss comes down inside the right side of its tap ring
# and crosses the leg track, so that side moves right until the tie is clear
# of every slice riser. A row of another length would otherwise put the tie
# on a leg riser's via and short vleg to vss.
while {![clear_of [list [expr {$ladder_x1 - 0.6}]] $slice_risers]} {
    set ladder_x1 [expr {$ladder_x1 + 0.2}]
}

set ring_y0 1.0
set slice_y [expr {$ring_y0 + 1.0}]
set ring_y1 [expr {$slice_y + $slice_height + 0.8}]
set index 0
foreach net [lreverse $bottom_tracks] {
    set low($net) [expr {$ring_y1 + $index * $chan_pitch}]
    incr index
}
set ladder_y0 [expr {$low([lindex $bottom_tracks 0]) + 1.2}]
set unit_y [expr {$ladder_y0 + 1.0 - $uy1}]
set ladder_y1 [expr {$unit_y + $uy2 + 1.0}]
set index 0
foreach net $top_tracks {
    set high($net) [expr {$ladder_y1 + 1.2 + $index * $chan_pitch}]
    incr index
}

set position 0
foreach {name top bottom} $row {
    set x [expr {$first_unit + $position * $pitch_unit}]
    set corner [list [snap [expr {$x - ($ux2 - $ux1) / 2.0}]] [snap [expr {$unit_y + $uy1}]]]
    box values {*}$corner {*}$corner
    getcell unit
    lappend ends(top,$top) $x
    lappend ends(bottom,$bottom) $x
    incr position
}
tap_ring p $ladder_x0 $ladder_y0 $ladder_x1 $ladder_y1

# One implant block over the whole row, since blocks of single units would
# leave gaps narrower than the block spacing
property MASKHINTS_EXTBLOCK [join [list \
    [snap [expr {$first_unit - $unit_w / 2.0 - 0.18}]] [snap [expr {$unit_y + $uy1 - 0.18}]] \
    [snap [expr {$last_unit + $unit_w / 2.0 + 0.18}]] [snap [expr {$unit_y + $uy2 + 0.18}]]]]

# unit ends, each with a stub to its net's track
set head(top)    [expr {$unit_y + $uy2 - 0.185}]
set head(bottom) [expr {$unit_y + $uy1 + 0.185}]
foreach key [lsort [array names ends]] {
    lassign [split $key ,] side net
    set xs [lsort -real $ends($key)]
    if {$side eq "top" && [info exists high($net)]} {
        set target $high($net)
    } elseif {$side eq "bottom" && [info exists low($net)]} {
        set target $low($net)
    } else {
        error "no track for $net on the $side side of the ladder"
    }
    foreach x $xs {
        vwire m2 $wire_width $x $head($side) $target
        stack $x $target 2 3
        lappend span($side,$net) $x
    }
}

# nets of both sides, and the ports, through the column left of the row
foreach net {ctl7 ctl5 ctl3 ctl1 vls} {
    stack $drop($net) $high($net) 3 4
    stack $drop($net) $low($net) 3 4
    vwire m4 $wire_width $drop($net) $low($net) $high($net)
    lappend span(top,$net) $drop($net)
    lappend span(bottom,$net) $drop($net)
}
lappend span(top,vin) 0.3
lappend span(top,vls) 0.3

# ring of slices, outputs of each stage on its lanes to the next stage
set ring_x1 [expr {$ring_x0 + 1.0 + 8 * $slice_width + 1.0}]
tap_ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1
for {set position 0} {$position < 8} {incr position} {
    set stage [lindex $order $position]
    set slice_x($stage) [expr {$ring_x0 + 1.0 + $position * $slice_width}]
    set x [snap [expr {$slice_x($stage) + [lindex $slice_box 0]}]]
    set y [snap [expr {$slice_y + [lindex $slice_box 1]}]]
    box values $x $y $x $y
    getcell slice
}

# vss rail of the slices into the ring, vdd rail port
set y [expr {$slice_y + $vss_y}]
foreach {x1 x2} [list $ring_x0 [expr {$ring_x0 + 1.0}] [expr {$ring_x1 - 1.0}] $ring_x1] {
    rect psd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}
set x [expr {$ring_x0 + 1.0}]
rect m1 $x [expr {$slice_y + $vdd_y - 0.25}] [expr {$x + 0.6}] [expr {$slice_y + $vdd_y + 0.25}]
port_on vdd m1 [expr {$x + 0.3}] [expr {$slice_y + $vdd_y}]

# Every pair of lanes carries one stage's outputs two slices on. A pair
# that only goes one slice on is drawn two slices long too, so that every
# ring node carries the same wire.
set lane_length [expr {2 * $slice_width}]
array set ring_node {outp xring_a outn xring_b}
set ring_middle [expr {($ring_x0 + $ring_x1) / 2.0}]
foreach {stage pair} $lanes {
    set next [expr {$stage % 8 + 1}]
    if {$stage == 8} {
        set nets {outp inn outn inp}
    } else {
        set nets {outp inp outn inn}
    }
    foreach {source sink} $nets lane $pair {
        set y [expr {$slice_y + [lindex $lane_y $lane]}]
        set x1 [expr {$slice_x($stage) + $jog($source)}]
        set y1 [expr {$slice_y + $local_y($source)}]
        set x2 [expr {$slice_x($next) + $gate($sink)}]
        set y2 [expr {$slice_y + $local_y(in)}]
        foreach {x yend} [list $x1 $y1 $x2 $y2] {
            stack $x $yend 3 4
            stack $x $y 4 5 x
            set middle_y [expr {($y + $yend) / 2.0}]
            vwire m4 $wire_width $x [expr {min($y, $yend, $middle_y - 0.1)}] [expr {max($y, $yend, $middle_y + 0.1)}]
        }
        set left [expr {min($x1, $x2)}]
        set right [expr {max($x1, $x2)}]
        set short [expr {$lane_length - ($right - $left)}]
        if {$short > 0 && $left < $ring_middle} {
            set right [expr {$right + $short}]
        } elseif {$short > 0} {
            set left [expr {$left - $short}]
        }
        hwire m5 $track_width $y $left $right
        label_on $ring_node($source)$stage m5 $x1 $y
    }
}

# phase outputs on Metal4 to the bottom edge
foreach stage $order {
    foreach {net number} [list a2 [expr {$stage - 1}] b2 [expr {$stage + 7}]] {
        set x [expr {$slice_x($stage) + $phase($net)}]
        vwire m4 $wire_width $x 0.15 $slice_y
        port_on p$number m4 $x 0.3
    }
}

# Control risers all reach the top control track and the leg risers the leg
# track, so every stage sees the same wire on its control node
set top_ctl [expr {max($low(ctl1), $low(ctl8))}]
foreach stage $order {
    set x [expr {$slice_x($stage) + $riser(ctl)}]
    vwire m4 $wire_width $x [expr {$slice_y + $slice_height}] $top_ctl
    stack $x $low(ctl$stage) 3 4
    lappend span(bottom,ctl$stage) $x
    set x [expr {$slice_x($stage) + $riser(leg)}]
    vwire m4 $wire_width $x [expr {$slice_y + $slice_height}] $low(vleg)
    stack $x $low(vleg) 3 4
    lappend span(bottom,vleg) $x
}

# Decoupling right of the ladder. Every top plate leaves at its lower left
# corner on TopMetal1 for an island of Metal5, and comes down in Metal4 to
# its track. Each row stands one drop pitch left of the row below, so that
# the drops of the upper rows pass the rows below on their left. The bottom
# plates of each column join in Metal5, and the lower row takes them to vss.
set cap_pitch  24.0
set row_gap    4.4
set drop_pitch 1.2
set drop_inset 1.4
set tab_inset  1.5

proc cap_left {row column} {
    global cap_x cap_pitch drop_pitch
    return [expr {$cap_x + $column * $cap_pitch - $row * $drop_pitch}]
}

proc cap_corner {cell left bottom net} {
    global cap_box cap_plate wire_width low span drop_inset
    lassign $cap_box($cell) cx1 cy1 cx2 cy2
    lassign $cap_plate($cell) tx1 ty1 tx2 ty2
    box values [snap $left] [snap $bottom] [snap $left] [snap $bottom]
    getcell $cell
    set x [expr {$left - $drop_inset}]
    set y [expr {$bottom - 2.0}]
    rect m6 [expr {$x - 0.8}] [expr {$y - 0.8}] \
        [expr {$left - $cx1 + $tx1 + 2.0}] [expr {$bottom - $cy1 + $ty1 + 0.5}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 1.6}] [expr {$x + 0.8}] [expr {$y + 0.6}]
    square via5 $x $y 0.32
    set y [expr {$y - 1.1}]
    square via4 $x $y 0.1
    stack $x $y 4 4
    vwire m4 $wire_width $x $y $low($net)
    stack $x $low($net) 3 4
    lappend span(bottom,$net) $x
}

# Drops and slice risers share the channel, so the block moves right until
# no drop comes near a riser or the ladder's tie to vss.
set risers [concat [list [expr {$ladder_x1 - 0.6}]] $slice_risers]
set node_width [expr {[lindex $cap_box(node_cap) 2] - [lindex $cap_box(node_cap) 0]}]
set cap_x [expr {$ladder_x1 + 5.0}]
while 1 {
    set drops {}
    for {set r 0} {$r < [llength $cap_rows]} {incr r} {
        for {set c 0} {$c < [llength [lindex $cap_rows $r]]} {incr c} {
            lappend drops [expr {[cap_left $r $c] - $drop_inset}]
        }
    }
    for {set c 0} {$c < [llength [lindex $cap_rows 0]]} {incr c} {
        lappend drops [expr {[cap_left 0 $c] + $node_width - $tab_inset}]
    }
    if {[clear_of $drops $risers]} {
        break
    }
    set cap_x [expr {$cap_x + 0.2}]
}

set bottom [expr {$ladder_y0 + 4.0}]
for {set r 0} {$r < [llength $cap_rows]} {incr r} {
    set c 0
    foreach net [lindex $cap_rows $r] {
        set cell [expr {$net eq "vleg" ? "leg_cap" : "node_cap"}]
        lassign $cap_box($cell) cx1 cy1 cx2 cy2
        set left [cap_left $r $c]
        cap_corner $cell $left $bottom $net
        set plate_right($r,$c) [expr {$left + $cx2 - $cx1}]
        set plate_top($r,$c) [expr {$bottom + $cy2 - $cy1}]

        # bottom plate to vss, or to the plate below
        if {$r == 0} {
            set x [expr {$plate_right($r,$c) - $tab_inset}]
            rect m5 [expr {$x - 0.5}] [expr {$bottom - 1.2}] [expr {$x + 0.5}] [expr {$bottom + 0.1}]
            set y [expr {$bottom - 0.8}]
            square via4 $x $y 0.1
            stack $x $y 4 4
            vwire m4 $wire_width $x $y $low(vss)
            stack $x $low(vss) 3 4
            lappend span(bottom,vss) $x
        } else {
            set x [expr {$plate_right(0,$c) - 3.0}]
            rect m5 [expr {$x - 0.5}] [expr {$plate_top([expr {$r - 1}],$c) - 0.1}] [expr {$x + 0.5}] [expr {$bottom + 0.1}]
        }
        incr c
    }
    set bottom [expr {$plate_top($r,0) + $row_gap}]
}

# ladder ring to vss
set x [expr {$ladder_x1 - 0.6}]
stack $x $ladder_y0 1 4
vwire m4 $wire_width $x $ladder_y0 $low(vss)
stack $x $low(vss) 3 4
lappend span(bottom,vss) $x

# vss track on the top side of the slice ring, tied down at both ends
lappend span(bottom,vss) $ring_x0 $ring_x1
foreach x [list [expr {$ring_x0 + 0.3}] [expr {$ring_x1 - 0.3}]] {
    stack $x $low(vss) 1 3
}

# tracks
foreach key [array names span] {
    lassign [split $key ,] side net
    set y [expr {$side eq "top" ? $high($net) : $low($net)}]
    set xs [lsort -real $span($key)]
    hwire m3 $chan_width $y [lindex $xs 0] [lindex $xs end]
}

# ports and probed nets
port_on vin m3 0.3 $high(vin)
port_on vls m3 0.3 $high(vls)
port_on vss m1 [expr {$ring_x0 + 2.0}] $ring_y0
foreach net {ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 vleg} {
    label_on $net m3 [lindex [lsort -real $span(bottom,$net)] 0] $low($net)
}

gds write core.gds
quit -noprompt

.. ===========================================================================
.. core_layout.rst -- drawing of the core
.. ===========================================================================

=====================
Drawing of the core
=====================

1. Design
=========

The core is drawn by ``layout/core.tcl``, a Magic script that places the
kit's device generators (rppd, cap_cmim, sg13_lv_nmos and sg13_lv_pmos) and
wires them by hand. ``make layout`` runs it and writes
``build/layout/core.gds``. The sizes of every device stand in tables at the
top of the script, and the floorplan follows from the drawn size of each
device, so a new width, length or finger count in the cells is a new number
in the script.

.. image:: core_layout.png
   :width: 100%

The picture is made by ``layout/picture.py`` from ``build/layout/core.gds``.
The core measures 135.1 um by 116.4 um, or 0.0157 mm2. Its parts are placed
as the following table gives.

=======================  ========================  ==============================
Part                     Size (um)                 Place
=======================  ========================  ==============================
Ladder and leg filter    48.9 by 79.9              upper left, in a p-tap ring
Decoupling               three rows of three,      right of the ladder
                         19.2 and 27.2 square
Control channel          15 tracks, 8.4 high       under the ladder and the caps
Ring                     105.7 by 18.6, eight      bottom, in a p-tap ring
                         slices of 13.0 by 16.8
=======================  ========================  ==============================

2. Ladder
=========

The 27 units of the ladder and the one unit of the leg filter are rppd of
1 um by 77 um, bar contacts off, in one row at the pitch of the kit's arrays
(1.48 um), with four dummies. The two units of every shunt lie mirrored
about the middle of the row, so that each shunt has its centroid there. The
shunt at ctl7 joins a single unit and a branch of two in series in
parallel (2R/3): the branch's units are mirrored like the other shunts, and
the single unit stands beside the leg filter's unit in the middle. The
eight series units, the single unit and the leg filter's unit fill the
middle, with four series units on each side, and a dummy on each side of
the two middle units holds the place of the earlier shunt's units. A linear
gradient along the row then leaves every shunt but ctl7's at exactly its
nominal value, ctl7's single unit lies half a pitch off the middle, and the
series units, all within six pitches of the middle, see little of it. The
dummies end on vls at both ends.

Each unit ends on one net at each end, and every net runs on a Metal3 track
above or below the row, which each unit reaches with a Metal2 stub. The
controls ctl1, ctl3, ctl5 and ctl7, which end above the row, and vls, which
ends on both sides, come down to the control channel through a column of
Metal4 left of the row.

Magic writes rppd without the EXTBlock layer, so the script gives the core
cell one EXTBlock rectangle over the whole row as a mask hint. Blocks over
single units would leave gaps of 0.12 um, under the 0.31 um that the rules
allow.

3. Ring
=======

Each of the eight slices holds one delay cell and the phase buffers of its
two outputs, and all eight stand in one row in the same orientation. A slice
has three rows of devices. Row A holds every pmos with its gates up, row B
the short nmos with their gates down, and row C the main and leg starving
devices. Each inverter's pmos stands over its nmos, so its gates and drains
meet across the gap between rows A and B in straight Metal1 and Metal2
links. Sources run to the vdd rail under row A and to the vss rail between
rows B and C in Metal1. The tails join on a Metal2 bar over the vss rail.

The devices of the input pair have two fingers. They are drawn with the
drain on the one middle column and the sources outside, so each ring node
carries one drain column and one Metal2 link for each of these devices, and
the gate links run in Metal1 over an outer source column, clear of the
drain link. The order of the ring along the row is 1, 8, 2, 7, 3, 6, 4, 5,
so every stage drives a stage at most two slices away. Each ring node leaves
its slice on a Metal3 track of the gap and runs on a Metal5 lane to the next
stage. Both jogs to the lanes leave from the middle of the slice, between
the drain links of the input pair. The a nodes use the four lanes below the
middle of the gap and the b nodes the four above it, at a pitch of 1.8 um,
so no node runs beside its complement and no lane runs within 1.6 um of
another. Every lane is drawn two slices long, including those of the two
stages that drive their neighbour, so that every ring node carries the same
wire. The control and leg gates of each slice rise in Metal4 to the top
control track and to the leg track of the channel, which gives every stage
the same wire on its control node.

The extraction gives the ring nodes 9.1 to 10.2 fF of wiring, 9.7 fF on
average, of which 0.93 fF couples each node to its complement. The two nodes
of a stage together carry 18.9 to 19.6 fF. The controls carry 32 to 84 fF
besides their capacitors, the odd ones more because of their column. These
figures are the sums of the capacitances on each net in
``build/signoff/core/netlists/core.spice`` from ``signoff run
signoff/core.toml``.

4. Decoupling and supplies
==========================

The eight node capacitors (18 um square, 0.5 pF) and the leg capacitor
(26 um square, 1 pF) stand in three rows of three right of the ladder, with
ctl1 to ctl3 in the lower row, ctl4 to ctl6 in the middle and ctl7, ctl8
and vleg at the top. Every capacitor is wired alike. Its top plate leaves at
the lower left corner on TopMetal1 for an island of Metal5 and comes down in
Metal4 to its track in the control channel. Each row stands 1.2 um left of
the row below, so that the drops of the upper rows pass the rows below on
their left. The bottom plates of each column join in Metal5, and the lower
row takes them to the vss track. The block stands as far left as the slice
risers allow, since its drops share the channel with them.

The ladder and the ring each sit in a ring of p taps tied to vss. The vss
rails of the slices run into the ring's sides, and the vss track of the
channel lies on the top side of the ring and ties to it at both ends. The
ladder's ring joins the vss track in Metal4. The n-well of row A runs through
all slices and is tied to vdd by the tap strip under row A.

5. Ports
========

Every port and probed net is labelled on metal in the top cell, as the
following table lists.

============  =========  ==================================================
Net           Metal      Place
============  =========  ==================================================
vin, vls      Metal3     left end of their tracks above the ladder
p0 to p15     Metal4     bottom edge, two for each slice
vdd           Metal1     left end of the vdd rail inside the ring's taps
vss           Metal1     bottom side of the ring's tap ring
ctl1 to ctl8  Metal3     left end of their tracks in the control channel
vleg          Metal3     left end of its track in the control channel
============  =========  ==================================================

6. Verification
===============

In the whole CI run of commit 20e1ecd, ``signoff run signoff/core.toml``
finds no error in the kit's KLayout DRC deck, matches the layout to
``cells/core.spice`` in LVS (181 devices and 20 ports), and extracts 996.9 fF
of wiring, which every core row simulates.
Density and antenna rules are not run on the core. The planted fault
``tests/faults/ladder_unit_left_out.patch`` leaves the series unit between
ctl5 and ctl4 out of the row, and LVS fails on it.

The same run gives the core's frequency at both ends of the input range from
``benches/core_ends.sp``. The bench feeds the core alone through 5 kOhm in
parallel with 50 uH in place of each buffer. Its level source takes the
ratio of V_LS to VDD from an operating point of ``cells/divider.spice``
before the run (0.575), so the divider's 41 devices stand in the deck
beside the drawn core. The following table compares the extracted core with
the schematic at each corner (``signoff sim signoff/core.toml core_ends
--corner C --samples 0 --schematic``). The schematic carries no wire loads.

=========  ===================  ===================  ===================  ===================
Corner     f_min extracted      f_max extracted      f_min schematic      f_max schematic
           (MHz)                (MHz)                (MHz)                (MHz)
=========  ===================  ===================  ===================  ===================
tt         226.9                275.4                225.2                269.2
ss_cold    144.0                183.5                148.6                187.6
ff_hot     242.1                275.3                236.3                266.5
ff_cold    442.7                546.3                423.6                510.1
=========  ===================  ===================  ===================  ===================

The extracted figures come from that CI run, and the schematic ones from
``signoff sim`` runs of commit 20e1ecd, four at once.

The schematic gives each device of the input pair the drain of a single
finger, while the drawn pair shares one middle drain between its two
fingers, about 56% of that area, so the smaller junction offsets part of the
wiring. Row ``core_f_min`` is met at every corner, with 144.0 MHz at ss_cold
against 100 MHz.

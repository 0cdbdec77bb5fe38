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
The core measures 126.2 um by 117.5 um, or 0.0148 mm2. Its parts are placed
as the following table gives.

=======================  ========================  ==============================
Part                     Size (um)                 Place
=======================  ========================  ==============================
Ladder and leg filter    51.0 by 80.5              upper left, in a p-tap ring
Decoupling (Cg, C8, C7)  27.2, 19.2 and 19.2       right of the ladder
                         square
Control channel          16 tracks, 9.0 high       under the ladder and the caps
Ring                     106.3 by 20.3, eight      bottom, in a p-tap ring
                         slices of 13.0 by 17.9
=======================  ========================  ==============================

2. Ladder
=========

The 26 units of the ladder and the 5 units of the leg filter are rppd of
1 um by 77 um, bar contacts off, in one row at the pitch of the kit's arrays
(1.48 um). The row runs from left to right as a dummy, the 26 ladder units,
a second dummy and the leg filter. The two units of every 2R lie mirrored
about the middle of the ladder, so that each 2R has its centroid there, and
the eight series units fill the middle. A linear gradient along the row then
leaves every 2R at exactly two units, and the series units, all within four
pitches of the middle, see little of it. Both dummies end on vls at both
ends.

Each unit ends on one net at each end. A net that ends on many units runs on
a Metal3 track above or below the row, and each unit reaches it with a
Metal2 stub. The controls ctl1, ctl3, ctl5 and ctl7, which end only above the
row, and vls, which ends on both sides, come down to the control channel
through a column of Metal4 left of the row. The middle nodes of the leg
filter join neighbouring units at their heads.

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
links, and rows A and B line up their gate ends on that gap. Sources run to
the vdd rail under row A and to the vss rail between rows B and C in Metal1.
The tails join on a Metal2 bar over the vss rail.

The ring order along the row is 1, 8, 2, 7, 3, 6, 4, 5, so every stage
drives a stage at most two slices away. Each ring node leaves its slice on a
Metal3 track of the gap and runs on a Metal5 lane over the gap to the next
stage. The a nodes use the lower four lanes and the b nodes the upper four,
so no node runs beside its complement. Every lane is drawn two slices long,
including those of the two stages that drive their neighbour, so that every
ring node carries the same wire. The control and leg gates of each slice
rise in Metal4 to the top control track and to the leg track of the
channel, which gives every stage the same wire on its control node.

The extraction gives the ring nodes 11.6 to 14.4 fF of wiring, 13.5 fF on
average, of which 2.1 fF couples each node to its complement. The controls
carry 15 to 70 fF, the odd ones more because of their column. These figures
are the sums of the capacitances on each net in
``build/extracted/core.spice`` from ``signoff extract signoff/core.toml
core``.

4. Decoupling and supplies
==========================

Cg (26 um square, 1 pF) and C8 and C7 (18 um square, 0.5 pF each) stand in a
row right of the ladder. Each top plate leaves on TopMetal1 for an island of
Metal5 under the cap and comes down in Metal4 to its track. Each bottom plate
reaches the vss track through a tab of Metal5.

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

``signoff run signoff/core.toml`` finds no error in the kit's KLayout DRC
deck, matches the layout to ``cells/core.spice`` in LVS (178 devices and 20
ports), and extracts the capacitances that every core row simulates. Density
and antenna rules are not run on the core. The planted fault
``tests/faults/ladder_unit_left_out.patch`` leaves one series unit out of the
row, and LVS fails on it.

The same run gives the core's frequency at both ends of the input range from
``benches/core_ends.sp``, which feeds the core alone through 5 kOhm in
parallel with 50 uH in place of each buffer. The following table compares it
with the schematic run at each corner (``signoff sim signoff/core.toml
core_ends --corner C --samples 0 --schematic``). The schematic carries no
wire loads.

=========  ===================  ===================  ===================  ===================
Corner     f_min extracted      f_max extracted      f_min schematic      f_max schematic
           (MHz)                (MHz)                (MHz)                (MHz)
=========  ===================  ===================  ===================  ===================
tt         175.6                216.3                202.0                248.1
ss_cold    96.2                 127.3                115.8                152.6
ff_hot     210.4                242.2                232.8                267.5
ff_cold    341.0                425.8                380.1                472.0
=========  ===================  ===================  ===================  ===================

The drawing takes 10 to 17% off the ring frequency. At ss_cold the extracted
core runs at 96.2 MHz at 0.3 VDD, under the 100 MHz of row ``core_f_min``,
which stays pending.

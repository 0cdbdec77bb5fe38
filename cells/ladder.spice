* ============================================================================
* ladder.spice -- inverse R-2R preweighting network
* ============================================================================

* Every resistor is the same 20 kOhm rppd unit, so the weights depend only on
* matching. A 2R is two units in series. The input enters ctl8 through one
* series unit. The shunt at ctl7 is one unit in parallel with a branch of
* two (2R/3), so ctl8 carries 0.462 of vin - vls and ctl7 0.154, and below
* ctl7 every node looks back into the ladder as one unit and halves the
* weight, from 0.077 at ctl6. The ring's delay law bows the transfer upward
* at both ends at 27 C and bends its top down at -40 C, 1.32 V, and these
* weights balance the two with the stage's widths over the corners and
* crossings (design failures, section 5).
* The shunts return straight to vls, because a resistor in series with vls
* would carry the ladder current and put a common weight on every stage.

.subckt ladder vin vls ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 vss

* series R between nodes
XRc8 vin  ctl8 vss rppd w=1u l=77u b=0     $ 20 kOhm unit, 10 uA at 0.4 V from vls
XRc7 ctl8 ctl7 vss rppd w=1u l=77u b=0
XRc6 ctl7 ctl6 vss rppd w=1u l=77u b=0
XRc5 ctl6 ctl5 vss rppd w=1u l=77u b=0
XRc4 ctl5 ctl4 vss rppd w=1u l=77u b=0
XRc3 ctl4 ctl3 vss rppd w=1u l=77u b=0
XRc2 ctl3 ctl2 vss rppd w=1u l=77u b=0
XRc1 ctl2 ctl1 vss rppd w=1u l=77u b=0

* shunt 2R at each node, 2R/3 at ctl7
XRs8a ctl8 s8  vss rppd w=1u l=77u b=0
XRs8b s8   vls vss rppd w=1u l=77u b=0
XRs7a ctl7 vls vss rppd w=1u l=77u b=0     $ 2R/3 with the 2R branch, weight of stages 1 to 7
XRs7c ctl7 s7  vss rppd w=1u l=77u b=0
XRs7d s7   vls vss rppd w=1u l=77u b=0
XRs6a ctl6 s6  vss rppd w=1u l=77u b=0
XRs6b s6   vls vss rppd w=1u l=77u b=0
XRs5a ctl5 s5  vss rppd w=1u l=77u b=0
XRs5b s5   vls vss rppd w=1u l=77u b=0
XRs4a ctl4 s4  vss rppd w=1u l=77u b=0
XRs4b s4   vls vss rppd w=1u l=77u b=0
XRs3a ctl3 s3  vss rppd w=1u l=77u b=0
XRs3b s3   vls vss rppd w=1u l=77u b=0
XRs2a ctl2 s2  vss rppd w=1u l=77u b=0
XRs2b s2   vls vss rppd w=1u l=77u b=0
XRs1a ctl1 s1  vss rppd w=1u l=77u b=0
XRs1b s1   vls vss rppd w=1u l=77u b=0

* termination 2R at ctl1
XRt1a ctl1 t1  vss rppd w=1u l=77u b=0
XRt1b t1   vls vss rppd w=1u l=77u b=0

.ends ladder

* ============================================================================
* divider.spice -- level-select divider from VDD
* ============================================================================

* Twenty equal rppd units, so V_LS/VDD is a multiple of 0.05 and depends only
* on matching. The ratio is set by the number of units between tap and vss
* (ten of twenty, 0.5). Moving a unit from one group to the other changes it.

.subckt divider vdd vss tap

* upper units
XRu1  vdd  u1   vss rppd w=1u l=30u b=0     $ 7.8 kOhm unit, 156 kOhm in all, 9 uW at 1.2 V
XRu2  u1   u2   vss rppd w=1u l=30u b=0
XRu3  u2   u3   vss rppd w=1u l=30u b=0
XRu4  u3   u4   vss rppd w=1u l=30u b=0
XRu5  u4   u5   vss rppd w=1u l=30u b=0
XRu6  u5   u6   vss rppd w=1u l=30u b=0
XRu7  u6   u7   vss rppd w=1u l=30u b=0
XRu8  u7   u8   vss rppd w=1u l=30u b=0
XRu9  u8   u9   vss rppd w=1u l=30u b=0
XRu10 u9   tap  vss rppd w=1u l=30u b=0

* lower units
XRl10 tap  l9   vss rppd w=1u l=30u b=0
XRl9  l9   l8   vss rppd w=1u l=30u b=0
XRl8  l8   l7   vss rppd w=1u l=30u b=0
XRl7  l7   l6   vss rppd w=1u l=30u b=0
XRl6  l6   l5   vss rppd w=1u l=30u b=0
XRl5  l5   l4   vss rppd w=1u l=30u b=0
XRl4  l4   l3   vss rppd w=1u l=30u b=0
XRl3  l3   l2   vss rppd w=1u l=30u b=0
XRl2  l2   l1   vss rppd w=1u l=30u b=0
XRl1  l1   vss  vss rppd w=1u l=30u b=0

* tap filter
XCf   tap  vss  cap_cmim w=26u l=26u      $ 1 pF, 39 ns with the 39 kOhm tap, keeps ring kickback off the level buffer input

* wire loads
XCw1  tap  vss cparasitic c=4f

.ends divider

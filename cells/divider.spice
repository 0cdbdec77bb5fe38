* ============================================================================
* divider.spice -- level-select divider from VDD
* ============================================================================

* Forty equal rppd units, so V_LS/VDD is a multiple of 0.025 and depends only
* on matching. The ratio is set by the number of units between tap and vss
* (23 of 40, 0.575). Moving a unit from one group to the other changes it.

.subckt divider vdd vss tap

* upper units
XRu1  vdd  u1   vss rppd w=1u l=30u b=0     $ 7.8 kOhm unit, 312 kOhm in all, 4.6 uW at 1.2 V
XRu2  u1   u2   vss rppd w=1u l=30u b=0
XRu3  u2   u3   vss rppd w=1u l=30u b=0
XRu4  u3   u4   vss rppd w=1u l=30u b=0
XRu5  u4   u5   vss rppd w=1u l=30u b=0
XRu6  u5   u6   vss rppd w=1u l=30u b=0
XRu7  u6   u7   vss rppd w=1u l=30u b=0
XRu8  u7   u8   vss rppd w=1u l=30u b=0
XRu9  u8   u9   vss rppd w=1u l=30u b=0
XRu10 u9   u10  vss rppd w=1u l=30u b=0
XRu11 u10  u11  vss rppd w=1u l=30u b=0
XRu12 u11  u12  vss rppd w=1u l=30u b=0
XRu13 u12  u13  vss rppd w=1u l=30u b=0
XRu14 u13  u14  vss rppd w=1u l=30u b=0
XRu15 u14  u15  vss rppd w=1u l=30u b=0
XRu16 u15  u16  vss rppd w=1u l=30u b=0
XRu17 u16  tap  vss rppd w=1u l=30u b=0

* lower units
XRl23 tap  l22  vss rppd w=1u l=30u b=0
XRl22 l22  l21  vss rppd w=1u l=30u b=0
XRl21 l21  l20  vss rppd w=1u l=30u b=0
XRl20 l20  l19  vss rppd w=1u l=30u b=0
XRl19 l19  l18  vss rppd w=1u l=30u b=0
XRl18 l18  l17  vss rppd w=1u l=30u b=0
XRl17 l17  l16  vss rppd w=1u l=30u b=0
XRl16 l16  l15  vss rppd w=1u l=30u b=0
XRl15 l15  l14  vss rppd w=1u l=30u b=0
XRl14 l14  l13  vss rppd w=1u l=30u b=0
XRl13 l13  l12  vss rppd w=1u l=30u b=0
XRl12 l12  l11  vss rppd w=1u l=30u b=0
XRl11 l11  l10  vss rppd w=1u l=30u b=0
XRl10 l10  l9   vss rppd w=1u l=30u b=0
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
XCf   tap  vss  cap_cmim w=18u l=18u      $ 0.5 pF, 38 ns with the 76 kOhm tap, keeps ring kickback off the level buffer input

* wire loads
XCw1  tap  vss cparasitic c=4f

.ends divider

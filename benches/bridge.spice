* ============================================================================
* bridge.spice -- TMR half-bridge model for the benches
* ============================================================================

* Arms of R0 (1 - x) and R0 (1 + x) from the core supply, with the imbalance x
* given as the voltage of node x. The midpoint is VDD (1 + x) / 2 through
* R0 (1 - x^2) / 2, so x = -0.4 to 0.4 spans 0.3 to 0.7 VDD through 4.2 to
* 5 kOhm. Each arm is a resistor whose value follows x.

.subckt bridge vdd mid vss x
Btop vdd mid I = v(vdd, mid) / (10k * (1 - v(x)))
Bbot mid vss I = v(mid, vss) / (10k * (1 + v(x)))
Cmid mid vss 2p                              $ bond pad and lead
.ends bridge

bias and buffers with both supplies swept slowly up and down
* ============================================================================
* bias_states.sp -- DC states of the bias under a slow supply sweep
* ============================================================================

.include ../cells/bias.spice
.include ../cells/buffer.spice
.include ../cells/divider.spice
.include ../cells/ladder.spice
.include bridge.spice

* ----------------------------------------------------------------------------
* Supplies and bridge
* ----------------------------------------------------------------------------

* Both supplies rise from 0 in 100 us, hold for 20 us and fall in 100 us,
* slowly enough that each point is a DC state of the circuit.
Vdd   vdd  0 pwl(0 0 100u {vdd}  120u {vdd}  220u 0)
Vdda  vdda 0 pwl(0 0 100u {vdda} 120u {vdda} 220u 0)
Vx    x    0 -0.4
Xbrg  vdd mid 0 x bridge

* ----------------------------------------------------------------------------
* Front end of the channel with the ladder as its load
* ----------------------------------------------------------------------------

Xbias    vdda 0 ib_in_meter ib_ls_meter bias
Vmin     ib_in ib_in_meter 0
Vmls     ib_ls ib_ls_meter 0
Xinput   mid vin vin ib_in vdda vdd 0 buffer
Xlevel   tap vls vls ib_ls vdda vdd 0 buffer
Xdivider vdd 0 tap divider
Xladder  vin vls ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 0 ladder

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-4

.control
set num_threads=1
save vdda vin i(vmin) i(vmls)
tran 20n 220u
let ib = i(vmin)

* the same supply on the way up and on the way down
meas tran ib_up_90 find ib at=90u
meas tran ib_down_90 find ib at=130u
meas tran ib_up_50 find ib at=50u
meas tran ib_down_50 find ib at=170u
meas tran ib_held find ib at=119u
meas tran vdda_start find v(vdda) when ib=1e-6 rise=1
meas tran vdda_stop find v(vdda) when ib=1e-6 fall=1
let bias_held_ua = 1e6 * ib_held
let bias_gap_90_pct = 100 * abs(ib_up_90 - ib_down_90) / ib_held
let bias_gap_50_pct = 100 * abs(ib_up_50 - ib_down_50) / ib_held
echo "bias_held_ua = $&bias_held_ua"
echo "bias_gap_90_pct = $&bias_gap_90_pct"
echo "bias_gap_50_pct = $&bias_gap_50_pct"
echo "vdda_start_v = $&vdda_start"
echo "vdda_stop_v = $&vdda_stop"
.endc

.end

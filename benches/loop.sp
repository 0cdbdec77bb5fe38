loop gain of the input and level buffers in the channel
* ============================================================================
* loop.sp -- loop gain of the input and level buffers
* ============================================================================

.include ../cells/bias.spice
.include ../cells/buffer.spice
.include ../cells/divider.spice
.include ../cells/core.spice

.param k = 0.5

* supplies
VDD   vdd    0 {vdd}
VDDA  vdda   0 {vdda}

* bridge model, R0 = 10 kOhm arms
Vbr   bridge 0 {k*vdd}
Rbr   bridge mid 5k

* ----------------------------------------------------------------------------
* Channel, wired as cells/channel.spice except for the probes
* ----------------------------------------------------------------------------

Xbias    vdda 0 ib_in ib_ls bias
Xinput   mid  vin_fb vin ib_in vdda vdd 0 buffer
Xlevel   tap  vls_fb vls ib_ls vdda vdd 0 buffer
Xdivider vdd  0 tap divider
Xcore    vin  vls p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd 0 core

* buffer outputs to the core, 150 um of Metal2 each
XCwin    vin  0 cparasitic c=15f
XCwls    vls  0 cparasitic c=15f

* loop probes
* Each loop is opened for AC by a series source between the output and the
* inn gate, so the DC loop stays closed and every load stays in place. A
* voltage and a current injection at the same point give the loop gain
* without assuming that the gate impedance is far above the output's.
Vprobe_vin  vin_fb vin 0 ac 0
Iprobe_vin  0      vin 0 ac 0
Vprobe_vls  vls_fb vls 0 ac 0
Iprobe_vls  0      vls 0 ac 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Operating point hints
* ----------------------------------------------------------------------------

* At ss_cold no stepping method finds the operating point of the bias and
* both buffers from ngspice's own start, with or without the ring. These
* starting values of the working point (from a converged ss_cold run) and a
* latched common-mode state of the ring, one of its DC solutions, let Newton
* converge directly at every corner. They guide the solver only. The PMOS
* bias lines sit 1.24 to 1.25 V below VDDA and each input pair's tail about
* 1.3 to 1.4 V above its gate at every corner and crossing; fixed values from
* ss_cold left Newton with no operating point at 0.7 VDD at ss,
* -40 C, 1.32 V and at ff, -40 C with worst-case passives.
.nodeset v(vin)={k*vdd} v(vls)={0.575*vdd} v(tap)={0.575*vdd} v(ib_in)={vdda - 1.24} v(ib_ls)={vdda - 1.24}
.nodeset v(xbias.vbn)=0.955 v(xbias.vbp)={vdda - 1.25} v(xbias.su)=0.005 v(xbias.ns)=0.119
.nodeset v(xinput.n1)={1.14 - 0.39*k} v(xinput.nd)=0.85 v(xinput.tail)={k*vdd + 1.4} v(xlevel.n1)={0.86 + 0.2*k} v(xlevel.nd)=0.85 v(xlevel.tail)={0.575*vdd + 1.3}
.nodeset v(xcore.xring.a1)=0 v(xcore.xring.b1)=0 v(xcore.xring.a2)={vdd} v(xcore.xring.b2)={vdd}
.nodeset v(xcore.xring.a3)=0 v(xcore.xring.b3)=0 v(xcore.xring.a4)={vdd} v(xcore.xring.b4)={vdd}
.nodeset v(xcore.xring.a5)=0 v(xcore.xring.b5)=0 v(xcore.xring.a6)={vdd} v(xcore.xring.b6)={vdd}
.nodeset v(xcore.xring.a7)=0 v(xcore.xring.b7)=0 v(xcore.xring.a8)={vdd} v(xcore.xring.b8)={vdd}
* KLU in place of the default solver, because gmin stepping with Sparse
* meets singular matrices at ff_cold and 0.7 VDD once the Miller capacitor
* is missing, and the transient fallback never settles with the ring in it.
* A 1 TOhm shunt on every node lets gmin stepping through the ring's latched
* state at ff_cold and 0.7 VDD. It is far above every node impedance of the
* buffers, and the margins at the other levels are unchanged to 0.01 degree.
.options klu rshunt=1e12

.control
set num_threads=1
set width=200

foreach level 0.3 0.5 0.7
  alterparam k = $level
  reset

  * offsets
  op
  let input_offset_mv = 1000 * (v(vin) - v(mid))
  let level_offset_mv = 1000 * (v(vls) - v(tap))
  echo "buffer offsets at $level VDD"
  echo "input_offset_mv = $&input_offset_mv"
  echo "level_offset_mv = $&level_offset_mv"

  foreach out vin vls
    alter @Vprobe_vin[acmag] = 0
    alter @Iprobe_vin[acmag] = 0
    alter @Vprobe_vls[acmag] = 0
    alter @Iprobe_vls[acmag] = 0

    * voltage injection
    alter @Vprobe_{$out}[acmag] = 1
    ac dec 50 1k 1G
    let voltage_gain = -v($out) / v({$out}_fb)
    set voltage_run = $curplot

    * current injection
    alter @Vprobe_{$out}[acmag] = 0
    alter @Iprobe_{$out}[acmag] = 1
    ac dec 50 1k 1G
    let current_gain = -1 / i(Vprobe_{$out}) - 1

    * double injection
    let tv = {$voltage_run}.voltage_gain
    let ti = current_gain
    let gain = (tv * ti - 1) / (tv + ti + 2)
    let gain_db = db(gain)
    let phase_deg = cph(gain) * 180 / pi
    meas ac unity_hz when gain_db = 0 fall = 1
    meas ac crossing_phase_deg find phase_deg at = unity_hz
    let margin = 180 + crossing_phase_deg
    let mhz = unity_hz / 1e6

    * A failed measure leaves these empty, and then the run must fail.
    set margin_text = "$&margin"
    set mhz_text = "$&mhz"
    strcmp margin_empty "$margin_text" ""
    strcmp mhz_empty "$mhz_text" ""
    if $margin_empty = 0
      echo "$out loop at $level VDD has no unity-gain crossing"
      quit 1
    end
    if $mhz_empty = 0
      echo "$out loop at $level VDD has no unity-gain crossing"
      quit 1
    end
    echo "$out loop at $level VDD"
    echo "phase_margin_deg = $margin_text"
    echo "unity_gain_mhz = $mhz_text"
  end
end
.endc

.end

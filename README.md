# orgringbridge

orgringbridge is a resistive-bridge sensor channel on IHP SG13G2 for
position-sensor interface chips. It digitises the midpoint of a
tunnel-magnetoresistive half-bridge with an open-loop ring-VCO converter. An
inverse R-2R network spreads weighted copies of the input, set around a
level-select voltage V_LS, across the eight delay cells of the ring, so that
the ring's frequency follows the input more linearly than a ring driven by the
input alone. The phase that the ring advances in each 40 ns clock period is
the channel's code, and a sinc-squared filter decimates the codes by 125 to
24-bit samples at 200 kS/s over a 50 kHz band.

```
 VDD --+-- R0(1-x) --+                          VDDA
       |             | mid (0.3 to 0.7 VDD)       |
       +-- R0(1+x) --+--> [buffer] ----- vin --+  [bias] -- ib_in, ib_ls
       |                                       |
       +-- rppd divider -- tap --> [buffer] -- vls
                                               |
          core:  ladder (inverse R-2R, 27 rppd units, 2R/3 at ctl7) -> ctl1 .. ctl8
                 ring (8 pseudo-differential current-starved cells)
                 phase buffers -> p0 .. p15
                                               |
 clk 25 MHz --> logic: Gray prescaler on p0, ripple counter on its upper bit,
                holding registers, phase sampler, first difference -> code
                sinc-squared decimator by 125 -> sample (200 kS/s)
```

## Results

Every row of the specification is simulated and judged by `signoff run` in
CI. The following table gives each row's worst figure over the corners (tt,
ss_cold, ff_hot, ff_cold) from the whole CI run of commit 20e1ecd on a clean
clone, and the model rows from that of commit 843d647, whose other figures
are the same. The core (ladder, ring and phase buffers) is simulated from its
extraction, and the bias, buffers and divider from their schematics, as they
are not drawn yet. The datasheet, `doc/datasheet.rst`, gives every corner,
the error budget and the plots.

| Row | Limit | Figure | Worst corner | View | Status |
|---|---|---|---|---|---|
| INL, % of span | at most 1.0 | 0.600 (tt 0.497, ff_hot 0.409, ff_cold 0.454) | ss_cold | extracted | met |
| INL over 10 mismatch samples, % | at most 1.5 | 0.615 (0.373 to 0.615) | tt sample 10 | extracted | met |
| Lowest ring frequency, MHz | at least 100 | 144.3 | ss_cold | extracted | met |
| Highest ring frequency, MHz | at most 800 | 537.9 | ff_cold | extracted | met |
| Frequency span, MHz | at least 400 | 30.7 | ff_hot | extracted | out of reach, pending |
| Buffer phase margin, degrees | at least 55 | 70.1 | ff_hot, level buffer | schematic buffers | met |
| Ring start after the supply ramp, us | at most 0.5 | 0.0043 | ss_cold | extracted | met |
| Bias start after the supply ramp, us | at most 0.5 | 0 | every corner | schematic | met |
| Smallest rise of eight-code averages on the ramp, tt, counts | at least 0.125 | 1.75 | tt | extracted, logic in d_cosim | met |
| Smallest rise of eight-code averages on the ramp, counts | at least 0.125 | 1.0 | ff_hot | extracted, logic in d_cosim | met |
| Power at mid-scale, logic included, mW | at most 2.0 | 1.425 (analog 0.874, ring-rate flops 0.073, clock-rate logic 0.478 as a Liberty estimate) | tt | extracted core, kit's cells, Liberty estimate | met |
| SNDR at -6 dBFS in 50 kHz, dB | at least 36 | 46.0 (tt 49.9, ff_hot 50.0, ff_cold 51.4) | ss_cold | model | met |
| Model against extracted core, % of span | at most 1.0 | 0.187 (tt 0.182, ff_hot 0.148, ff_cold 0.091) | ss_cold | model against the core's settled steps, which lie within 0.221% of converged steps (`make model_steps`) | met |
| Logic bench, failed checks | 0 | 0 | | RTL | met |
| Reset test, unknown outputs | 0 | 0 | | RTL | met |
| Setup slack of the routed logic, ns | at least 0 | 0.118 (fast corner 0.418) | | routed | met |
| Hold slack of the routed logic, ns | at least 0 | 0.109 (slow corner 0.257) | | routed | met |
| Routing and antenna violations | 0 | 0 | | routed | met |

The stretch rows are printed and gate nothing: INL 0.600% against 0.5% at
ss_cold is missed, and SNDR 46.0 dB against 44 dB is met. The four planted
faults are each judged caught in the same run: the missing Miller capacitor
(8.7 degrees at ff_cold), the swapped first difference (6822 failed
checks), the ctl3 shunt returned to vin (SNDR 31.5 to 36.7 dB in the run of
commit 843d647, below 36 dB at three corners) and the unit resistor left out of the drawn row (LVS).

The INL deck takes trapezoidal steps with the measuring windows paced near
30 ps. A study of step limits, tolerances and pacing against a reference
found by halving the step to 5 ps put it within 0.07% of span of the
converged figure at every corner, and on the present stage it lies within
0.07% of a run with its step controls halved at tt and at tt, -40 C, 1.32 V
(`doc/window_study.rst`, sections 12.2 and 12.3). The stage's widths and
the ladder's shunt at ctl7 (2R/3) balance the upward bow at 27 C against
the bend at the top of the range with typical devices at -40 C and 1.32 V.
`make crossings` runs the buffers, start-up and INL benches outside CI at
twelve crossings of supply, temperature and process; every row there but
the span is met, with the INL at most 0.64% (`doc/crossings.rst`).

CI run time: the whole CI run of commit 843d647 took 2642 s on 8 cores,
over the 40 minutes that CI may take, and its runs added up to 287.9 CPU
minutes, the longest being the channel at ff_cold with 16.0 minutes. On the
same machine the same day, commit 57f0e21, with the model bench's earlier
stepped run, took 2565 s and 273.6 CPU minutes (channel at ff_cold 15.4
minutes), where commit 20e1ecd had taken 2326 s and 251.3 (12.9 minutes).
Commit 80fa504, with the same product as commit 843d647, took 2776 s and
304.7 CPU minutes two hours later, over both limits. The design review
record, section 5, gives the parts. `.ci/run`
prints the summed time of each configuration at the end of its log.

## Building and testing

Two commands build and check the project from a clean clone, with the kit
under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | builds the logic's d_cosim library with vlnggen and its standard-cell netlist with Yosys |
| `make test` | builds and runs the Tcl tests side by side, then the logic tests (the logic bench among them) beside `signoff run` on every configuration in `signoff/`, after printing `signoff/pending`; the channel's configuration starts first, and the others run while its planted fault runs |

`make test` is the test command of CI (`.ci/run`). `make flow` runs the
OpenROAD flow of the logic on its own (`build/flow`). `make window` runs the
window study of the ring (`doc/window_study.rst`), `make crossings` the block
benches at the crossings of the operating range (`doc/crossings.rst`),
`make model_steps` the model bench's stepped run against the same run at
converged steps (datasheet, section 4.1),
`make inl_baseline` the unlinearised baseline (`doc/inl_baseline.rst`), and
`make plots` the datasheet's plots from the last signoff run; none of them
gates anything.

The project needs `signoff`, the sign-off command installed on the build
machine, besides ngspice, Verilator, Yosys, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD with the OpenROAD flow scripts (`FLOW_HOME`, by default
`/opt/orfs/flow`), OpenSTA and tclsh with tcllib. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which holds every row not met yet and every part of
the specification not built yet, each with its reason.



## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: bias, buffer, divider, ladder, delay_cell, ring, core, channel |
| `benches/` | ngspice decks: channel, inl, inl_baseline, loop, startup, power, the bridge model, and the activity testbench of the power bench |
| `rtl/` | the logic in SystemVerilog, one module a file, and the co-simulation wrapper |
| `model/` | the real-number model of the channel and its testbench, the ring edge model, and the block-run decks and driver of the `model` bench |
| `flow/` | synthesis script, and the ORFS configuration, constraints and script of the OpenROAD flow |
| `study/` | the window study's decks and driver, the crossings configuration, and the configuration and driver of the model's step study |
| `tools/` | measurement and netlist scripts in Tcl |
| `tb/` | the logic bench: testbenches of the channel logic, the decimator and reset, and their driver script |
| `tests/` | tcltest cases of the scripts, their test inputs, the directed testbenches of the logic and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `layout/` | the Magic script that draws the core |
| `doc/` | datasheet and its plots, design review record, design failures, window study, crossings, core layout, baseline |

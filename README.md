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
ss_cold, ff_hot, ff_cold) from the whole CI run of commit 1593b62 on a clean
clone. The core (ladder, ring and phase buffers) is simulated from its
extraction, and the bias, buffers and divider from their schematics, as they
are not drawn yet. The datasheet, `doc/datasheet.rst`, gives every corner,
the error budget and the plots.

| Row | Limit | Figure | Worst corner | View | Status |
|---|---|---|---|---|---|
| INL, % of span | at most 1.0 | 0.868 (0.458 ss_cold, 0.363 ff_hot, 0.532 ff_cold) | tt | extracted | met |
| INL over 10 mismatch samples, % | at most 1.5 | 0.969 (0.702 to 0.969) | tt sample 1 | extracted | met |
| Lowest ring frequency, MHz | at least 100 | 158.6 | ss_cold | extracted | met |
| Highest ring frequency, MHz | at most 800 | 586.7 | ff_cold | extracted | met |
| Frequency span, MHz | at least 400 | 29.1 | ff_hot | extracted | out of reach, pending |
| Buffer phase margin, degrees | at least 55 | 69.3 | ff_hot, level buffer | schematic buffers | met |
| Ring start after the supply ramp, us | at most 0.5 | 0.0041 | ss_cold | extracted | met |
| Bias start after the supply ramp, us | at most 0.5 | 0 | every corner | schematic | met |
| Smallest rise of eight-code averages on the ramp, tt, counts | at least 0.125 | 2.125 | tt | extracted, logic in d_cosim | met |
| Smallest rise of eight-code averages on the ramp, counts | at least 0.125 | 0.75 | ff_hot | extracted, logic in d_cosim | met |
| Power at mid-scale, logic included, mW | at most 2.0 | 1.481 (analog 0.899, ring-rate flops 0.078, clock-rate logic 0.503 as a Liberty estimate) | tt | extracted core, kit's cells, Liberty estimate | met |
| SNDR at -6 dBFS in 50 kHz, dB | at least 36 | 42.1 (48.0 ss_cold, 62.1 ff_hot, 51.2 ff_cold) | tt | model | met |
| Model against extracted core, % of span | at most 1.0 | 0.023 | ff_cold | model against extracted | met |
| Logic bench, failed checks | 0 | 0 | | RTL | met |
| Reset test, unknown outputs | 0 | 0 | | RTL | met |
| Setup slack of the routed logic, ns | at least 0 | 0.118 (fast corner 0.418) | | routed | met |
| Hold slack of the routed logic, ns | at least 0 | 0.109 (slow corner 0.257) | | routed | met |
| Routing and antenna violations | 0 | 0 | | routed | met |

The stretch rows are printed and gate nothing: INL 0.868% against 0.5%,
and SNDR 42.1 dB against 44 dB, both at tt. The four planted faults are
each judged caught in the same run: the missing Miller capacitor (8.7
degrees at ff_cold), the swapped first difference (6822 failed checks), the
ctl3 shunt returned to vin (SNDR 29.4 to 35.99 dB, below 36 dB at every
corner) and the unit resistor left out of the drawn row (LVS).

The INL deck takes trapezoidal steps with the measuring windows paced near
30 ps. A study of step limits, tolerances and pacing against a reference
found by halving the step to 5 ps puts it within 0.07% of span of the
converged figure at every corner (`doc/window_study.rst`, section 12). The
ladder's shunt at ctl7 (3R/7) balances the upward bow at tt against the
downward bow at ss, -40 C, 1.32 V, the worst crossing of the operating
range, which reads 0.85% (`doc/crossings.rst`, and section 13 of the window
study).

CI run time: the whole CI run of commit 1593b62 took 2346 s on 8 cores, and
its runs added up to 231.0 CPU minutes, the longest being the channel at ff_cold with 12.9 minutes
(`doc/design_review.rst`, section 5). The whole CI run of commit 18cf59d,
which changed a comment only, gave the same figures in 2092 s with runs
adding up to 204.9 CPU minutes. `.ci/run` prints the summed time of
each configuration at the end of its log.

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
benches at the crossings of the operating range (`doc/crossings.rst`) and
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
| `study/` | the window study's decks and driver, and the crossings configuration |
| `tools/` | measurement and netlist scripts in Tcl |
| `tb/` | the logic bench: testbenches of the channel logic, the decimator and reset, and their driver script |
| `tests/` | tcltest cases of the scripts, their test inputs, the directed testbenches of the logic and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `layout/` | the Magic script that draws the core |
| `doc/` | datasheet and its plots, design review record, design failures, window study, crossings, core layout, baseline |

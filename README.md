# orgringbridge

orgringbridge is a resistive-bridge sensor channel on IHP SG13G2 for
position-sensor interface chips. It digitises the midpoint of a
tunnel-magnetoresistive half-bridge with an open-loop ring-VCO converter. An
inverse R-2R network spreads weighted copies of the input, set around a
level-select voltage V_LS, across the eight delay cells of the ring, so that
the ring's frequency follows the input more linearly than a ring driven by the
input alone. The phase that the ring advances in each 40 ns clock period is
the channel's code.

```
 VDD --+-- R0(1-x) --+                          VDDA
       |             | mid (0.3 to 0.7 VDD)       |
       +-- R0(1+x) --+--> [buffer] ----- vin --+  [bias] -- ib_in, ib_ls
       |                                       |
       +-- rppd divider -- tap --> [buffer] -- vls
                                               |
          core:  ladder (inverse R-2R, 26 rppd units, R/2 at ctl7) -> ctl1 .. ctl8
                 ring (8 pseudo-differential current-starved cells)
                 phase buffers -> p0 .. p15
                                               |
 clk 25 MHz --> logic: Gray prescaler on p0, ripple counter on its upper bit,
                holding registers, phase sampler, first difference -> code
```

## Results

Every row of the specification is judged by `signoff run` in CI. The
following table gives each transistor row's worst figure over the corners
(tt, ss_cold, ff_hot, ff_cold), from the whole CI runs of commits 515ffe6 and 4f08040 on a
clean clone (the same figures in both), except where the row names a single run of the same deck
(`signoff sim signoff/orgringbridge.toml BENCH --corner C --samples 0`). The
core (ladder, ring and phase buffers) is simulated from its extraction; the
bias, buffers and divider from their schematics, as they are not drawn yet.

| Row | Limit | Figure | Worst corner | Run | View | Status |
|---|---|---|---|---|---|---|
| INL, % of span | at most 1.0 | 2.21 (0.96 ss_cold, 0.74 ff_hot, 1.97 ff_cold) | tt | CI | extracted | pending |
| INL over 10 mismatch samples, % | at most 1.5 | 2.32 (1.99 to 2.32) | tt sample 3 | CI | extracted | pending |
| Lowest ring frequency, MHz | at least 100 | 148.8 | ss_cold | CI | extracted | met |
| Highest ring frequency, MHz | at most 800 | 612.3 | ff_cold | CI | extracted | met |
| Frequency span, MHz | at least 400 | 41.5 | ff_hot | CI | extracted | out of reach, pending |
| Buffer phase margin, degrees | at least 55 | 72.2 (71.1 at ff, 125 C, 1.08 V) | ff_hot, level buffer at 0.3 VDD | CI; crossings `doc/crossings.rst` | schematic buffers, extracted core | met (tabled) |
| Ring start after the supply ramp, us | at most 0.5 | 0.0042 | ss_cold | CI | extracted | met (tabled) |
| Bias start after the supply ramp, us | at most 0.5 | 0 | every corner | CI | schematic | met (tabled) |
| Smallest rise of eight-code averages on the ramp, counts | at least 0.125 | 2.0 (2.75 tt, 2.375 ss_cold, 6.125 ff_cold) | ff_hot | CI | extracted | met (tabled) |
| Power at mid-scale, mW | at most 2.0 | 1.473 (analog 0.891, ring-rate flops 0.082, clock-rate logic 0.499 as a Liberty estimate) | tt | single run | extracted core, kit's cells | met (tabled) |
| Worst setup slack of the routed logic, ns | at least 0 | 0.118 (fast corner 0.418) | slow | single run | routed | met |
| Worst hold slack of the routed logic, ns | at least 0 | 0.116 (slow corner 0.273) | fast | single run | routed | met |
| Routing and antenna violations | at most 0 | 0 | | single run | routed | met |

The INL of the extracted core bows upward at both ends; with gear steps at a
relative tolerance of 1e-4 it reads 1.76% at tt, and the CI deck's
trapezoidal steps add about 0.45% there and scatter by up to 2% of span
between neighbouring steps at ff_cold (`doc/window_study.rst`, section 10).
SNDR at tt, not met yet, is on `signoff/pending` with its reason.

The logic bench (`tclsh tb/logic.tcl`, RTL in Icarus around the ring model)
reads `failures = 0` and `unknown_outputs = 0`. It runs the decimator
testbench, the self-checking testbench of the channel logic over ring periods
of 1.25 to 10 ns with the Liberty clock-to-output delays of the slow and fast
corners, and the reset test. The power row adds the ring-rate flops,
simulated as the kit's standard cells in the power deck, and the clock-rate
part of the logic, which OpenSTA estimates from the typical Liberty with the
activity of a short Icarus run at mid-scale. The flow rows come from the
stock OpenROAD flow on the logic, timed on the routed design at the slow and
fast corners with a 5% derate. Like the other rows after the frequency span,
these rows are tabled but not judged by `signoff run` while the tool issue on
the pending list stands.

signoff 1.6c stops judging the specification rows at the frequency-span row,
because it reads the locked out-of-reach records as file names, so the rows
after it in the locked order are simulated and tabled but not judged
("tabled" above). `make test` prints signoff's table
(`build/signoff/NAME/spec/table.md`) after each run, and the item stays open
on the pending list with a reason starting `tool:`. For the same reason
signoff does not judge the planted missing Miller capacitor, whose own run
reads 8.74 degrees at ff_cold against 55; `make test` prints that run's
figures too.

CI run time: the whole CI run of commit 515ffe6 took about 32 minutes on 8
cores; its 27 simulation runs added up to 151.5 CPU minutes, the longest
being the channel at ff_cold with 14.4 minutes (`doc/design_review.rst`,
section 5). `.ci/run` prints the summed time of each configuration at the
end of its log.

## Building and testing

Two commands build and check the project from a clean clone, with the kit
under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | builds the logic's d_cosim library with vlnggen and its standard-cell netlist with Yosys |
| `make test` | runs the Tcl and logic tests (the logic bench among them), prints `signoff/pending`, then `signoff run` on every configuration in `signoff/` |

`make test` is the test command of CI (`.ci/run`). `make flow` runs the
OpenROAD flow of the logic on its own (`build/flow`). `make window` runs the
window study of the ring (`doc/window_study.rst`), `make crossings` the block
benches at the crossings of the operating range (`doc/crossings.rst`) and
`make inl_baseline` the unlinearised baseline (`doc/inl_baseline.rst`); none
of them gates anything.

The project needs `signoff`, the sign-off command installed on the build
machine, besides ngspice, Verilator, Yosys, Icarus Verilog, Magic, Netgen,
KLayout and tclsh with tcllib. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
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
| `doc/` | design review record, design failures, window study, crossings, core layout, baseline |

# orgringbridge

orgringbridge is a resistive-bridge sensor channel on IHP SG13G2 for
position-sensor interface chips. It digitises the midpoint of a
tunnel-magnetoresistive half-bridge with an open-loop ring-VCO converter. An
inverse R-2R network spreads binary-weighted copies of the input, set around a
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
          core:  ladder (inverse R-2R, 25 rppd units) -> ctl1 .. ctl7, ctl8 = vin
                 ring (8 pseudo-differential current-starved cells)
                 phase buffers -> p0 .. p15
                                               |
 clk 25 MHz --> logic: Gray prescaler on p0, ripple counter on its upper bit,
                holding registers, phase sampler, first difference -> code
```

## Results

Every row of the specification is judged by `signoff run` in CI. The figures
of the current design are listed here once a whole CI run has made them.

## Building and testing

Two commands build and check the project from a clean clone, with the kit
under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | builds the logic's d_cosim library with vlnggen and its standard-cell netlist with Yosys |
| `make test` | runs the Tcl and logic tests, prints `signoff/pending`, then `signoff run` on every configuration in `signoff/` |

`make test` is the test command of CI (`.ci/run`). `make window` runs the
window study of the ring, which is recorded in `doc/window_study.rst` and
gates nothing.

The project needs `signoff`, the sign-off command installed on the build
machine, besides ngspice, Verilator, Yosys, Icarus Verilog and tclsh with
tcllib. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which holds every row not met yet and every part of
the specification not built yet, each with its reason.



## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: bias, buffer, divider, ladder, delay_cell, ring, core, channel |
| `benches/` | ngspice decks: channel, inl, inl_baseline, loop, startup, power, and the bridge model |
| `rtl/` | the logic in SystemVerilog, one module a file, and the co-simulation wrapper |
| `flow/` | synthesis script |
| `study/` | the window study's decks and driver |
| `tools/` | measurement and netlist scripts in Tcl |
| `tests/` | tcltest cases of the scripts and testbenches of the logic |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review record, design failures, window study |

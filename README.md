# opal-weave

opal-weave is an integer-N charge-pump PLL for SKY130 that makes the 400 to 800 MHz clock of a
network-on-chip fabric from a 25 MHz reference, at 1.8 V ±5% from -40 to 125 °C. A tri-state PFD
of kit flip-flops drives a current-steering charge pump whose dummy branch is held at the control
voltage by a unity-gain amplifier. A passive second-order filter of res_high_po and MIM capacitors
sets the control voltage of a V-to-I converter, which feeds a four-stage pseudo-differential ring.
Each ring stage carries a 16-unit thermometer bank of MIM capacitors, switched in a
gradient-cancelling order, so the band code places the range and the control voltage tunes within
a band. A long transmission gate ties the bottom plate of every unit that is off to vmid. The
pump current is P times a copy of the ring current, so the loop bandwidth follows the divide ratio
and not the band or the corner, and the filter shorts segments of its resistor as the ratio rises,
so that its zero follows the crossover. Every block is a transistor circuit on the kit.
The control logic (`rtl/`) starts the loop, searches the band, detects lock and gates the fabric
clock, and a real-number model of the loop (`model/`) closes the logic's loops in simulation.

```
 ref_in ──► PFD ──up/dn──► pump + amplifier ──► filter ──vctrl──► V/I ──ring_supply──► ring, 4 stages ──► clk_mux ──► clk_buf ──► clk_out
 25 MHz      ▲                 ▲  unit = copy of ring current,              ▲         16 MIM units a stage       ▲ ref, bypass, hold      1 pF
             │                 │  pump = P × unit                           │                ▲
             │                 └── p4..p0                                   │        band decoder ◄── band3..band0
             └── fb ◄── 2/3 chain, P = 8..16 ◄── TSPC /2 ◄──────────────────┴──────────── clk
 bias_beta: bias currents, pump floor, vmid
```

## Quick start

```
make setup loop
make test
```

The first command installs the Python packages, netlists the schematics and runs the loop bench at
the typical corner. The second runs the tests of the measurement code, the loop equations, the
noise budget, the loop model and the logic. `make CORNER=ss loop` runs another corner. The other
benches have targets of their own names (`tuning`, `pfdcp`, `divider`, `clk_buf`, `model`,
`noise`, `bank`, `startup`, `logic`, `reset`), `make tuning_curves` adds the window's middle for
the plot and `make model_bands` measures every band in the model bench. The bench reference
describes how each bench runs and the runs that shaped it.

The project needs `signoff`, the sign-off command of this machine, together with ngspice, xschem,
Icarus Verilog, Yosys and Python 3 with NumPy (and matplotlib for the plots). `signoff run
signoff/pll.toml` judges every row at every corner. Only a run whose last line is `SIGNOFF PASS`
is signed off. Until every row is met it ends in `SIGNOFF OPEN`, with the open rows in
`signoff/pending`.

## Results

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit
5706fbe with an empty HOME (`signoff run signoff/pll.toml`, every bench at tt, ss and ff). The
circuit figures come from transistor schematics with estimated wire loads, simulated by the bench
named in the last column. No block is drawn, so no figure comes from an extracted layout. The
cold_lock and phase_margin figures come from the model bench: the loop model and the loop
equations with every parameter measured on the schematic at that corner. The jitter figures are
estimates from simulated sensitivities and device noise, not the jitter of a transient.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 227.05 | 188.87 | 288.31 | tuning bench |
| range_high (MHz) | at least 800 | 1173.00 | 1000.14 | 1415.62 | tuning bench |
| band_overlap (%) | at least 10 | 42.91 | 35.64 | 49.57 | tuning bench |
| no_missing_band (bands) | 0 | 0 (worst of 20) | | | bank bench, 20 fixed-seed samples at tt, 2 % gradient |
| ring_drift (%), own row | at most 0.01 | 0.0003 | 0.0032 | 0.0008 | tuning bench, band 0 at 0.85 V, 400 ns, vmid from bias_beta |
| static_phase_error (ps) | at most 200 | 51.2 | 75.8 | 39.3 | pfdcp bench, nominal devices |
| static_phase_error_mismatch (ps) | at most 200, ss | | 149.4 (worst of 8) | | pfdcp bench, 8 fixed-seed samples at ss |
| pfd_reset (ps), own row | at least 250 | 489.3 | 685.2 | 371.3 | pfdcp bench |
| divider_count, own row | 0 | 0 | 0 | 0 | divider bench |
| clock_swing (%), own row | at least 90 | 102.5 | 102.4 | 102.2 | clk_buf bench, 800 MHz into 1 pF |
| clock_rise (ps), own row | at most 250 | 142.9 | 166 | 123.2 | clk_buf bench |
| clock_fall (ps), own row | at most 250 | 117.9 | 152.3 | 91.6 | clk_buf bench |
| mux_runts, own row | 0 | 0 | 0 | 0 | clk_buf bench, bypass, hold and ring stop |
| startup_settle (us), own row | at most 1 | 0.362 | 0.6205 | 0.2157 | start-up bench |
| startup_vmid (V), own row | 0.78 to 0.92 | 0.845 | 0.8026 | 0.8873 | start-up bench |
| startup_ring_current (%), own row | at most 2 | 0.03159 | 0.383 | 0.000126 | start-up bench |
| cold_lock (us) | at most 25 | 14.93 | 17.49 | 13.65 | model bench, logic with the model, worst of every even N, each corner's window |
| phase_margin (deg) | at least 50 | 54.62 | 54.54 | 53.47 | model bench, loop equations, every band and even N, each ratio's Rz setting |
| preset_settle (mV), own row | at most 10 | 0 | 0 | 0 | loop bench, settling run |
| lock_start (ps) | at least 1000 | 1646.0 | 1678.0 | 1617.3 | loop bench, settling run |
| lock_typical, lock (cycles) | at least 10 | 124 | 140 | 143 | loop bench, settling run, of 200 |
| model_agreement (%) | at most 20 | 12.39 | 4.29 | 15.18 | loop bench, model against the settling run |
| lock_count (cycles) | 0 | 0 | 0 | 0 | loop bench, transistor cycles |
| lock_correction (sign) | 1 | 1 | 1 | 1 | loop bench, transistor cycles |
| lock_phase_end (ratio), own row | at most 0.5 | 0.067 | 0.191 | 0.322 | loop bench, transistor cycles |
| lock_phase_slope (ps a cycle), own row | at most 40 | 23.3 | 23.0 | 20.8 | loop bench, transistor cycles |
| reference_spur (dBc) | at most -35, ss | -66.6 | -67.2 | -53.7 | loop bench, transistor cycles locked by phase |
| power (mW) | at most 28, tt | 10.320 | 8.993 | 12.315 | loop bench, transistor cycles |
| jitter (ps) | at most 15 | 8.43 | 9.33 | 7.80 | noise bench, estimate with the vmid line and 40 kicks, worse of N = 16 and 32 |
| jitter_stretch (ps) | at most 12, gates nothing | 8.43 | 9.33 | 7.80 | noise bench, estimate |
| logic_bench (failures) | 0 | 0 |  |  | logic bench, logic with the model on each corner's measured ring curves |
| logic_cases | at least 6 | 58 |  |  | logic bench |
| logic_reset (outputs) | 0 | 0 |  |  | reset bench, Icarus |
| flow_setup, flow_hold, flow_violations | | | | | not measured: the OpenROAD flow script is not written |

### Crossings

`make crossings` runs the shortest bench of each block once at six crossings of the
specification's ranges (`crossings/pll.crossings.toml`); CI does not run them. The figures come from
the model, tuning, pfdcp and start-up benches on the schematic of commit f2b5853 without mismatch
samples. The divider and clk_buf benches met their rows at every crossing (commit 064e8a4; f2b5853 at
slow_low_rc_cold and fast_high_rc_hot).

| Crossing | Devices, supply, temperature, res and cap | phase_margin deg (N, band, vctrl) | cold_lock us | static_phase_error ps | startup_settle us | range MHz; overlap % |
|---|---|---|---|---|---|---|
| slow_cold | ss, 1.71 V, -40 °C, high | 56.81 (26, 2, 0.99 V) | 17.49 | 73.8 | 0.530 | 160.3 to 1003.0; 43.3 |
| fast_hot_low | ff, 1.71 V, 125 °C, low | 57.11 (28, 8, 1.14 V) | 14.29 | 38.2 | 0.411 | 355.2 to 1361.9; 27.3 |
| slow_low_rc | ss, 1.71 V, 125 °C, low | 54.45 (28, 6, 1.18 V) | 14.29 | 58.1 | 0.517 | 302.3 to 1174.4; 29.5 |
| slow_low_rc_cold | ss, 1.71 V, -40 °C, low | 54.47 (28, 5, 1.16 V) | 14.29 | 64.8 | 0.458 | 248.9 to 1165.2; 41.4 |
| fast_high_rc | ff, 1.89 V, -40 °C, high | 55.79 (26, 4, 0.93 V) | 16.85 | 33.3 | 0.294 | 226.9 to 1298.6; 31.9 |
| fast_high_rc_hot | ff, 1.89 V, 125 °C, high | 57.60 (26, 5, 1.01 V) | 18.13 | 30.0 | 0.340 | 270.0 to 1253.7; 20.6 |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics, one block a file |
| `spice/` | hand-written levels: `ring`, `divider`, `pll_front`, `pll_core`, the fitted `ring_model` and the behavioural blocks of the bring-up |
| `rtl/` | the control logic, synthesisable SystemVerilog, top `pll_ctrl` |
| `model/` | the real-number loop model, one block a file, and its testbenches in `model/tb/` |
| `benches/` | command benches run by `signoff`, with their decks and SystemVerilog testbenches |
| `opal/` | measurement code of the benches, the loop equations (`loop.py`), the noise budget (`noise.py`), the block measurements of the model (`parameters.py`, `margin.py`), the start-up run (`startup.py`) and the model's runner (`model.py`) |
| `tests/` | tests of the measurement code, the equations, the model and the logic, with their inputs in `tests/cases/` and the planted bugs in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `crossings/` | the crossing corners, run by `make crossings` and not by CI |
| `doc/` | datasheet, bench reference, CI time, design review, design failures, plots and the scripts that make them |

## CI time

The last whole run, `.ci/run` of commit cc09d53 on 8 cores, took 1975 s (32.9 minutes) of wall
time and 4.11 hours of CPU and ended in SIGNOFF OPEN with only the flow rows open. The CI time
reference records every whole run and the levers that shaped the run's time.

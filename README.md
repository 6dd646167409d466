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
so that its zero follows the crossover. Every block is a transistor circuit on the kit, and the
ring's delay stage is drawn in Magic (`layout/`) and simulated from its extraction in all four
stages.
The control logic (`rtl/`) starts the loop, searches the band, detects lock and gates the fabric
clock, and a real-number model of the loop (`model/`) closes the logic's loops in simulation.

```
 ref_in ──► PFD ──up/dn──► pump + amplifier ──► filter ──vctrl──► V/I ──ring_supply──► ring, 4 stages ──► clk_mux ──► clk_buf ──► clk_out
 25 MHz      ▲                 ▲  unit = copy of ring current,              ▲         16 MIM units a stage       ▲ ref, bypass, hold      1 pF
             │                 │  pump = P × unit                           │                ▲
             │                 └── p4..p0                                   │        band decoder, band_select ◄── band3..band0
             └── fb ◄── 2/3 chain, P = 8..16 ◄── TSPC /2 ◄──────────────────┴──────────── clk
 bias_beta: bias currents, pump floor, vmid
```

## Quick start

```
make setup loop
make test
```

The first command installs the Python packages, netlists the schematics, draws and extracts the
ring stage and runs the loop bench at the typical corner. The second runs the tests of the
measurement code, the loop equations, the noise budget, the loop model and the logic. `make CORNER=ss loop` runs another corner. The other
benches have targets of their own names (`tuning`, `pfdcp`, `divider`, `clk_buf`, `model`,
`noise`, `bank`, `startup`, `logic`, `reset`, `flow`), `make tuning_curves` adds the window's middle for
the plot and `make model_bands` measures every band in the model bench. The bench reference
describes how each bench runs and the runs that shaped it.

The project needs `signoff`, the sign-off command of this machine, together with ngspice (with its
Icarus co-simulation library), xschem, Magic, Icarus Verilog, Yosys, OpenROAD with its flow scripts
in `$FLOW_HOME` and Python 3 with NumPy (matplotlib and KLayout's module for the
plots). `make layout` draws the stage and extracts it. `signoff run signoff/pll.toml` judges every
row at every corner and `signoff run signoff/ring_stage.toml` the drawn stage. Only a run whose
last line is `SIGNOFF PASS` is signed off. A row not met would end it in `SIGNOFF OPEN` if it
were listed in `signoff/pending`, which also lists the parts not built yet and the open findings.

## Results

Every figure below comes from the whole run `.ci/run` on a clean clone of commit d65374f with an
empty HOME (every bench at tt, ss and ff). Every deck that holds the ring simulates the extracted
layout of the drawn stage in all four stages (capacitance only); the other blocks are transistor
schematics with estimated wire loads. The cold_lock and phase_margin figures come from the model
bench: the loop model and the loop equations with every parameter measured at that corner. The
jitter figures are estimates from simulated sensitivities and device noise, not the jitter of a
transient.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 244.24 | 193.43 | 327.63 | tuning bench |
| range_high (MHz) | at least 800 | 1088.92 | 910.92 | 1348.48 | tuning bench |
| band_overlap (%) | at least 10 | 35.77 | 31.75 | 37.94 | tuning bench |
| band0_headroom (MHz), own row | at least 800 | 1011.67 | 851.22 | 1249.27 | tuning bench, band 0 at 1.05 V |
| no_missing_band (bands) | 0 | 0 (worst of 20) | | | bank bench, 20 fixed-seed samples at tt, 2 % gradient |
| ring_drift (%), own row | at most 0.01 | 0.0015 | 0.0039 | 0.0004 | tuning bench, band 0 at 0.85 V, 400 ns |
| static_phase_error (ps) | at most 200 | 42.8 | 60.3 | 29.0 | pfdcp bench, nominal devices |
| static_phase_error_mismatch (ps) | at most 200, ss | | 107.2 (worst of 8) | | pfdcp bench, 8 fixed-seed samples at ss |
| pfd_reset (ps), own row | at least 250 | 489.0 | 684.5 | 371.5 | pfdcp bench |
| stage_missing_band (bands) | 0 | 0 | 0 | 0 | stage bench, `signoff/ring_stage.toml`, extracted layout |
| divider_count, own row | 0 | 0 | 0 | 0 | divider bench |
| clock_swing (%), own row | at least 90 | 102.5 | 102.4 | 102.2 | clk_buf bench, 800 MHz into 1 pF |
| clock_rise (ps), own row | at most 250 | 142.9 | 166.0 | 123.2 | clk_buf bench |
| clock_fall (ps), own row | at most 250 | 117.9 | 152.3 | 91.6 | clk_buf bench |
| mux_runts, own row | 0 | 0 | 0 | 0 | clk_buf bench, bypass, hold and ring stop |
| mux_ref_after_stop, _after_clear, _at_power_up (flag), own rows | at least 1 | 1 | 1 | 1 | clk_buf bench |
| startup_settle (us), own row | at most 1 | 0.3766 | 0.6445 | 0.2548 | start-up bench |
| startup_vmid (V), own row | 0.78 to 0.92 | 0.845 | 0.8026 | 0.8873 | start-up bench |
| startup_ring_current (%), own row | at most 2 | 0.001397 | 0.4439 | 0.006064 | start-up bench |
| pump_unit_ratio, own row | 1500 to 2350 | 1869 | 1878 | 1870 | start-up bench, ring supply current per pump unit current |
| cold_lock (us) | at most 25 | 14.93 | 17.49 | 14.29 | model bench, logic with the model on pll_core's measured paths, worst even N |
| phase_margin (deg) | at least 50 | 58.23 | 58.27 | 57.37 | model bench, loop equations, every lock point |
| preset_settle (mV), own row | at most 10 | 0.02 | 0.02 | 0.01 | loop bench, settling run |
| lock_start (ps) | at least 1000 | 1693.2 | 1500.3 | 1499.9 | loop bench, settling run |
| lock_typical, lock (cycles) | at least 10 | 149 | 103 | 191 | loop bench, settling run, of 256 |
| model_agreement (%) | at most 20 | 1.24 | 0.94 | 0.60 | loop bench, model against the settling run from lock, share of the 1.5 ns step |
| model_acquisition (%), own row | at most 20 | 0.83 | 0.78 | 0.89 | loop bench, model against the settling run from the preset, share of its peak excursion |
| logic_lock (cycles), own row | at most 250 | 181 | 213 | 149 | loop bench, settling run from the preset, the logic in Icarus on ref_out and fb_out: reference cycles from the preset's release to its locked flag |
| lock_window_share (ratio), own row | at most 0.5 | 0.082 | 0.228 | 0.089 | loop bench, settling run from the preset: phase between the logic's fb and ref_clk pins over the last ten cycles, share of the window's half-width |
| lock_count (cycles) | 0 | 0 | 0 | 0 | loop bench, transistor cycles |
| lock_correction (sign) | 1 | 1 | 1 | 1 | loop bench, transistor cycles |
| lock_phase_end (ratio), own row | at most 0.5 | 0.138 | 0.142 | 0.006 | loop bench, transistor cycles |
| lock_phase_slope (ps a cycle), own row | at most 40 | 20.1 | 21.2 | 20.5 | loop bench, transistor cycles |
| reference_spur (dBc) | at most -35, ss | -62.5 | -67.7 | -61.7 | loop bench, transistor cycles locked by phase |
| power (mW) | at most 28, tt | 10.611 | 10.260 | 13.806 | loop bench, transistor cycles |
| jitter (ps) | at most 15 | 6.92 | 8.81 | 6.23 | noise bench, estimate, worse of N = 16 and 32 |
| jitter_stretch (ps) | at most 12, gates nothing | 6.92 | 8.81 | 6.23 | noise bench, estimate |
| logic_bench (failures) | 0 | 0 |  |  | logic bench, logic with the model on each corner's measured ring curves |
| logic_cases | at least 6 | 63 |  |  | logic bench |
| logic_reset (outputs) | 0 | 0 |  |  | reset bench, Icarus |
| flow_setup (ns) | at least 0 | 5.552 |  |  | flow bench, worst of the ss_100C_1v60 and ff_n40C_1v95 Liberty corners, 5 % derate, extracted parasitics of the routed block |
| flow_hold (ns) | at least 0 | 0.131 |  |  | flow bench, as flow_setup |
| flow_violations | 0 | 0 |  |  | flow bench, detailed router |

The settling run from the preset, which gives lock_typical, lock, lock_start and preset_settle, is a
frequency acquisition wherever the lock point lies far from vmid. The model is therefore compared
on a second settling run that starts at the lock voltage (model_agreement) and on the acquisition
itself, each response as a share of its own peak (model_acquisition). In the settling run from the
preset the logic runs in Icarus through ngspice's d_cosim, connected as the datasheet connects it:
ref_clk on pll_core's ref_out and fb on fb_out, each net with 20 fF of route and one cell input, and
the window's delay cell at its ngspice delay at the corner. It opens the preset on a falling
reference edge, and its lock detector judges the run (logic_lock) from the phase at its own pins
(lock_window_share). The run goes on for 256 cycles after release, past the 250 of logic_lock. The
model bench's cold start takes the same connection, with pll_core's paths from ref_in and fb to the
logic's pins measured by its path deck at the corner.

### Drawn stage

`signoff run signoff/ring_stage.toml` ended in SIGNOFF PASS in the whole run of commit d65374f
(no DRC error, LVS matched, 11088 um2 a stage, no select gate in the stage). Four extracted stages
at a fixed 3 mA, with their select lines driven by the bench:

| Stage bench, extracted | tt | ss | ff |
|---|---|---|---|
| band 0 (MHz), this stage / first drawing | 866.97 / 832.10 | 822.52 / 788.37 | 919.38 / 883.78 |
| band 15 (MHz), this stage / first drawing | 296.64 / 296.09 | 261.44 / 260.88 | 341.89 / 341.29 |

The first drawing's figures are those of the whole run of commit 1b16288. Band 0 at slow_cold
reaches 800 MHz at 1.10 V or less (804.84 MHz at 1.10 V, tuning bench at the crossing).

### Crossings

`make crossings` runs the shortest bench of each block at six crossings
(`crossings/pll.crossings.toml`), outside CI. Their figures are in the bench reference.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics, one block a file |
| `layout/` | the Magic script of the drawn ring stage and the reduction of its extraction |
| `spice/` | hand-written levels: `ring`, `divider`, `pll_front`, `pll_core`, the fitted `ring_model` and the behavioural blocks of the bring-up |
| `rtl/` | the control logic, synthesisable SystemVerilog, top `pll_ctrl` |
| `flow/` | the OpenROAD flow script of the logic: `config.mk`, the SDC, its hooks and `run.py` |
| `model/` | the real-number loop model, one block a file, and its testbenches in `model/tb/` |
| `benches/` | command benches run by `signoff`, with their decks and SystemVerilog testbenches |
| `opal/` | measurement code of the benches, the loop equations (`loop.py`), the noise budget (`noise.py`), the block measurements of the model (`parameters.py`, `margin.py`), the start-up run (`startup.py`) and the model's runner (`model.py`) |
| `tests/` | tests of the measurement code, the equations, the model and the logic, with their inputs in `tests/cases/` and the planted bugs in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `crossings/` | the crossing corners, run by `make crossings` and not by CI |
| `doc/` | datasheet, bench reference, CI time, design review, design failures, plots and the scripts that make them |

## CI time

The last whole run, `.ci/run` of commit 8ba56d3 on 8 cores, took 71.4 minutes and 8.94 CPU hours, over the 45 minutes and the 3.5 hours (open item `ci_time`; each bench's and fault's CPU in the CI time reference).

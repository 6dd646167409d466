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
the typical corner. The second runs the project's tests of its measurement code, the loop
equations, the noise budget, the loop model and the logic. `make CORNER=ss loop` runs another
corner, and `make tuning`, `make pfdcp`, `make divider`, `make clk_buf`, `make model`,
`make noise`, `make bank`, `make startup`, `make logic` and `make reset` run the other benches,
`make tuning_curves` the tuning sweep with the window's middle for the plot, and
`make model_bands` the model bench with every band measured. The bench
reference (`doc/benches.rst`) describes how each bench runs and the runs that shaped it.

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

`make crossings` runs the shortest bench of each block once at the four crossings of the
specification's ranges (`crossings/pll.crossings.toml`): slow_cold (ss, 1.71 V, -40 °C, high res
and cap), fast_hot_low (ff, 1.71 V, 125 °C, low res and cap), slow_low_rc (ss, 1.71 V, 125 °C, low
res and cap) and fast_high_rc (ff, 1.89 V, -40 °C, high res and cap). CI does not run them. Every
figure is from the schematic without mismatch samples.

| Figure | slow_cold | fast_hot_low | slow_low_rc | fast_high_rc | Run |
|---|---|---|---|---|---|
| phase_margin (deg) | 51.94 | 53.48 | 52.15 | 51.97 | model bench, commit 6c6ca4d |
| cold_lock (us) | 17.49 | 14.29 | 14.29 | 17.49 | model bench, commit 6c6ca4d |
| static_phase_error (ps) | 99.1 | 45.5 | 71.7 | 41.8 | pfdcp bench, commit a5354a6 |
| startup_settle (us) | 0.5945 | 0.4297 | 0.542 | 0.2962 | start-up bench, commit a5354a6 |
| range_low / range_high (MHz) | 127.8 / 908.4 | 314.2 / 1286.8 | 277.9 / 1164.6 | 183.8 / 1164.0 | tuning bench, commit c4f1cbe |
| divider_count, clock rows | met | met | met | met | divider and clk_buf benches, commit 064e8a4 |

With one 10 kohm Rz the margin at the passive pairings was estimated at 48.75 and 49.22 deg. The
filter now switches Rz with the ratio, which the datasheet's loop section explains.

### CI time

The whole `.ci/run` of commit 5706fbe, with the ratio-switched filter, took 2331 s (38.9 minutes)
of wall time and 4.82 hours of CPU (289.0 minutes of user and system time) on the 8 cores of this
session's machine, and ended in SIGNOFF OPEN with only the flow rows open and the three faults
caught (spec check 2002 s, faults 308 s). The same machine then ran commit e119a05, whose
circuits and benches took 3.78 hours as commit dbafed2 on an earlier machine of the same kind: it
took 2592 s and 5.47 hours (328.4 minutes). A last run, of commit cc09d53 (the circuits and
benches of 5706fbe with documents only added), took 1975 s (32.9 minutes) and 4.11 hours (246.3
minutes), with every figure as in the run of 5706fbe. This machine therefore takes 10 to 45 % more
CPU time than the earlier one for the same work, and the same work moved by 15 % between two of
its runs (per-bench figures below). Every run on it misses the 3.5 hours, so `ci_time` stays open.

The whole `.ci/run` of commit 6a1b189 (a clean clone with an empty HOME and a copy of the shared
documents beside it, this machine's 8 cores, nothing else running) took 1750 s (29.2 minutes) of
wall time and 3.52 hours of CPU (the `times` line: 208 min 59.8 s of user and 2 min 5.1 s of
system time of every process it waited for). Its spec check took 1510 s and its faults 228 s, and
it ended in SIGNOFF OPEN with only the flow rows open and the three faults caught. Every figure of
the results table came out as in the run of commit ea5e3fa. The wall time meets the 45 minutes,
and the CPU time is 0.02 hours over the 3.5 hours, so `ci_time` stays open.

Every ngspice process of a run takes one of `OPAL_SLOTS` slots (the machine's cores unless set),
lock files in the system's temporary folder that every bench shares, so the processes never
outnumber the cores. A process that finds no free slot waits, and the loop bench, the longest
chain, asks more often than the others. A session that waits for other decks gives its slot back
meanwhile. With the slots, `.ci/run` lets a bench run three decks at once (`OPAL_JOBS=3`) and the
model bench five. Before, the run held 12 to 15 processes on the 8 cores for its first 15 minutes,
and an overfull machine costs CPU: a bank sample took 52 to 65 s of CPU with 8 copies at once on
the 8 cores and 77 to 86 s with 16 (scratch runs of one sample's deck, commit 27f6895). The same
sample had taken 121 s inside the run of commit ea5e3fa and took 60 s alone.

| Run (clean clone, 8 cores) | Wall (min) | CPU (h) | Spec check (s) | Faults (s) | Processes |
|---|---|---|---|---|---|
| 0f3b393, on another machine of this kind | 152 | 16.7 | 8296 | 798 | up to 2 a bench |
| f58082f | 68.9 | 7.1 | 3757 | 359 | up to 2 a bench |
| 5d09861 | 45.8 | 4.47 | 1890 | 846 | 1 a bench; the loop's settling run beside its transistor run |
| ea5e3fa | 44.6 | 5.58 | 2366 | 294 | 1 a bench; the loop's fit 4, the model bench 5 |
| dbc3ec8 | stopped at 33 | | | | 1 a bench; the loop's fit 2, the model bench 2 |
| 6a1b189 | 29.2 | 3.52 | 1510 | 228 | at most 8 (one a core), up to 3 a bench, the model bench 5 |
| dbafed2, with the noise bench's 40 kicks and vmid line and the cold start at every ratio | 30.1 | 3.78 | 1588 | 203 | as 6a1b189 |
| 5706fbe, ratio-switched filter, tuning nodesets, on this session's machine | 38.9 | 4.82 | 2002 | 308 | as 6a1b189 |
| e119a05 (the circuits and benches of dbafed2), on the same machine after it | 43.2 | 5.47 | 2339 | 232 | as 6a1b189 |
| cc09d53 (5706fbe with documents), on the same machine after it | 32.9 | 4.11 | 1745 | 212 | as 6a1b189 |

The run of commit dbc3ec8 was stopped after 33 minutes, before its record had to be written: its
bank samples had started at 30 minutes, against 27.6 minutes in the run of commit ea5e3fa. The run
of commit 5d09861 had four scratch decks of about 25 s running beside its fault check.

ngspice CPU minutes of each bench in the run of 6a1b189 (the figure `ngspice_cpu_s` that each bench
prints; the logic and reset benches run no ngspice and took seconds), with the minute at which
each corner's run started and its wall time:

| Bench | tt | ss | ff | Started (min) | Wall a run (min) |
|---|---|---|---|---|---|
| loop | 21.3 | 20.2 | 29.1 | 0.0 | 17.2 to 20.4 |
| tuning | 9.3 | 8.3 | 13.9 | 0.0 | 3.3 to 13.1 |
| noise | 3.9 | 3.8 | 5.6 | 0.0 to 3.3 | 13.3 to 18.8 |
| model | 4.9 | 5.2 | 7.1 | 3.8 to 13.1 | 3.9 to 8.6 |
| pfdcp, nominal; 8 samples at ss | 3.0 | 2.2; 5.7 | 3.6 | 13.3 to 18.8 | 1.9 to 4.0 |
| bank, 20 samples at tt | 21.4 (20 samples) |  |  | 18.8 to 21.3 | at most 1.4 |
| divider | 3.2 | 2.8 | 3.7 | 21.7 to 22.2 | 1.7 to 2.2 |
| clk_buf | 1.9 | 2.0 | 2.2 | 22.3 to 22.6 | 1.7 to 2.6 |
| startup | 0.8 | 0.7 | 1.2 | 22.6 to 23.4 | 1.2 to 1.6 |
| logic, reset | no ngspice | | | | under 1 |

The three runs on this session's machine, in ngspice CPU seconds of each bench, all corners and
samples together (the spec check alone, without the faults):

| Bench | e119a05 | 5706fbe | cc09d53 |
|---|---|---|---|
| loop | 6161 | 5282 | 4764 |
| tuning | 3530 | 2417 | 2123 |
| noise | 2406 | 2147 | 1828 |
| model | 1559 | 1267 | 1108 |
| pfdcp, with 8 samples at ss | 1127 | 1317 | 1090 |
| bank, 20 samples | 1723 | 1452 | 1452 |
| divider | 845 | 702 | 542 |
| clk_buf | 473 | 447 | 322 |
| startup | 257 | 248 | 161 |
| all | 18081 | 15279 | 13390 |

The changes between the two (the filter's two added AC points, about 15 s in each small-signal
deck, and the tuning nodesets, about 25 s less a corner at tt and ss) are smaller than the
difference, which also shows in benches that neither change touches (divider 845 against 702 s).

The spec check's ngspice processes took 3.12 hours and the faults' 0.35 hours, so Python, the
build and the tests took under 2 minutes. The longest chain is the loop bench at ff: band search
135 s, fit 203 s and the transistor run 884 s of wall, 20.4 minutes in all, with the settling run
and the model comparison beside the transistor run. Of the loop bench's CPU at tt, ss and ff the
fit took 438, 345 and 554 s and the transistor cycles 575, 582 and 837 s. The faults rerun their
rows' benches at every corner of the row on a patched copy: `unreset_bypass` the logic's reset
test (seconds), `startup_gate` the start-up bench (203 s of CPU in all) and `pump_unit_doubled`
the model bench (1144 s), which sets the faults' wall time. A machine with two cores would need
about 106 minutes for this run, under the 120 minutes after which CI stops a run, but with little
room.

The levers below were each measured on one bench at one corner against the bench before it, and
kept only where its figures agreed (frequencies within 0.1 %, times within 1 %, or within the
bench's own repeatability, which is named where it was the measure). CPU seconds taken on a
shared machine moved by up to 40 % between identical runs, so time points or decks are given
beside them. All runs are on the schematic.

| Bench | Lever | Measured | Kept |
|---|---|---|---|
| tuning | each point pauses, on a count of time points, at the last edge it needs; 3 settling cycles instead of 5; the four sequences share `OPAL_JOBS` sessions | tt: 72,645 to 59,272 time points, 883 to 693 s; every frequency within 0.065 % (tt) and 0.071 % (ff), drift and plates unchanged (commits aa37af9 and a88b8f4) | yes |
| tuning | one transient a control voltage, the band code stepped every 20 cycles | a transient keeps band 0's step, so the later bands ran at up to 3.2 times their steps: 38,217 time points at 1.20 V against 14,455, and up to 0.158 % high | no |
| tuning | pauses on a simulated time | one edge moved by 0.1 ps, and ring_drift read 0.0016 % instead of 0.0003 % | no |
| bank | each code's run stops half a period after its last counted edge; `noopiter` at its operating points | 7.4 % fewer time points, about 10 % less CPU, every band figure of samples 1 to 3 unchanged (commit 526ca13) | yes |
| bank | each stage's capacitance by `.ac` instead of oscillation | 16 to 25 s a sample against about 74 s, but step ratios off by up to 0.041 | no |
| bank | two counted cycles instead of four | band 0 moved by 0.17 to 0.72 % | no |
| divider | the runs that only count edges take their clock from an expression without breakpoints | 115,071 to 73,414 time points, 231 to 178 s at tt, every figure unchanged (commit ab4a8c6) | yes |
| divider | the same clock for the delay and power runs | divider power 0.156 to 0.253 mW | no |
| noise | every ring run of a process in one ngspice session, the start supply held by a switch through the operating point; short runs stop past their last edge | decks 15 to 6, 306 to 237 s at tt; jitter 8.76 to 8.80 ps, within the 8.67 to 8.80 ps that a 0.1 mV change of the start supply gives the old bench (commit ece583c) | yes |
| noise | short runs paused by `stop when` | a pause moved a frequency by 1.5e-4 | no |
| pfdcp | runs end 0.5 ns after the last window instead of 2 ns | 1.5 % fewer time points, every figure unchanged | yes |
| pfdcp | a 40 ps step on the ring transient | more time points (3,214 against 3,048) | no |
| model | each band read at the first period that settles; the probe at 20 steps a cycle; several control voltages a process; `noopiter` in the small-signal deck | 10 % fewer ring time points, 17 % fewer small-signal iterations; frequencies within 0.011 % (tt) and 0.036 % (ff), phase_margin within 0.011 deg (commits 0db6e0c to 7e60401) | yes |
| model | the PFD deck at a 30 or 40 ps step | static error moved 0.9 ps, the up delay 0.64 and 1.3 % | no |
| loop | the model comparison runs the ring in the band in use alone | 238 to 144 s in a scratch run at tt; model_error_pct 10.51/5.71/13.72 to 10.56/5.67/12.43 % at tt/ss/ff, because band 3 at ff is now read after its own start rather than after band 0 | replaced by the fit's ring below |
| loop | band search trials at reltol 1e-3 | 24 to 38 % less search CPU, the same bands, search frequencies within 0.056 % (commit 8f95ccd) | yes |
| loop | fit runs stopped at 40 ns | 27 % fewer fit time points, fit within 0.09 %; at ss lock_phase_end 0.236 to 0.205, lock 138 to 151 cycles, start_error 1680 to 1600 ps | no |
| loop | the fit in one session; search trials that continue from the last; a closer first hold voltage; the settling run at a 1 ns step | saved 14 s of 363; moved a trial by 2.5 %; the hold is set by vmid's ringing, not the guess; start_error 1640.7 to 1549.3 ps | no |
| all | `.options bypass=1` (band 0 at 1.20 V, 20 ns, tt, scratch deck) | 11 % less CPU, frequency 0.06 to 0.14 % low; with reltol 1e-4, 26 % less than reltol 1e-4 alone but 24 % more than the default | no |
| all | abstol 1e-9 or 1e-10, vntol 1e-5 | the same Newton iterations | no |
| tuning | the drift run at 26, 35, 40 or 44 steps a cycle instead of 52 (drift sequence alone, each corner) | at 35 the drift stayed within its noise and the plates within 1.4 mV, but ff took 507 s against 365 s (8 to 11 times more rejected steps at -40 degC), so the three corners cost 1009 s against 979 s; at 26 ring_drift read 0.016 % (tt) and 0.035 % (ss) | no |
| loop | the fit's four decks at once, whatever `OPAL_JOBS` allows | the same decks and figures; the fit's wall at ff fell from 710 to 181 s in a bench run (commit e35b7b3), and in the whole run of ea5e3fa, with the model bench at five, the machine held 12 to 15 processes in its first 15 minutes | yes |
| loop, model | the fit and the model bench two decks at a time (run of commit dbc3ec8) | its bank samples started at 30 minutes against 27.6, and the run was stopped at 33 minutes | no |
| loop | the model comparison takes the ring of the band in use and the divider delay from the loop's own fit, and runs only the small-signal and PFD decks | model stage 224/241/285 s to 123/132/154 s of CPU in the whole runs of 5d09861 and ea5e3fa; model_error_pct 10.95/5.60/14.31 % against 10.56/5.67/12.43 %, every other loop figure unchanged | yes |
| model | one process a ring control voltage, and every deck in one pool of `OPAL_MODEL_JOBS` | figures identical at pool sizes 1, 2 and 3 (commit 563768f) | yes |
| model | ring sweeps at 34 steps a cycle of band 0 instead of 40 | 14 % fewer ring time points; band 0's top 0.07 % lower, phase_margin unchanged at tt and 50.19 to 50.18 deg at ff, lock_time unchanged (commit 0c7bfef) | yes |
| model | ring sweeps at 30 steps a cycle | band 0's top 0.14 % lower | no |
| model | the PFD deck at reltol 1e-3, at 3e-4, or at a 25 ps step | down delay 1.04 % and 0.86 % longer, static error 2.7 % larger | no |
| all | every ngspice process takes a slot of the machine's cores, and a bench runs up to three decks at once | whole run of 6a1b189 against ea5e3fa: 3.52 against 5.58 hours and 29.2 against 44.6 minutes, every figure the same; a bank sample's deck 52 to 65 s of CPU with 8 copies on 8 cores, 77 to 86 s with 16 | yes |
| loop | the fit's four decks at reltol 1e-3 instead of 1e-4 | fit frequencies within 0.003 to 0.068 %, fit CPU 438 to 286 s (tt) and 345 to 280 s (ss); but start_error 1640.7 to 1571.2 ps (tt) and 1680.0 to 1611.7 ps (ss), locked_cycles 117 to 120 and 138 to 142, model_error_pct 10.95 to 11.23 and 5.60 to 4.69 % (loop bench at tt and ss on commit f132516 against the whole run of 6a1b189) | no |
| tuning | the rows' sweep at the window's ends (0.50 and 1.20 V); the middle chain in `make tuning_curves` | every printed figure at tt unchanged; 464 s of CPU for the bench at tt with three processes on an otherwise idle machine (commit 6a1b189) | yes |
| tuning | every operating point starts from `.nodeset` lines of the bias_beta and v2i levels, which a deck of those two cells alone gives at the session's control voltage (0.3 s of CPU a corner); first on all 36 of their nodes | tt: 220,513 to 210,947 Newton iterations (the operating points' 10,813 to 1,247), the same 209,700 transient iterations and 49,859 time points, every printed figure and tuning.csv unchanged; but 16 operating points of the deck took 12.2 against 16.8 s at tt and 33.6 against 23.8 s at ff, where they still fall back to gmin stepping, because every nodeset adds device evaluation time to each iteration (commit 4760e41, scratch decks side by side) | replaced by the next |
| tuning | the same on vmid and the v2i's mirror gate alone | tt: 210,967 iterations, the same transient iterations and time points, every printed figure and tuning.csv unchanged; 16 operating points 7.0 against 18.8 s at tt and 24.1 against 22.2 s at ff; at ss every band tried converged directly (30 to 35 iterations against 175 to 209), at ff none; about 25 s less at tt and at ss and 4 s more at ff (commit 2fbf04a) | yes |
| bank | the same two nodesets in place of `noopiter` | sample 1 at tt: 24,028 to 21,090 iterations, 65.4 against 71.9 s of CPU side by side; but in sample 2 band 3 moved by 0.096 %, smallest_step_mhz from 13.619 to 13.684 and least_step_ratio_band from 15 to 11, where gmin stepping in 20 steps, the same operating point reached another way, moved sample 2 by under 0.001 % and sample 1 by 0.03 %; the 36 nodesets moved them the same way (bench at tt, 2 samples, on commit 2fbf04a) | no |
| loop | the same nodesets in the oscillator decks | the search deck's operating point still falls back to gmin stepping (1,098 to 1,100 iterations against 1,094), with the two nodesets, with the divider, multiplexer and buffer nodes added, and even with all 492 nodes set from the deck's own operating point, so no nodeset can make it converge directly; the operating points are 14 % of the search's iterations and 3 % of a fit deck's (scratch decks of the search at tt, commit 2fbf04a) | no |
| divider, clk_buf | a `.save` line of the vectors that each run writes | the same waveforms; at tt the clock buffer's switching deck took 55.8 against 59.1 s and the divider's counted chain 91.5 against 92.4 s, side by side (commit c9f162e) | yes |
| divider | the sweep stopped at its first miscount | at tt the first miscount is at 3500 MHz, the sweep's last point, so nothing would be saved | not made |

Five attempts at the run's time are recorded. The first (commits 71b70eb to f58082f) split the
tuning bench into four decks, ran the pfdcp bench as one deck of the V/I alone with three ring
points, shortened the divider bench and ran the loop's transistor cycles as one paused run: 82 and
then 68.9 minutes, and 7.1 hours of CPU. The second is the first block of levers above, with one
process a bench (run of commit 5d09861, 45.8 minutes and 4.47 hours). The third adds the loop
comparison from the fit, the model bench's steps and pool and the processes of the fit and the
model bench (run of commit ea5e3fa, 44.6 minutes and 5.58 hours). The fourth holds the whole
run's ngspice processes to the machine's cores and drops the tuning bench's middle chain (run of
commit 6a1b189, 29.2 minutes and 3.52 hours). Before the fourth, the CPU time of the same work
moved with the load on the machine by half or more: the noise bench at tt cost 288 s of CPU in
the run of commit 5d09861, 366 s in that of ea5e3fa, 515 s in that of dbc3ec8 and 235 s in that
of 6a1b189, with the same decks. What remains is mostly the cost of a time point. A tuning point at
tt spends about 75 % of its time evaluating devices, at about four Newton iterations a time point
(ngspice's own count), and the ten transistor cycles, the 200-cycle settling run, the 20 bank
samples and the drift run's 400 ns are set by the specification. The fifth attempt (commits
4760e41 to 2caf897) gave the tuning bench's operating points a first guess and the divider and
clock buffer benches save lines, measured in the table above, which save an estimated 70 s of a
run; the runs of 5706fbe, e119a05 and cc09d53 on this session's machine are the record of that
attempt.

A profile of the benches at tt (commit 4760e41, ngspice's own counts, which every session now
writes to its log on closing) puts the rest in the transients as well. The loop's transistor
cycles took 103,780 Newton iterations over 22,180 time points for 493 ns, so their 25 ps step
sets the count, and their operating point is 1.2 % of the iterations. A fit deck took 17,002
iterations over 4,023 time points and 701 rejected ones, and 4.4 s of its 65 s went into reading
and expanding the netlist. Only the bank (14 % of a sample's iterations), the search (14 %) and
the tuning bench (4.9 %) spend a noticeable share on operating points, where on the tuning deck
an iteration of gmin stepping cost about 3.9 ms against 2.7 ms for a transient one. The tuning
bench's nodesets therefore save about 25 s at tt and at ss, and the bank's, which would save about
6 s a sample, move its step figures. The noise bench's stage decks, 16 `.noise` operating points
of about 280 iterations each in 10.6 s of CPU, are the one other place where they would count.
The largest single item that no bench lever reaches is the `pump_unit_doubled` fault, which reruns
the model bench at every corner (1144 s of the run of commit 6a1b189).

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
| `doc/` | datasheet, bench reference, design review, design failures, plots and the scripts that make them |

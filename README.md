# opal-weave

opal-weave is an integer-N charge-pump PLL for SKY130 that makes the 400 to 800 MHz clock of a
network-on-chip fabric from a 25 MHz reference, at 1.8 V ±5% from -40 to 125 °C. A tri-state PFD
of kit flip-flops drives a current-steering charge pump whose dummy branch is held at the control
voltage by a unity-gain amplifier. A passive second-order filter of res_high_po and MIM capacitors
sets the control voltage of a V-to-I converter, which feeds a four-stage pseudo-differential ring.
Each ring stage carries a 16-unit thermometer bank of MIM capacitors, switched in a
gradient-cancelling order, so the band code places the range and the control voltage tunes within
a band; a 200 kohm resistor and a minimum transmission gate tie the bottom plate of every unit that
is off to vmid. The pump current is P times a copy of the ring current, so the loop bandwidth follows the
divide ratio and not the band or the corner. Every block is a transistor circuit on the kit.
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
`make noise`, `make bank`, `make startup`, `make logic` and `make reset` run the other benches.

The project needs `signoff`, the sign-off command of this machine, together with ngspice, xschem,
Icarus Verilog, Yosys and Python 3 with NumPy (and matplotlib for the plots). `signoff run
signoff/pll.toml` judges every row at every corner. Only a run whose last line is `SIGNOFF PASS`
is signed off. Until every row is met it ends in `SIGNOFF OPEN`, with the open rows in
`signoff/pending`.

## Results

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit
bc51f23 with an empty HOME (`signoff run signoff/pll.toml`, every bench at tt, ss and ff). The
circuit figures come from transistor schematics with estimated wire loads, simulated by the bench
named in the last column. No block is drawn, so no figure comes from an extracted layout. The
cold_lock and phase_margin figures come from the model bench: the loop model and the loop
equations with every parameter measured on the schematic at that corner. The jitter figures are
estimates from simulated sensitivities and device noise, not the jitter of a transient. A figure
marked "not run" was not printed by that run; the open items say why.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 224.74 | 179.08 | 297.77 | tuning bench |
| range_high (MHz) | at least 800 | 1232.66 | 1011.36 | 1530.84 | tuning bench |
| band_overlap (%) | at least 10 | 38.79 | 37.86 | 43.54 | tuning bench |
| ring_drift (%), own row | at most 0.01 | 0.0003 | 0.0000 | 0.0011 | tuning bench, band 0 at 0.85 V, 400 ns |
| no_missing_band (bands) | 0 | 0 (worst of 20) | | | bank bench, 20 fixed-seed samples at tt, 2 % gradient |
| static_phase_error (ps) | at most 200 | 54.2 | 72.7 | 41.0 | pfdcp bench, nominal devices |
| static_phase_error_mismatch (ps) | at most 200, ss | | 146.8 (worst of 8) | | pfdcp bench, 8 fixed-seed samples at ss |
| pfd_reset (ps), own row | at least 250 | 494.2 | 685.6 | 370.4 | pfdcp bench |
| divider_count, own row | 0 | 0 | 0 | 0 | divider bench |
| clock_swing (%), own row | at least 90 | 102.5 | 102.4 | 102.2 | clk_buf bench, 800 MHz into 1 pF |
| clock_rise (ps), own row | at most 250 | 142.9 | 166 | 123.2 | clk_buf bench |
| clock_fall (ps), own row | at most 250 | 117.9 | 152.3 | 91.6 | clk_buf bench |
| mux_runts, own row | 0 | 0 | 0 | 0 | clk_buf bench, bypass, hold and ring stop |
| startup_settle (us), own row | at most 1 | 0.3534 | 0.5696 | 0.2194 | start-up bench |
| startup_vmid (V), own row | 0.78 to 0.92 | 0.845 | 0.8026 | 0.8873 | start-up bench |
| startup_ring_current (%), own row | at most 2 | 0.01078 | 0.3267 | 8.445e-05 | start-up bench |
| cold_lock (us) | at most 25 | 14.730 | 16.010 | 13.450 | model bench, logic with the model, worse of N = 16 and 32 |
| phase_margin (deg) | at least 50 | 54.11 | 51.73 | 50.95 | model bench, loop equations, every band and even N |
| preset_settle (mV), own row | at most 10 | 0.00 | 0.00 | not run | loop bench, settling run |
| lock_start (ps) | at least 1000 | 1526.7 | 1609.4 | not run | loop bench, settling run |
| lock_typical, lock (cycles) | at least 10 | 94 | 114 | not run | loop bench, settling run, of 200 |
| model_agreement (%) | at most 20 | 54.57 | 22.46 | not run | loop bench, model against the settling run |
| lock_count (cycles) | 0 | 0 | 0 | not run | loop bench, transistor cycles |
| lock_correction (sign) | 1 | 1 | -1 | not run | loop bench, transistor cycles |
| lock_phase_end (ratio), own row | at most 0.5 | 0.353 | 10.494 | not run | loop bench, transistor cycles |
| lock_phase_slope (ps a cycle), own row | at most 40 | 62.3 | 405.9 | not run | loop bench, transistor cycles |
| reference_spur (dBc) | at most -35, ss | not run | not run | not run | loop bench, transistor cycles locked by phase |
| power (mW) | at most 28, tt | 6.625 | 5.985 | not run | loop bench, transistor cycles |
| jitter (ps) | at most 15 | 13.29 | 15.48 | 11.96 | noise bench, estimate, worse of N = 16 and 32 |
| jitter_stretch (ps) | at most 12, gates nothing | 13.29 | 15.48 | 11.96 | noise bench, estimate |
| logic_bench (failures) | 0 | 0 |  |  | logic bench, logic with the model |
| logic_cases | at least 6 | 28 |  |  | logic bench |
| logic_reset (outputs) | 0 | 0 |  |  | reset bench, Icarus |
| flow_setup, flow_hold, flow_violations | | | | | not measured: the OpenROAD flow script is not written |

The transistor cycles missed their new phase rows. At tt they started 462 ps behind the
reference instead of 300 ps and ended 154 ps ahead, still correcting at 62 ps a cycle. At ss the
transistor ring started at 826 MHz, 3 % above the 800 MHz that lock control had measured at the
same control voltage, and the phase ran away with the wrong sign of correction, although the
count row still passed. The cause is the bank's plate holds: lock control feeds vmid from a 0.85 V
bench source, the transistor loop from bias_beta (0.80 V at ss), and the ring's frequency follows
vmid by about 0.43 MHz/mV through the hold devices (the same lock-control deck with vmid at 0.80 V
ran at 815.8 MHz instead of 794.5 MHz). The ff loop bench stopped before it printed a figure,
because ngspice reached the transistor loop's operating point only by source stepping, which
passed through a singular matrix at the reference follower's node, and the bench stops on any
such line. Both are listed as open items with their repairs.

The bank bench found no missing band in any of its 20 samples at tt, and the pfdcp bench's
8 mismatch samples at ss gave at most 146.8 ps. The band search picked band 1 at tt, band 0 at ss
and band 3 at ff. The settling runs locked at 0.730 V (tt) and 0.784 V (ss). The model's phase
step stayed within 20 % of the settling run at neither corner (54.6 % at tt, 22.5 % at ss): the
preset ring runs 9 % fast at tt, so the response is mostly the pull-in of that frequency error.

The jitter estimate is 13.3 ps at tt, 15.5 ps at ss and 12.0 ps at ff (N = 16 at each), with the V/I mirror at
1:1. Before that change the V/I's noise dominated (22.9 ps at ss, noise bench, commit a469083);
now the ring's own share (12.8 ps at ss, noise bench, commit d12ffee) is the largest, so the ring
must be resized (more current and capacitance in proportion, or longer devices) before the stage
is drawn. The what-if with ring_stage's wire loads doubled put band 0 at 894.0 MHz at ss and
1.20 V (tuning bench on a copy, schematic), above 800 MHz, so the stage needs no widening for it.

After that run the ring stage was resized for jitter and its off-plate holds were replaced, as the
design failures "Off plates rectified by their hold pfets" and "Ring sized for jitter" describe.
Every device of the stage, the MIM units and the wire loads on its outputs and supply are four times
as large, the V/I's ring mirror is 512 : 2048, and each off plate is held at vmid through a 200 kohm
xhigh_po resistor and a minimum transmission gate. The noise bench then gave the figures below
(commit 86355a7, schematic, estimate, worst ratio N = 16 at each corner). The tuning, bank, pfdcp,
model and loop benches were not rerun on that commit.

| Corner | jitter (ps) | ring (ps) | V/I (ps) | Rz (ps) | pump (ps) | ring power at 400 MHz (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|
| ss | 10.29 | 5.65 | 7.38 | 3.93 | 1.99 | 3.86 | 19.1 |
| tt | not measured | | | | | | |
| ff | 8.05 | 4.52 | 5.84 | 2.89 | 1.36 | 5.86 | 21.8 |

At tt the bench stopped: three of its ring decks started from a false operating point with vmid
below ground, which the design failure "False operating point through the hold resistors"
describes. At ss the bench took 19.1 CPU minutes against 6.8 before the resize (15.48 ps on commit
7138457) and the budget's 8, because each ring deck costs about 1.65 times as much (43 against
71 CPU seconds for 20 ns of the ring at ss) and the gain now takes one more run a ratio. The range
was checked with scratch decks of the same netlist, not the tuning bench: band 15 at 0.50 V runs
at 190.1 MHz (ss), 228.8 MHz (tt) and 290.2 MHz (ff), band 0 at 1.20 V at 1300.5 MHz (ss) and
1838.1 MHz (ff), and bands 0 and 1 overlap by 27.1 % (ss) and 39.5 % (ff). With the wire loads on the stage's outputs and supply
doubled, band 0 runs at 1118.4 MHz at ss and 1.20 V (scratch deck, vmid from bias_beta).

### CI time

The whole `.ci/run` of commit bc51f23 (clean clone, empty HOME, this machine's 8 cores) took
4863 s (81 minutes) of wall time and 9.6 hours of CPU time (571 minutes user, 3.5 system), 7.1
cores on average; it ended in SIGNOFF FAIL, for the reasons below. That is over the 45 minutes
that CI must keep to and the 4 hours of CPU aimed at, so it is an open item (`ci_time`). The spec
check took 4614 s and the faults 224 s. The wall time of each bench run, from the start of the
sign-off run (minutes):

| Bench | tt | ss | ff | Starts |
|---|---|---|---|---|
| tuning | 34.8 | 35.8 | 50.7 | at 0 |
| bank, 20 samples at tt | 3.8 a sample, 75.0 in all | | | at 0, five at a time |
| model | 9.9 | 10.0 | 13.2 | at 15 |
| loop | 41.3 | 38.5 | 38.0 (stopped at the transistor run) | at 16 (tt, ss) and 25 (ff) |
| pfdcp | 35.4 | 28.0 | 42.0 | at 25 to 35 |
| pfdcp, 8 samples at ss | | 4.4 a sample, 35.2 in all | | at 36 |
| noise | 10.5 | 9.1 | 12.6 | at 57 |
| divider | 12.1 | 12.2 | 12.5 | at 60 |
| clk_buf | 3.4 | 3.3 | 3.3 | at 63 |
| startup | 2.1 | 1.5 | 2.5 | at 67 |
| logic, reset (no corners) | 1.1, 0.0 | | | at 59 |

signoff starts the bench runs in the order of the rows, so the tuning and bank benches take the
cores first and the loop bench, the longest chain, starts 16 to 25 minutes in; the last run, pfdcp
at ff, ended at 77 minutes. The run's verdict was SIGNOFF FAIL because the list of open items
committed with it did not yet hold the rows that it showed missed (the ss transistor cycles, the
stopped ff loop bench), and because the patch of the pump-unit fault no longer applied to the
1:1 V/I. Both were mended after the run, in the list of open items and the patch; the faults alone
were then rerun (see below). With the model fault's three model bench runs, the whole run is
expected to take about 95 minutes.

The three faults of that run's configuration are `unreset_bypass` (logic, row logic_reset),
`startup_gate` (bias_beta, row startup_vmid) and `pump_unit_doubled` (v2i, row phase_margin). The
first two were caught in the whole run. The third's patch no longer applied to the 1:1 V/I in that
run, which signoff counted as a fault not planted; it was remade after the run, and
`signoff run signoff/pll.toml --only faults` on commit 76001f9 then planted it and the model bench
on the patched copy read 44.41 deg at tt and 39.57 deg at ss (schematic, loop equations), against
the 50 deg of phase_margin. That faults run was stopped there, before its clean runs of every
bench, so its own verdict was not reached.

## Loop bench

The loop bench measures the blocks that it needs at its corner, then runs the loop in two parts
side by side:

1. Band search. The ring, divider and output path run on transistors at the 0.85 V preset, and a
   successive-approximation search over the band code picks the band as the logic will. One
   ngspice process runs the four 20 ns trials, with the band inputs altered between them.
2. Fit. The ring and divider run on transistors at four control voltages in that band. The supply
   current and frequency are fitted as polynomials in the ring supply voltage, and the divider
   delay is taken from the same runs.
3. Settling run, in a thread of its own. The PFD, pump, amplifier, filter, V/I and bias are
   transistors, and the ring and divider are the fitted model `ring_model`. The preset holds the
   control voltage at vmid for 4 reference cycles while the ring frequency is measured, then
   releases with the feedback 1.5 ns behind the reference, for 200 reference cycles. The same
   thread then measures the loop model's parameters at the corner (`opal/parameters.py`, the model
   bench's decks), runs the model's phase step from the settling run's own start and prints
   `model_error_pct`. If the model cannot run, only that figure is missing.
4. Lock control and transistor cycles, beside the settling run. Two 40 ns transistor runs of the
   ring, divider and output path, 5 mV either side of the fit's lock voltage, give the voltage at
   which the transistor ring runs at 32 times the reference. The whole loop (`pll_core`) then runs
   on transistors from there. For 1.5 reference periods the reference follows the feedback through
   a source with the reference's 1 ns edge, so that the ring and divider start with the pump quiet,
   and the reference input delay is measured on it. The run pauses just after the switch, the
   bench places the reference source so that it leads the next feedback edge by 300 ps at the
   phase detector, alters the source and resumes for ten reference cycles. A run whose supply
   current at t = 0 exceeds 50 mA started from a false operating point and fails the bench.

The transistor cycles are judged by count and by phase. The count accepts a feedback edge anywhere
in a reference period centred on its reference edge, which a loop 3 % off frequency passes for 16
cycles, so two own rows read the phase error at the phase detector through a least-squares line
over the last five reference edges:

| Row | Figure | Limit | Reason |
|---|---|---|---|
| lock_phase_end | phase_end_ratio | at most 0.5 | the line's end over the start offset; a loop with the pump disabled keeps its offset, and the linear loop leaves 0.04 of 300 ps at a 0.65 MHz crossover and 0.32 at 0.4 MHz after ten cycles |
| lock_phase_slope | phase_slope_ps | at most 40 ps a cycle | a frequency error of 0.1 %; a loop 0.3 % off moves 120 ps a cycle, and the correcting linear loop ends at 17 to 27 ps a cycle |

The reference spur is taken from the same four cycles, and only when they meet both rows. The
power, the count and the sign of the correction come from the transistor cycles. Each stage
prints its wall and CPU time (`stage_*`), which no row judges. Every deck saves only the vectors
the bench reads and uses ngspice's KLU solver; no deck sets `bypass`.

`make pump_fault` copies the tracked files to `build/pump_fault`, applies
`tests/faults/pump_disabled.patch` (the pump's switch inputs held at the phase detector's rest
state), runs the loop bench at tt on the copy and fails unless a phase row is missed. It ran once
on commit 4f1b690 (the floating-plate ring): phase_end_ratio 1.228 and phase_slope_ps 82.8, both
missed, while the count row passed with no pump (schematic).

## Model bench and loop model

The loop model (`model/`) is a set of SystemVerilog real-number blocks, one block a file, run in
Icarus: the PFD with its reset delay, the pump (P times a unit current that follows the control
voltage, with its up and down mismatch), the filter (Rz, C1, C2, advanced exactly between events),
the V/I with its pole and the ring per band, and the divider with its delay. It is event-driven and
carries the ring as a phase, so 25 us of cold start with the logic take about a second. Each block
checks its own assertions (the control voltage stays in the window in lock, the pump follows P, the
frequency rises with control and falls with band code), and a failed check fails the run.

The model bench (`benches/model.py`) measures the blocks at its corner through the corner's models:
the ring with its V/I at four control voltages in every band, the pump's unit current and mismatch,
Rz, C1 and C2 by a small AC run of the filter, the PFD and divider delays, the V/I pole, and the
bias start-up time from the start-up bench's simulation (`opal/startup.py`). It then prints:

- `phase_margin_deg`, the least phase margin of the loop equations (`opal/loop.py`) over every band
  that can lock each even N from 16 to 32 at that corner;
- `lock_time_us`, the longer of the cold-start lock times at N = 16 and N = 32, from the logic
  (`rtl/`) with the model, from reset release to the locked flag with the phase error within
  400 ps.

The loop equations take the exact crossover of the third-order loop with the reference's sampling
lag, the loop delay and the V/I pole. A hand-worked case and a test that fails when N/2 or
C1/(C1 + C2) is dropped from the crossover are in `tests/test_loop.py`. The fault
`tests/faults/pump_unit_doubled.patch` doubles the pump's unit copy in v2i and must fail
phase_margin; on a patched copy at tt it gave 42.97 deg (N = 32, band 2, commit 12e74cb).

## Logic

The logic (`rtl/`, top `pll_ctrl`) runs on the reference clock: bias 1 us, preset 1 us, a binary
band search of 4 trials (3 settling and 32 counting cycles each), acquire up to 9.6 us, lock after
4 windows of exactly 16 feedback edges with every edge inside a phase window of one kit delay cell
either side of the reference edge. The count crosses from the feedback domain in Gray code and the
windows open and close on the falling reference edge. hold is asserted from reset and released only
with locked; cal_fail keeps the band and hold. Its ports and registers are in the datasheet.

The logic bench (`benches/logic.py`, `benches/logic_tb.sv`, no corners) closes the logic around
the loop model with each corner's ring typed into `tests/cases/logic_corners.json`, and checks 28
cases: cold start at N = 16 and 32, the search ending on band 0 (ss, N = 32) and band 15 (ff,
N = 16), a calibration that cannot succeed, a loop 1 % off frequency from reset and after lock, DIV
writes while locked, feedback edges at and either side of the reference edge, manual band, bypass,
enable, restart, and power-down with wake-up. Every case also checks that hold is asserted
whenever locked is clear. The reset bench (`benches/reset.py`) counts the outputs that are unknown
after reset in Icarus and synthesises the logic with Yosys, with no latch allowed. The fault
`tests/faults/unreset_bypass.patch` leaves bypass out of the reset and must fail logic_reset.

## Noise bench

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
bench estimates the random jitter from simulated sensitivities and device noise, at N = 16 and
N = 32 at its corner, and prints the worse as `jitter_ps`. No jitter figure in this project is the
jitter of a noiseless transient.

1. Lock point: short oscillator runs place the bands. In the nearest band two runs 25 mV either
   side of the estimated lock voltage, with the run at the preset when it lies within 75 mV, give
   the control voltage at N × 25 MHz and the ring gain as the slope there of a line or quadratic
   through them; a lock outside the pair gets a run of its own. Every ring and stage deck takes
   vmid from bias_beta at the corner, as the loop does.
2. Impulse sensitivity: one transient at the lock point injects 20 charge kicks of 8 fC, alternately
   into the first stage's outputs, three cycles apart, so that they step round the cycle. The shift
   of the edges across each kick, over its charge, gives the impulse sensitivity function.
3. Device noise: the first stage is held at its terminal voltages at 16 points of the cycle and
   `.noise` (without KLU) gives each device's thermal and flicker noise current.
4. Ring phase noise by the ISF method (white noise through the rms ISF, flicker through its dc
   value); the pump's output noise at its lock bias, scaled by the reset overlap; the V/I's noise
   current into the ring supply; and Rz's thermal noise.
5. Budget: the closed-loop transfers of `opal/loop.py`, with the pump current, ring gain, Rz, C1, C2
   and V/I pole measured at the corner, integrated from 10 kHz to 12.5 MHz.

The divider, PFD, reference and output path are not simulated (the plan allows them 2 ps), and
the loop delay is the plan's 2 ns. `make phase_noise CORNER=ss` plots the output phase noise by
source from the last noise run as `doc/phase_noise.png`.

## Tuning, bank and mismatch benches

The tuning bench runs every band at the window's ends and middle, and in a second ngspice process
band 0 (every unit off) for 400 ns at 0.85 V, whose frequency change from 100-140 ns to
360-400 ns is the own row ring_drift. It also prints the lowest and highest voltage of the first
stage's off plates.

The bank bench (`benches/bank.py`) runs the 16 band codes at 0.85 V in one deck per mismatch
sample. signoff loads the kit's mismatch models with a fixed seed, so every kit device in the ring,
its bank, its select gates, the V/I and the decoder draws its own deviation, and the bench scales
every MIM unit of a copy of the ring stage by a linear 2 % gradient along the unit positions 0 to
15 that the switching order numbers. A band is missing when it is not below its neighbour by at
least half the nominal step, taken from a straight line through the 16 periods.

In a mismatch sample the pfdcp bench runs P = 8 at 0.50 and 0.85 V, the points of least and
greatest nominal error at ss. The band decoder drives its two constant lines from kit buffers,
because the kit tie cell's resistors can be drawn negative under mismatch.

## Start-up bench

The start-up bench releases pd, through its kit buffer with a 1 ns edge, into `pll_front` (bias,
PFD held in reset, pump, amplifier, filter with its preset asserted, V/I) from a power-down
operating point that it checks first (pd and preset at the rail, nbias and the ring supply low,
supply current under 2 mA). It prints the time until vmid is within 10 mV and the V/I's unit
current within 2 % of their final values (`settle_us`, row startup_settle, at most the logic's
1 us bias step), vmid (startup_vmid), and the ring current at the end of the bias step from two
40 ns ring runs (startup_ring_current). The fault `tests/faults/startup_gate.patch` wires the
start-up injector's gate to nbias, so the bias never starts, and must fail startup_vmid.

## Crossings

`make crossings` runs the shortest bench of each block at four crossings defined in
`crossings/pll.crossings.toml`, which CI does not run: slow and cold (ss, 1.71 V, -40 C), fast and
hot at low supply (ff, 1.71 V, 125 C), and passives against transistors (ss at 125 C with low res
and cap, ff at -40 C with high res and cap). Each was run once with `signoff sim ... --samples 0`
(schematic):

| Bench | slow_cold | fast_hot_low | slow_low_rc | fast_high_rc | Run |
|---|---|---|---|---|---|
| divider | met | met | met | met | commit 064e8a4 |
| clk_buf | met | met | met | met | commit 064e8a4 |
| startup, settle_us | 0.583 | 0.394 | 0.503 | 0.311 | commit 97550bf, after the bias repair |
| pfdcp | not run | not run | not run | not run | about 2 hours a crossing |
| tuning | not run | not run | not run | not run | |

Before the bias repair the start-up bench missed its row at every crossing, and at slow and cold
the bias never started within 2 us (commit 064e8a4); the design failures describe both.

## Bring-up

`make bringup` closes the loop of the settling run with the front end's blocks behavioural
(`spice/bringup_models.spice`) and swaps them to transistors one stage at a time, on the band
search and fit of the loop bench. The behavioural V/I takes its transconductance and threshold from
a line through the fit runs' ring current, and has a 200 kohm output resistance. It ran once at
tt (`signoff sim signoff/pll.toml bringup --corner tt`, schematic, commit f5e4f96), and every stage
locked:

| Stage | Behavioural blocks | Start (ps) | Locked cycles of 200 | Final error (ps) | vctrl (V) |
|---|---|---|---|---|---|
| behavioural | bias, pfd, pump, amplifier, filter, V/I | 1794.9 | 118 | -4.6 | 0.8172 |
| pfd | bias, pump, amplifier, filter, V/I | 1697.7 | 119 | 22.0 | 0.8172 |
| pump | filter, V/I | 1729.2 | 127 | 44.6 | 0.8172 |
| filter | V/I | 1728.5 | 126 | 44.5 | 0.8172 |
| v2i | none, the loop bench's settling run | 1730.6 | 149 | 45.6 | 0.8361 |

The last stage repeats the settling run of the whole sign-off run to the printed digit. The lock
voltage moves by 19 mV at the V/I swap: the ring model is the same in every stage, so it locks at
the same ring current, and the line through the four fit points gives that current at a control
voltage 19 mV below the transistor V/I's.

## Direct run

`make direct` runs the whole loop on transistors from the same start as the settling run (band
search, 4 preset cycles, release with a 1.5 ns phase error) for 90 reference cycles after release.

It was run once at tt (`signoff sim signoff/pll.toml direct --corner tt`, schematic, commit
b6dc3f8 with the KLU solver added, so its transistor deck still set ngspice's `bypass`; its
operating point was checked and held the logic at the rails and 1.2 mA from the supply). The band
search picked band 2, and the loop locked: the feedback started 1532 ps behind the reference and
the last 35 reference cycles lay within 200 ps, the last ten 76 ps behind on average, with no
count error and the control voltage at 0.834 V. The run used 128.9 CPU minutes, 141 minutes of
wall time on a machine shared with other runs, against the 30 minutes a corner under which it
could replace the two-run form, so the two-run form stays the loop bench. `doc/lock.png` shows it
beside the settling run of the same corner: it undershoots to about 1.6 ns ahead of the reference
against 1.0 ns for the settling run, and ends 1.7 mV lower, as the transistor ring runs a
little faster than its fit.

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
| `doc/` | datasheet, design review, design failures, plots and the scripts that make them |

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
and not the band or the corner. Every block is a transistor circuit on the kit.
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
ea5e3fa with an empty HOME (`signoff run signoff/pll.toml`, every bench at tt, ss and ff). The
circuit figures come from transistor schematics with estimated wire loads, simulated by the bench
named in the last column. No block is drawn, so no figure comes from an extracted layout. The
cold_lock and phase_margin figures come from the model bench: the loop model and the loop
equations with every parameter measured on the schematic at that corner. The jitter figures are
estimates from simulated sensitivities and device noise, not the jitter of a transient. A figure
marked "not run" was not printed by that run; the open items say why.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 227.05 | 188.87 | 288.31 | tuning bench |
| range_high (MHz) | at least 800 | 1173.00 | 1000.14 | 1415.62 | tuning bench |
| band_overlap (%) | at least 10 | 42.91 | 35.64 | 49.57 | tuning bench |
| no_missing_band (bands) | 0 | 0 (worst of 20) | | | bank bench, 20 fixed-seed samples at tt, 2 % gradient |
| ring_drift (%), own row | at most 0.01 | 0.0003 | 0.0032 | 0.0008 | tuning bench, band 0 at 0.85 V, 400 ns, vmid from bias_beta |
| static_phase_error (ps) | at most 200 | 53.3 | 75.1 | 38.4 | pfdcp bench, nominal devices |
| static_phase_error_mismatch (ps) | at most 200, ss | | 152.8 (worst of 8) | | pfdcp bench, 8 fixed-seed samples at ss |
| pfd_reset (ps), own row | at least 250 | 489.5 | 685.2 | 371.3 | pfdcp bench |
| divider_count, own row | 0 | 0 | 0 | 0 | divider bench |
| clock_swing (%), own row | at least 90 | 102.5 | 102.4 | 102.2 | clk_buf bench, 800 MHz into 1 pF |
| clock_rise (ps), own row | at most 250 | 142.9 | 166 | 123.2 | clk_buf bench |
| clock_fall (ps), own row | at most 250 | 117.9 | 152.3 | 91.6 | clk_buf bench |
| mux_runts, own row | 0 | 0 | 0 | 0 | clk_buf bench, bypass, hold and ring stop |
| startup_settle (us), own row | at most 1 | 0.3521 | 0.5719 | 0.2254 | start-up bench |
| startup_vmid (V), own row | 0.78 to 0.92 | 0.845 | 0.8026 | 0.8873 | start-up bench |
| startup_ring_current (%), own row | at most 2 | 0.02025 | 0.2785 | 0.0001804 | start-up bench |
| cold_lock (us) | at most 25 | 14.09 | 14.09 | 13.45 | model bench, logic with the model, worse of N = 16 and 32 |
| phase_margin (deg) | at least 50 | 52.32 | 51.9 | 50.18 | model bench, loop equations, every band and even N |
| preset_settle (mV), own row | at most 10 | 0 | 0 | 0 | loop bench, settling run |
| lock_start (ps) | at least 1000 | 1640.7 | 1680 | 1631.6 | loop bench, settling run |
| lock_typical, lock (cycles) | at least 10 | 117 | 138 | 136 | loop bench, settling run, of 200 |
| model_agreement (%) | at most 20 | 10.95 | 5.60 | 14.31 | loop bench, model against the settling run |
| lock_count (cycles) | 0 | 0 | 0 | 0 | loop bench, transistor cycles |
| lock_correction (sign) | 1 | 1 | 1 | 1 | loop bench, transistor cycles |
| lock_phase_end (ratio), own row | at most 0.5 | 0.165 | 0.236 | 0.039 | loop bench, transistor cycles |
| lock_phase_slope (ps a cycle), own row | at most 40 | 22.8 | 23 | 23.6 | loop bench, transistor cycles |
| reference_spur (dBc) | at most -35, ss | -62.0 | -67.4 | -60.8 | loop bench, transistor cycles locked by phase |
| power (mW) | at most 28, tt | 10.321 | 8.993 | 12.325 | loop bench, transistor cycles |
| jitter (ps) | at most 15 | 8.80 | 9.45 | 7.63 | noise bench, estimate, worse of N = 16 and 32 |
| jitter_stretch (ps) | at most 12, gates nothing | 8.80 | 9.45 | 7.63 | noise bench, estimate |
| logic_bench (failures) | 0 | 0 |  |  | logic bench, logic with the model |
| logic_cases | at least 6 | 28 |  |  | logic bench |
| logic_reset (outputs) | 0 | 0 |  |  | reset bench, Icarus |
| flow_setup, flow_hold, flow_violations | | | | | not measured: the OpenROAD flow script is not written |

The ring stage is four times as wide as the first cut, with the V/I's ring mirror at 512 : 2048, so
current and capacitance rise together and the bands, the ring gain and the pump current stay near
where they were. Each off unit's bottom plate is held at vmid by a transmission gate whose nfet (L =
4 um) and pfet (L = 0.5 um) pass equal mean current over the plate's swing, so the plate's mean
stays near vmid and the ring's start draws little charge from it. In the run of commit f58082f
(schematic) the jitter estimate fell from 17.07 (run of 71b70eb) to 9.52 ps at ss (N = 16, with the
V/I's share 6.86 ps, the ring's 5.14 ps, Rz 3.65 ps and the pump 1.93 ps), and ring_drift is met at
every corner with vmid from bias_beta. The off plates stay between 0.16 and 1.57 V at every corner
(band 0, tuning bench), so no junction forward-biases. The gate's nfet slows band 0 by 5.9 % at tt
against the same gate at L = 2 um (scratch decks of the stage's review, commits c923ab9 and b0abba9,
schematic), and range_high keeps 200 MHz of margin at ss. The ring draws about four times its first
power, so the loop draws 10.3 mW at tt. The ring changes the pfdcp bench's static phase error by up
to 46.2 ps at ss (`ring_effect_ps`, at P = 8 and 0.50, 0.85 and 1.20 V).

The loop bench takes vmid from bias_beta in its search and fit decks, and holds vctrl through
10 ohm until two 12 ns windows in a row read the transistor ring within 0.02 % of 800 MHz before
it lets the reference go (0.05 % before: in the whole run of commit aaf89a5 the ss cycles started
350 ppm slow and ended at 0.506 of their offset, missing lock_phase_end and with it the spur).
The band search picked band 1 at tt, band 0 at ss and band 3 at ff, with vmid at 0.829, 0.802
and 0.892 V in the search. The hold ended after 86 ns at tt and 142 ns at ss, 116 ppm slow at
both, and the phase error ended at 0.165 (tt) and 0.236 (ss) of its 302.4 and 297.8 ps offset,
moving 22.8 and 23.0 ps a cycle. The spur at ss is -67.4 dBc. At ff the hold ended after 58 ns, 143 ppm fast, and the phase error ended at 0.039 of its
306.0 ps offset, moving 23.6 ps a cycle.

The model's PFD deck now fires its pulse pairs from 40 ns, once the filter charge that its own
ring's start moves through the V/I has come back (it is checked to stay within 1 % of the pairs'
swing in the spacing before them), because a pair inside that charge read the static offset about
20 ps low. The settling run takes its preset ring frequency from the fitted ring polynomial at the
supply it holds, because the model's feedback edges scatter by tens of ps (checked against the
edges within 0.2 %). With the balanced plate holds and both corrections the model's phase step
stayed within 10.51 % of the settling run at tt, 5.71 % at ss and 13.72 % at ff in the run of
commit f58082f, against the 20 % of model_agreement. The model now takes the ring of the band in
use and the divider delay from the loop bench's own fit, as the settling run does, and reads
10.95, 5.60 and 14.31 % (run of commit ea5e3fa). Taking the band in use alone from a ring sweep
gave 10.56, 5.67 and 12.43 % (run of commit 5d09861), so ff moves by about 2 points with the
source of the ring's curve, while the settling run and every lock row stayed the same.

The noise bench now runs every ring run of a process in one ngspice session. Its estimate moved
from 8.76, 9.52 and 7.83 ps (run of commit f58082f) to 8.80, 9.45 and 7.63 ps. At tt the old
bench itself gave 8.67 to 8.80 ps with its start supply moved by 0.1 mV, and ff moved by 2.6 %,
which is within the ring share's own spread (open item noise_kick_repeatability).

The bank bench found no missing band in any of its 20 samples at tt. A pfdcp mismatch sample
runs P = 8 at all five control voltages, and the worst of the 8 samples at ss is given in the
table.

### CI time

The whole `.ci/run` of commit ea5e3fa (a clean clone with an empty HOME and a copy of the shared
documents beside it, this machine's 8 cores, nothing else running) took 2675 s (44.6 minutes) of
wall time and 5.58 hours of CPU (the `times` line: user and system time of every process it waited
for). Its spec check took 2366 s and its faults 294 s, and it ended in SIGNOFF OPEN with only the
flow rows open. That meets the 45 minutes that CI must keep to, but not the 3.5 hours of CPU, so
`ci_time` stays open. A machine with two cores would need about 167 minutes for the same run,
over the 120 minutes after which CI stops a run.

signoff starts the bench runs in the order of the rows, longest chains first (loop, tuning,
noise, model, pfdcp, bank, then the logic and the own rows), one bench a core. `.ci/run` sets
`OPAL_JOBS=1`, so a bench runs one ngspice process at a time, with two exceptions. The loop bench
runs its fit's four decks at once and its settling run beside the transistor run, because it is
the longest chain. The model bench runs five decks at a time (`OPAL_MODEL_JOBS=5`), because the
pump-unit fault reruns it at every corner after the spec check, when the machine has room: the
faults took 294 s, against 846 s with one process (run of commit 5d09861). Both hold 12 to 15
processes on the 8 cores in the first 15 minutes of the run, and a full machine costs CPU: one
pfdcp sample's ring deck took 29 to 33 s of CPU alone, 33 to 41 s with three copies beside it and
39 to 43 s with seven (scratch runs, commit ece583c).

| Run (clean clone, 8 cores) | Wall (min) | CPU (h) | Spec check (s) | Faults (s) | Processes a bench |
|---|---|---|---|---|---|
| 0f3b393, on another machine of this kind | 152 | 16.7 | 8296 | 798 | up to 2 |
| f58082f | 68.9 | 7.1 | 3757 | 359 | up to 2 |
| 5d09861 | 45.8 | 4.47 | 1890 | 846 | 1; the loop's settling run beside its transistor run |
| ea5e3fa | 44.6 | 5.58 | 2366 | 294 | 1; the loop's fit 4, the model bench 5 |
| dbc3ec8 | stopped at 33 | | | | 1; the loop's fit 2, the model bench 2 |

The run of commit dbc3ec8, which ran the fit and the model bench two decks at a time, was stopped
after 33 minutes, before its record had to be written: its bank samples had started at 30 minutes,
against 27.6 minutes in the run of commit ea5e3fa, so those settings were not kept. The run of
commit 5d09861 had four scratch decks of about 25 s running beside its fault check.

ngspice CPU minutes of each bench in the run of ea5e3fa (the figure `ngspice_cpu_s` that each bench
prints; the logic and reset benches run no ngspice and took seconds), with the minute at which
each corner's run started and its wall time:

| Bench | tt | ss | ff | Started (min) | Wall a run (min) |
|---|---|---|---|---|---|
| loop | 28.4 | 26.7 | 42.1 | 0.0 to 0.0 | 24.5 to 35.6 |
| tuning | 20.4 | 19.6 | 26.5 | 0.0 to 0.0 | 26.4 to 33.1 |
| noise | 6.1 | 5.7 | 8.7 | 0.0 to 8.3 | 8.3 to 12.7 |
| model | 8.5 | 7.8 | 11.8 | 9.0 to 15.6 | 3.1 to 4.1 |
| pfdcp, nominal; 8 samples at ss | 5.3 | 4.6; 10.5 | 6.3 | 19.7 to 27.4 | 1.1 to 6.4 |
| bank, 20 samples at tt | 40.0 (20 samples) |  |  | 27.6 to 33.9 | 1.8 to 2.4 |
| divider | 4.0 | 3.8 | 4.5 | 34.7 to 34.8 | 3.9 to 4.6 |
| clk_buf | 2.4 | 2.4 | 2.6 | 34.8 to 35.6 | 2.4 to 2.7 |
| startup | 1.3 | 1.4 | 1.6 | 35.7 to 37.1 | 1.4 to 1.7 |
| logic, reset | no ngspice | | | | under 1 |

The longest chain is the loop bench at ff: band search 260 s, fit 313 s and the transistor run
1561 s of wall, 35.6 minutes in all, with the settling run (273 s) and the model comparison
(207 s) beside the transistor run. The faults rerun their rows' benches at every corner of the row on a patched copy: `unreset_bypass` the logic's reset test (seconds),
`startup_gate` the start-up bench (about 1 minute of CPU a corner) and `pump_unit_doubled` the
model bench (about 8 minutes of CPU a corner), which sets the faults' wall time.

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

Three attempts at the run's time are recorded. The first (commits 71b70eb to f58082f) split the
tuning bench into four decks, ran the pfdcp bench as one deck of the V/I alone with three ring
points, shortened the divider bench and ran the loop's transistor cycles as one paused run: 82 and
then 68.9 minutes, and 7.1 hours of CPU. The second is the first block of levers below, with one
process a bench (run of commit 5d09861, 45.8 minutes and 4.47 hours). The third adds the loop
comparison from the fit, the model bench's steps and pool and the processes of the fit and the
model bench (run of commit ea5e3fa, 44.6 minutes and 5.58 hours). The CPU time of the same work
moves with the load on the machine by half or more: the noise bench at tt cost 288 s of CPU in
the run of commit 5d09861, 366 s in that of ea5e3fa and 515 s in that of dbc3ec8, with the same
decks. What remains is mostly the cost
of a time point. A tuning point at tt spends about 75 % of its time evaluating devices, at about
four Newton iterations a time point (ngspice's own count), and the ten transistor cycles, the
200-cycle settling run, the 20 bank samples and the drift run's 400 ns are set by the
specification.

## Loop bench

The loop bench measures the blocks that it needs at its corner, then runs the loop in two parts
side by side:

1. Band search. The ring, divider, output path and bias cell run on transistors with the control
   voltage tied to vmid, as the preset holds it, and a successive-approximation search over the
   band code picks the band as the logic will. One ngspice process runs the four 20 ns trials,
   with the band inputs altered between them, at reltol 1e-3 and a 20 ps step. Every oscillator
   deck takes vmid from bias_beta, because the ring's frequency follows vmid through the off
   plates' holds.
2. Fit. The ring and divider run on transistors at four control voltages in that band, four
   processes at once whatever `OPAL_JOBS` allows, because the fit lies on the sign-off run's
   longest chain. The supply current and frequency are fitted as polynomials in the ring supply
   voltage, and the divider delay is taken from the same runs.
3. Settling run, in a thread of its own. The PFD, pump, amplifier, filter, V/I and bias are
   transistors, and the ring and divider are the fitted model `ring_model`. The preset holds the
   control voltage at vmid for 4 reference cycles, then releases with the feedback 1.5 ns behind
   the reference, for 200 reference cycles. The ring's frequency in the preset is the fit's
   polynomial at the ring supply that the run holds there, and must agree with the feedback edges
   within 0.2 %. The edges alone scatter by tens of ps, because the time step does not follow the
   model's feedback source. The same thread then takes the loop model's parameters at the
   corner. The ring curve of the band in use and the divider delay come from the fit, which also
   sets the settling run's ring, and the pump, filter, V/I pole and PFD from the model bench's
   small-signal and PFD decks (`opal/parameters.py`). The model's other bands are that band's
   curve scaled by 1.08 in period a code, which only completes its band table and takes no part in
   the step. The thread then runs the
   model's phase step from the settling run's own start and prints `model_error_pct`. If the
   model cannot run, only that figure is missing. Both responses are divided by their own step
   of 1.5 ns less the final error, while the preset's frequency error carries the phase error to
   about 12 times that step, so the figure fails a model 10 % off in pump current as well as one
   with twice or half the bandwidth.
4. Lock control and transistor cycles, beside the settling run. The whole loop (`pll_core`) runs
   on transistors from the fit's lock voltage. Until the switch the reference follows the
   feedback through a source with the reference's 1 ns edge, and vctrl is held through 10 ohm to
   a target, so that the pump's pulses at the follower's late edges cannot move it. Every 14 ns
   the run pauses, the ring frequency of the last 12 ns is measured and the target is moved by
   the fit's gain, until two windows in a row are within 0.02 % of 32 times the reference or the
   run reaches 300 ns. A ring 350 ppm slow at the switch adds 14 ps a cycle that the loop must
   first absorb, which alone took lock_phase_end past its limit at ss. The hold is needed because the ring's frequency follows vmid, and vmid
   settles for 100 ns or more after the ring starts: at the operating point the ring is still and
   the off plates sit at vmid, and once it runs their charge moves vmid, which the bias cell's
   amplifier restores slowly. The bench then counts out the next feedback edge on the ring's own
   edges, lets the follower and the hold go a few ns after the feedback edge before it, places
   the reference source so that it leads that feedback edge by 300 ps at the phase detector, and
   resumes for ten reference cycles. A run whose supply current at t = 0 exceeds 50 mA started
   from a false operating point and fails the bench.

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

The loop bench alone at ss (commit 91b9b42, schematic, OPAL_JOBS=2 on a shared machine) picked
band 0, held vctrl for 212 ns and started the cycles at 0.7494 V with the ring at 799.58 MHz.
The fit had put lock at 0.7275 V, because it measures while vmid still settles. The cycles
started 281.9 ps off and ended with phase_end_ratio 0.135 and phase_slope_ps 22.9, correction
sign 1, no count error and a spur of -70.6 dBc, at 5.92 mW.

| Stage | Wall (s) | CPU (s) |
|---|---|---|
| band search | 142 | 141 |
| fit | 255 | 466 |
| transistor loop, hold and cycles | 1177 | 1117 |
| settling run, beside the loop | 199 | 173 |
| model's block decks, beside the loop | 421 | 385 |
| whole bench | 1574 | 2283 |

At ff (same commit) the search picked band 3, the hold took 156 ns and the cycles started at
0.7501 V, 301.4 ps off, and ended with phase_end_ratio 0.022, phase_slope_ps 24.0, correction
sign 1, no count error and -58.3 dBc, at 7.63 mW. The ff bench took 1822 s of wall time and
2741 s of CPU (search 311 s, fit 363 s, transistor loop 1148 s).

The transistor loop is the longest path. Most of its time goes into the 400 ns of cycles, at
about 1.8 s of wall time a simulated ns, and the rest into the hold while vmid settles.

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

The model bench (`benches/model.py`) measures the blocks at its corner through the corner's models
(`opal/parameters.py`), and takes the bias start-up time from the first deck of the start-up
bench's simulation (`opal/startup.py`). Its decks run `OPAL_MODEL_JOBS` at a time, else
`OPAL_JOBS`, else two, and give the same figures at any count:

| Block | Deck | Parameters |
|---|---|---|
| ring with its V/I | one process at each of four control voltages, vmid from bias_beta, at 34 steps a cycle of band 0; 25 ns in band 0, then bands 3, 6, 12 and 15 switched on in turn, each read at the first period at which two successive pairs of periods agree within 0.05 % | frequency against control voltage in every band, the bands between filled in from their periods |
| pump | DC sweeps at P = 8 and 16 | unit current, base current and mismatch against control voltage |
| filter and V/I | AC at the control node with the pump, amplifier, V/I and filter on it | Rz, C1, C2 at 0.5 MHz, V/I pole at 0.50, 0.85 and 1.20 V |
| PFD | pulse pairs with the feedback on time, 300 ps late and 300 ps early, into the pump and filter, from 40 ns on, once the deck's ring has started and settled | delays, reset width, and the static phase offset from each pair's charge, carried as a skew of the two paths |
| divider | N = 16 at 400 MHz and N = 32 at 800 MHz | delay from the clock edge to fb |

The off units' plates settle through their hold devices over about 25 ns from the operating
point, and the ring runs up to 10 % slow until they have, so the ring is never read straight from
the operating point. With the settled ring the fast bands' gain rose by about 10 %, and the model
bench of commit e1960b9 gave these figures (schematic), against the whole run of bc51f23:

| Figure | tt | ss | ff |
|---|---|---|---|
| cold_lock (us), bc51f23 | 14.73 | 16.01 | 13.45 |
| cold_lock (us), e1960b9 | 14.09 | 15.37 | 12.81 |
| phase_margin (deg), bc51f23 | 54.11 | 51.73 | 50.95 |
| phase_margin (deg), e1960b9 | 53.11 | 52.36 | 50.55 |
| CPU minutes, e1960b9 | 8.6 | 9.3 | 11.6 |

The cold-lock times move in steps of 0.64 us (16 reference cycles of a lock window). The bench
printed:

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

1. Lock point: short oscillator runs place the bands, and runs 25 mV either side of the expected
   lock in the nearest band, with the preset run where it lies near, give the ring gain and the
   control voltage at N × 25 MHz from a line or a quadratic through them. A secant over a few
   millivolts carried each short run's period error into the gain.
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

The tuning bench runs every band at the window's ends and middle, and band 0 (every unit off) for
400 ns at 0.85 V, whose frequency change from 100-140 ns to 360-400 ns is the own row ring_drift.
It also prints the lowest and highest voltage of the first stage's off plates. Both benches take
vmid from bias_beta at the corner, as the loop does, and the tuning bench prints it (`vmid_v`).

Each point of the sweep starts from the operating point and counts cycles 3 to 11 at 50 steps a
cycle or more. Its transient pauses on a count of time points close to the last edge it needs and
is resumed until it holds that edge, so no point runs past its measurement. A pause on a simulated
time would set a breakpoint and move every later step, and with it the periods from which the next
points take their steps. The bench runs four sequences: one chain over the bands at each control
voltage, whose step and length come from the period of the band before, and the drift run, which
runs its own point of the sweep (band 0 at 0.85 V) first and takes its step from it. The chain at
1.20 V ends with the 100 ns plate run. The sequences share `OPAL_JOBS` ngspice sessions (default
2), so each session expands the netlist once. ngspice prints "Too many iterations without
convergence" where a paused run stops, and the run resumed from there matches an uninterrupted one.

Against the bench of commit aa37af9 (points of 15 estimated cycles with 5 for settling), every
frequency of commit a88b8f4 at tt lies within 0.065 % and at ff within 0.071 %, and the drift,
vmid and plate figures are unchanged (schematic):

| Run (schematic) | Time points | ngspice CPU (s) | Wall (min:s) |
|---|---|---|---|
| tt, commit aa37af9, two processes | 72,645 | 883 | 8:13 |
| tt, commit a88b8f4, two processes | 59,272 | 693 | 5:53 |
| tt, commit a88b8f4, one process | 59,272 | 700 | 11:41 |
| ff, commit aa37af9, two processes | 78,991 | 1368 | 11:51 |
| ff, commit a88b8f4, two processes | 64,249 | 1232 | 10:27 |

A point read from its operating point at 52 steps a cycle lies about 0.08 % below the same band run
for 150 cycles at 104 steps a cycle (band 8 at 1.20 V, tt), and band 0 about 0.1 % above its
settled value, so the sweep's figures carry that much error against a settled ring.

The bank bench (`benches/bank.py`) runs the 16 band codes at 0.85 V in one deck per mismatch
sample. signoff loads the kit's mismatch models with a fixed seed, so every kit device in the ring,
its bank, its select gates, the V/I and the decoder draws its own deviation, and the bench scales
every MIM unit of a copy of the ring stage by a linear 2 % gradient along the unit positions 0 to
15 that the switching order numbers. A band is missing when it is not below its neighbour by at
least half the nominal step, taken from a straight line through the 16 periods.

A code's run stops half a period after its last counted edge, and its operating point skips
ngspice's direct Newton attempt (`noopiter`), which failed at 13 or 14 of the 16 codes of every
sample and fell back to stepping. On the first three samples at tt every band frequency and step
of commit 526ca13 equals that of commit aa37af9 to the printed digit, and the ring's time points
fell by 7.4 %. A sample takes about 75 s of ngspice CPU, of which about 21 s is the expansion of
the mismatch netlist, 9 s the 16 operating points and 44 s the transients.

A measure without oscillation was tried and dropped: each stage's output capacitance by `.ac` at
300, 600 and 900 MHz with the ring's nodes held, one operating point a code. It cost 16 to 25 s a
sample, but its step ratios differed from the oscillating bench's by up to 0.041 on the same
samples, falling less at the high codes, and no calibration of period against capacitance on two
to four oscillating bands came within 0.1 % of the band frequencies (scratch decks, commit
aa37af9, schematic). Part of the difference is the oscillating bench's own: it counts four cycles
just after the operating point, while band 0's period still moves by 0.5 % inside the window.

The pfdcp bench measures the static phase error at P = 8 and 16 and five control voltages from
0.50 to 1.20 V. Each point is a transient of its own, started with both filter plates held at the
point by switches until 1 ns, and the points of one deck share its netlist expansion. A settling
edge is followed by an edge at zero offset, whose drift of filter charge over one whole reference
cycle holds the pump's leakage, and by edges with the feedback 300 ps late and early. These two
take 10 ns windows, and the zero edge's drift over a window of the same placement is subtracted
from theirs, so that the leakage cancels and the difference is the pump's charge per offset. The
error is the offset at which the whole cycle's drift is zero.

The ring makes nearly all of a deck's cost but hardly touches the pump, whose unit current comes
from its own branch of the V/I mirror. Every point therefore runs with the V/I alone, and a second
deck runs P = 8 at 0.50, 0.85 and 1.20 V with the ring at band 15 on the V/I's output, its clock
loaded by the divider's first stage. The figure is the worst of both decks, and `ring_effect_ps`
is the largest difference between a ring point and the same point without the ring: 2.8 ps at tt
and 9.1 ps at ss, where the ring lowered the error (schematic, commit 2889c35). The same point
run as the only one of a deck and as the first of a chain gave 7.6 and 3.4 ps at tt, because
the operating point differs in its last digits and the time steps follow it, so figures that
differ by a few ps are the same.

In a mismatch sample the pfdcp bench runs P = 8 at all five control voltages, because mismatch
moved the errors of the points apart by up to 82 ps (seed 7), and the ring at 0.50 V. Kit devices
draw their mismatch in netlist order, so a deck that drops or moves an instance ahead of the front
end gives every sample another pump. The band lines therefore stay ahead of the front end in both
decks, and sample 1 at ss gave -87.2 and -46.8 ps at 0.50 and 0.85 V, against -89.3 and -51.0 ps
from the earlier deck of one point with the ring (schematic, commit e822b36). The band decoder drives its two constant lines
from kit buffers, because the kit tie cell's resistors can be drawn negative under mismatch.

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
| pfdcp, static phase error ps | stopped | 46.6 | 73.4 | 43.2 | commit c4f1cbe, resized ring, no mismatch samples |
| tuning, fmin / fmax MHz, overlap %, drift % | 127.8 / 908.4, 63.35, 0.0025 | 314.2 / 1286.8, 36.08, 0.0007 | 277.9 / 1164.6, 39.56, 0.0003 | 183.8 / 1164.0, 45.98, 0.0002 | commit c4f1cbe, resized ring |

Before the bias repair the start-up bench missed its row at every crossing, and at slow and cold
the bias never started within 2 us (commit 064e8a4); the design failures describe both. At slow
and cold the pfdcp bench stopped at P = 8 and 0.50 V, where the filter's charge after the late
pair fell below that after the on-time pair ("drift does not rise with offset"), so no figure was
taken there; the cause is not known yet (open item `corner_crossings`). The tuning and pfdcp
crossings ran in about 10 minutes each.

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
could replace the two-run form, so the two-run form stays the loop bench. Beside the settling run
of the same commit it undershot to about 1.6 ns ahead of the reference against 1.0 ns, and ended
1.7 mV lower, as the transistor ring ran a little faster than its fit. That run was made on the
first ring and its waveforms were not kept. `doc/lock.png` now shows the settling run alone and
`doc/tuning.png` the tuning curves, both at tt from the whole run of commit f58082f (schematic, written by
`doc/plots.py`), and `doc/phase_noise.png` the noise bench's ss record of the same run (written by
`doc/phase_noise.py`).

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

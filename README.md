# opal-weave

opal-weave is an integer-N charge-pump PLL for SKY130 that makes the 400 to 800 MHz clock of a
network-on-chip fabric from a 25 MHz reference, at 1.8 V ±5% from -40 to 125 °C. A tri-state PFD
of kit flip-flops drives a current-steering charge pump whose dummy branch is held at the control
voltage by a unity-gain amplifier. A passive second-order filter of res_high_po and MIM capacitors
sets the control voltage of a V-to-I converter, which feeds a four-stage pseudo-differential ring.
Each ring stage carries a 16-unit thermometer bank of MIM capacitors, switched in a
gradient-cancelling order, so the band code places the range and the control voltage tunes within
a band. The pump current is P times a copy of the ring current, so the loop bandwidth follows the
divide ratio and not the band or the corner. Every block is a transistor circuit on the kit.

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
the typical corner. The second runs the project's tests of its measurement code. `make CORNER=ss
loop` runs another corner, and `make tuning`, `make pfdcp`, `make divider` and `make clk_buf` run
the block benches.

The project needs `signoff`, the sign-off command of this machine, together with ngspice, xschem
and Python 3 with NumPy. `signoff run signoff/pll.toml` judges every row at every corner. Only a
run whose last line is `SIGNOFF PASS` is signed off. Until every row is met it ends in
`SIGNOFF OPEN`, with the open rows in `signoff/pending`.

## Results

Every figure below comes from a transistor schematic with estimated wire loads, simulated by the
bench named in the last column. No block is drawn yet, so no figure comes from an extracted layout.
The loop model is not built yet, so no figure comes from the model either. All figures come from
one whole sign-off run, `.ci/run` on a clean clone of commit 6e4fbb4 with an empty HOME (`signoff
run signoff/pll.toml`, every bench at tt, ss and ff). It ended in SIGNOFF OPEN after 93 minutes on
this machine's 8 cores, most of it the loop bench at ff, whose transistor cycles alone took about
45 minutes; that is three times the 30 minutes that the specification aims at.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 225.6 | 180.9 | 298.4 | tuning bench |
| range_high (MHz) | at least 800 | 1340.3 | 1136.0 | 1644.3 | tuning bench |
| band_overlap (%) | at least 10 | 36.3 | 29.2 | 42.4 | tuning bench |
| static_phase_error (ps) | at most 200 | 52.8 | 68.3 | 36.6 | pfdcp bench, nominal devices |
| pfd_reset (ps), own row | at least 250 | 489.9 | 679.1 | 370.0 | pfdcp bench |
| divider_count, own row | 0 | 0 | 0 | 0 | divider bench, up to 3000, 2500 and 3500 MHz |
| clock_swing (%), own row | at least 90 | 102.5 | 102.4 | 102.2 | clk_buf bench, 800 MHz into 1 pF |
| clock_rise / clock_fall (ps), own rows | at most 250 | 142.9 / 117.9 | 166.0 / 152.3 | 123.2 / 91.6 | clk_buf bench |
| mux_runts, own row | 0 | 0 | 0 | 0 | clk_buf bench, bypass, hold and ring stop |
| mux_ref_after_stop, mux_ref_after_clear, mux_ref_at_power_up, own rows | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | clk_buf bench |
| preset_settle (mV), own row | at most 10 | 0.00 | 0.00 | 0.00 | loop bench, settling run |
| lock_start (ps) | at least 1000 | 1730.6 | 1533.0 | 1546.5 | loop bench, settling run |
| lock_typical, lock (cycles) | at least 10 | 149 of 200 | 48 of 200 | 133 of 200 | loop bench, settling run |
| lock_count (cycles) | 0 | 0 | 0 | 0 | loop bench, transistor cycles |
| lock_correction (sign) | 1 | 1 | 1 | 1 | loop bench, transistor cycles |
| power (mW) | at most 28, tt | 5.78 | 4.94 | 6.51 | loop bench, transistor cycles |
| reference_spur (dBc) | at most -35, ss | -50.9 | -45.9 | -53.3 | loop bench, transistor cycles |
| model_agreement, cold_lock, phase_margin | | | | | not measured: the loop model is not built |
| no_missing_band | | | | | not measured: the bank bench is not built |
| jitter, jitter_stretch | | | | | not measured: the noise bench is not built |
| logic and flow rows | | | | | not measured: the logic is not built |

The band search picked band 2 at tt (807.2 MHz at 0.85 V), band 0 at ss and band 4 at ff. The
settling run locked at 0.836, 0.613 and 0.817 V. The transistor cycles started with the feedback
282 ps (tt), 277 ps (ss) and 299 ps (ff) behind the reference at the phase detector, and
the control voltage rose over the first four cycles in each. The phase then fell through zero
and went on to lead, by 512 ps (tt), 1610 ps (ss) and 237 ps (ff) after 16 cycles, far inside
the half-period window of the count: its slope reached 83 ps (tt), 167 ps (ss) and 62 ps (ff) a
cycle, 0.2, 0.4 and 0.16 % of the reference period, more than the correction of a 300 ps offset
accounts for. The transistor ring runs faster than the short runs that set the lock voltage see.
A 400 ns run of the loop bench's oscillator deck (ring, divider and output path, made with the
bench's own functions) at a fixed 0.8369 V (tt, band 2, the lock voltage of the transistor cycles)
shows why: its frequency rose from 800.0 MHz between 20 and 40 ns to 802.4 MHz between 380 and 400 ns,
while the ring supply stayed at 1.29 V, so the ring has not settled within the 40 ns of those
runs. The figures of the transistor cycles hold with that drift. The loop model, which will
compare the responses, is not built yet.

The first-cut filter (Rz 10 kohm, C1 111.5 pF, C2 8.6 pF) and the ring gain of 572 MHz/V measured
at the tt lock voltage give a crossover near 0.65 MHz at N = 32 by hand; the loop model, which
computes the phase margin at every corner, band and ratio, is not built yet. The tt settling run
reaches 200 ps within 51 reference cycles of the release and ends 46 ps from the reference
(schematic, loop bench).

## Loop bench

The loop bench measures the blocks that it needs at its corner, then runs the loop in two parts:

1. Band search. The ring, divider and output path run on transistors at the 0.85 V preset, and a
   successive-approximation search over the band code picks the band as the logic will.
2. Fit. The ring and divider run on transistors at four control voltages in that band. The supply
   current and frequency are fitted as polynomials in the ring supply voltage, and the divider
   delay is taken from the same runs.
3. Settling run. The PFD, pump, amplifier, filter, V/I and bias are transistors, and the ring and
   divider are the fitted model `ring_model`. The preset holds the control voltage at vmid for 4
   reference cycles while the ring frequency is measured, then releases with the feedback 1.5 ns
   behind the reference. The run goes on for 200 reference cycles.
4. Lock control. The ring, divider and output path run on transistors 5 mV either side of the
   settled control voltage, and the voltage at which the transistor ring runs at 32 times the
   reference is interpolated between them. This removes the fit's residual (about 0.1 %) from the
   start of the next run.
5. Transistor cycles. The whole loop (`pll_core`) runs on transistors for 16 reference cycles,
   started at that voltage with the feedback 300 ps behind the reference at the phase detector.
   Until 2.5 reference periods the reference follows the feedback, so that the ring and divider
   start with the pump quiet; the source edge is then placed earlier by the reference input delay
   (50 ohm and the input buffer) that the settling run measures: 142.2, 224.4 and 91.6 ps at tt,
   ss and ff in the whole sign-off run of 6e4fbb4 (schematic). The count, the sign of the correction, the reference spur and the supply power come from
   this run. A run whose supply current at t = 0 exceeds 50 mA started from a false operating point
   and fails the bench.

The bench prints which run each figure comes from. Every deck uses ngspice's KLU matrix solver.
On a 15 ns run of the ring, divider and output path (schematic, band 8, 0.85 V, tt) it took 38 s against
84 s for the default solver, with the same edge times to within 0.3 ps. No deck sets `bypass`,
which let a transistor run start from a false operating point (see the design failures).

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
| `benches/` | command benches run by `signoff` |
| `opal/` | measurement code of the benches (edges, phase, counts, spur, power, fits) |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design failures and plots |

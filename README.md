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
The loop model is not built yet, so no figure comes from the model either.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 225.5 | 180.9 | 297.8 | tuning bench, `signoff sim` at each corner |
| range_high (MHz) | at least 800 | 1336.7 | 1133.1 | 1639.2 | tuning bench, as above |
| band_overlap (%) | at least 10 | 36.4 | 30.1 | 42.1 | tuning bench, as above |
| static_phase_error (ps) | at most 200 | 55.9 | 68.5 | 35.6 (1) | pfdcp bench |
| pfd_reset (ps), own row | at least 250 | 490.5 | 681.9 | 345 (1) | pfdcp bench |
| divider_count, own row | 0 | 0 | 0 | 0 | divider bench, up to 3000, 2500 and 3500 MHz |
| clock_swing (%), own row | at least 90 | 102.5 | 102.4 | 102.2 | clk_buf bench, 800 MHz into 1 pF |
| clock_rise / clock_fall (ps), own rows | at most 250 | 143 / 118 | 166 / 152 | 123 / 92 | clk_buf bench |
| preset_settle (mV), own row | at most 10 | 0.00 | 0.00 | 0.00 (2) | loop bench, settling run |
| lock_start (ps) | at least 1000 | 1692.8 | 1499.1 | 1552.6 (2) | loop bench, settling run |
| lock_typical, lock (cycles) | at least 10 | 149 of 200 | 48 of 200 | 133 of 200 (2) | loop bench, settling run |
| lock_count (cycles) | 0 | 0 (3) | 0 (3) | not run (2) | loop bench, transistor cycles |
| lock_correction (sign) | 1 | 1 | 1 | not run (2) | loop bench, transistor cycles |
| power (mW) | at most 28, tt | 5.78 | 4.93 | not run (2) | loop bench, transistor cycles |
| reference_spur (dBc) | at most -35, ss | -54.4 | -53.6 | not run (2) | loop bench, transistor cycles |
| model_agreement, cold_lock, phase_margin | | | | | not measured: the loop model is not built |
| no_missing_band | | | | | not measured: the bank bench is not built |
| jitter, jitter_stretch | | | | | not measured: the noise bench is not built |
| logic and flow rows | | | | | not measured: the logic is not built |

(1) From the pfdcp run at ff made before the phase detector got its hold input. The reset path then ended in
a kit buffer, which the hold gate has replaced.

(2) The whole sign-off run on a clean clone of the repository stopped at its time-outs before the loop
bench finished. The settling figures at tt and ss come from that whole run. The loop bench was then
rerun from its own functions: the transistor cycles at tt and ss from the settled control voltage of
that run, and at ff the settling run from that run's band search and fit. The ff transistor cycles
were still running when these figures were written.

(3) Recounted from the same waveforms after the count was corrected to take each reference period
centred on its edge. The runs printed 1 at tt and ss, because with the period taken from edge to
edge one window held two feedback edges once the feedback drifted from late to early. The divider
counted 32 ring cycles in every feedback period of both runs.

The transistor cycles started with the feedback 132 ps (tt) and 61 ps (ss) behind the reference
instead of 300 ps, and the phase then drifted by about 50 ps a cycle, to -257 ps (tt) and -805 ps
(ss) after 16 cycles, because the transistor ring ran about 0.1 % away from the fitted model at the
settled control voltage. The pump corrected in the right direction in both runs (control voltage
moving with the sign of the phase error over the first four cycles), and the loop is still well
inside one reference period.

The band search picked band 2 at tt (807.6 MHz at 0.85 V) and band 0 at ss, where the loop settles
at 0.61 V. The first-cut filter (Rz 10 kohm, C1 111.5 pF, C2 8.6 pF) and the measured ring gain of
539 MHz/V near 800 MHz give a crossover near 0.65 MHz at N = 32 by hand; the loop model, which
computes the phase margin at every corner, band and ratio, is not built yet. The tt settling run
reaches 200 ps within 51 reference cycles of the release and ends 45 ps from the reference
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
   (50 ohm and the input buffer, about 140 ps at tt) that the settling run measures. The count, the sign of the correction, the reference spur and the supply power come from
   this run. A run whose supply current at t = 0 exceeds 50 mA started from a false operating point
   and fails the bench.

The bench prints which run each figure comes from. Every deck uses ngspice's KLU matrix solver.
On a 15 ns run of the ring, divider and output path (band 8, 0.85 V, tt) it took 38 s against
84 s for the default solver, with the same edge times to within 0.3 ps. No deck sets `bypass`,
which let a transistor run start from a false operating point (see the design failures).

## Direct run

`make direct` runs the whole loop on transistors from the same start as the settling run (band
search, 4 preset cycles, release with a 1.5 ns phase error) for 90 reference cycles after release.

The direct run has not been completed. It was started once at tt with `make direct`: the band
search picked band 2, and the ngspice process of the whole run (3.79 us of simulated time, about
1,000 transistors and 230 MIM capacitors) had used 23 CPU minutes in 33 minutes of wall time, on a
machine shared with the other benches, when it was stopped unfinished to free the cores for the
sign-off run. ngspice writes its waveforms only at the end, so the stopped run gave no figure. A
6 ns piece of the same deck took 17.5 s of transient time, so the whole run needs about 3 CPU
hours, well over the 30 minutes a corner under which it could replace the two-run form. No PNG
of it is committed; the lock plot shows the settling run.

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

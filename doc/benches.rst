Benches
=======

Every bench is a command bench of ``signoff`` that includes the corner's header and netlist and prints its figures, and every figure in the results table of the README names the bench that made it. This reference describes how each bench runs, what it measures and the runs that shaped it.

Every deck goes through ``opal/ngspice.py``, which makes two changes to how it runs and none to
what it simulates. Each ngspice process waits its turn for one of the machine's slots (the CI
time reference). And the deck's header takes a copy of the kit's ``models_fet.spice`` in which
each transistor that the deck uses keeps only the ``.model`` cards whose size bins hold one of the
deck's own sizes; every parameter, every other subcircuit and every card that draws a random
number stay as they are, and a transistor whose size is an expression keeps every card. The
kit's subcircuit otherwise gives each transistor instance a copy of all 48 cards. On commit
249b66d the stage bench at ss, the clk_buf, divider, pfdcp and start-up benches at tt and a bank
sample's deck gave the same figures to the last printed digit with the cut models, and the
stage and bank decks wrote identical waves (design failures, CI time reference).

The wall and CPU time of every whole ``.ci/run``, with each bench's ngspice CPU seconds over its
corners and samples, are recorded in the CI time reference.

Ring and loop figures
---------------------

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
to 46.2 ps at ss (``ring_effect_ps``, at P = 8 and 0.50, 0.85 and 1.20 V).

On the drawn stage (whole run of commit 5872b01, extraction in all four stages) the tuning bench
gave 243.94 to 1045.57 MHz at tt, 193.16 to 872.39 MHz at ss and 327.16 to 1298.24 MHz at ff, with
at least 32.60 % overlap, against 261.25 to 1248.83, 206.5 to 1035.54 and 350.06 to 1553.37 MHz
on the schematic with wire loads (whole run of commit 379c794). The loop bench's search took band
0 at tt and ss and band 3 at ff, and the settling run locked in 99, 33 and 141 cycles. Scored on
that run, the model step stayed within 8.08 % at tt and 6.17 % at ff but read 59.32 % at ss, where
the lock point lies in band 0 at 1.01 V and the run is a frequency acquisition (design review,
H10). On the step from lock and on the acquisition as a share of its peak (below), the whole run
of commit 1b16288 gave 3.07, 3.77 and 0.87 % and 1.09, 1.15 and 1.65 %, with every other figure
as in the run of 5872b01. The phase margin was 58.28, 58.31 and 56.85 deg and the jitter
estimate 6.82, 8.51 and 6.16 ps.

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

Loop bench
----------

The loop bench measures the blocks that it needs at its corner, then runs the loop in two parts
side by side:

1. Band search. The ring, divider, output path and bias cell run on transistors with the control
   voltage tied to vmid, as the preset holds it, and a successive-approximation search over the
   band code picks the band as the logic will. One ngspice process runs the four 20 ns trials,
   with the band inputs altered between them, at reltol 1e-3 and a 20 ps step. Every oscillator
   deck takes vmid from bias_beta, because the ring's frequency follows vmid through the off
   plates' holds.
2. Fit. The ring and divider run on transistors at four control voltages in that band, four
   processes at once whatever ``OPAL_JOBS`` allows, because the fit lies on the sign-off run's
   longest chain. The supply current and frequency are fitted as polynomials in the ring supply
   voltage, and the divider delay is taken from the same runs.
3. Settling runs, in a thread of their own. The PFD, pump, amplifier, filter, V/I and bias are
   transistors, and the ring and divider are the fitted model ``ring_model``. Each run holds the
   control voltage for 3.5 reference cycles, then releases with the feedback 1.5 ns behind the
   reference and runs for 200 reference cycles, or 256 from the preset, past the logic's lock
   limit of 250. The first run starts from the filter's own
   preset, which holds vctrl and the C1 plate at vmid; its release gives ``lock_typical``,
   ``lock``, ``lock_start`` and ``preset_settle``. In this run the logic acts as it does on the
   chip (next paragraph), so its preset is held for 6.5 reference cycles instead of 3.5. Where the lock point lies far from vmid (band 0
   at 1.01 V at ss, with vmid at 0.80 V) this run is a frequency acquisition, whose phase error
   runs out to about 18 times the step (``peak_error_ps``). The second run is the phase step from
   lock. It starts at the fit's lock voltage on the same band and ratio, with the filter's preset
   off and vctrl and C1 held there through 10 ohm until release, which falls between the phase
   detector's pulses. The preset holds the phase detector in reset at the operating point and for
   the first ns only (design failures). It prints its figures as ``step_*``. Both runs put 1e12 ohm
from every node to ground (``rshunt``), without which the step from lock at tt stopped at 2.5 us
under signoff's start-up file (design failures). In both runs the
   ring's frequency before release is the fit's polynomial at the ring supply that the run holds
   there, and must agree with the feedback edges within 0.2 %. The edges alone scatter by tens of
   ps, because the time step does not follow the model's feedback source. The same thread then
   takes the loop model's parameters at the corner. The ring curve of the band in use and the
   divider delay come from the fit, which also sets the settling runs' ring, and the pump,
   filter, V/I pole and PFD from the model bench's small-signal and PFD decks
   (``opal/parameters.py``). The model's other bands are that band's curve scaled by 1.08 in
   period a code, which only completes its band table and takes no part in either run. The model
   then runs from each settling run's own start (its start error, its ring frequency before
   release and, for the step, its filter preset at the same lock voltage), and both responses are
   taken edge by edge about their own final values. ``model_error_pct`` (row
   ``model_agreement``) scores the step from lock, each response divided by its own step, and
   fails a model with twice or half the bandwidth. Before the step from lock, the same figure
   was taken on the acquisition, where a pump 1.5 % weaker in the model moved it at ff from 25.76
   to 6.82 % (scratch reruns of the model step on the parameters of the whole run of commit
   9376e2e). ``acquisition_error_pct`` (row
   ``model_acquisition``) scores the acquisition from the preset, each response divided by its
   own largest excursion, and fails when the two end a reference period or more apart, because a
   model that slips a cycle looks like the transistors about its own final value. If the model
   cannot run, only the figure concerned is missing.
4. Lock control and transistor cycles, beside the settling run. The whole loop (``pll_core``) runs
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

In the settling run from the preset, ``pll_ctrl`` runs in Icarus through ngspice's ``d_cosim``
(``benches/loop_logic.sv``, one input vector ``{reset_n, ref_clk, fb}`` and one output vector
``{preset, locked}``). It leaves reset 1 ns into the run, takes enable and manual_band and then the
band in use through its register bus, opens the preset on the falling edge of the seventh reference
cycle, and watches the reference and the feedback with its lock detector. The run's bias is already
on and its ring is fitted to one band, so the bias and preset counts are cut to three cycles and one
and the band is set by hand. The preset then opens 20.3 ns after a reference edge, half a period
from the phase detector's edges, and the bench reads the release from the preset's fall. The logic
is connected as the datasheet connects it: its ref_clk on the front end's ref_out and its fb on
fb_out, each net loaded by 20 fF of route and one kit buffer input for the logic's pin, and its
preset drives the front end through 50 ohm. XSPICE's digital nodes read 0 until the
logic's first event, so the bench also holds the preset at the operating point and for the first
ns. The bridges are set as follows:

.. list-table::
   :header-rows: 1

   * - Bridge
     - Delay
     - Effect on the phase window
   * - ``adc_bridge`` into the logic (reference, feedback, reset)
     - 1 ps, threshold at half the supply
     - the logic sees each edge where a time step first passes the threshold: the reference 1 to
       6 ps and the feedback 0.8 to 21.1 ps late (mean 7.0 ps) over 40 cycles at tt, against a
       window of 375 ps either side of the reference edge at tt and 271 ps at ff (probe deck of the
       loop bench at tt on commit a868701, run for 1.6 us with the logic printing its edges)
   * - ``d_cosim`` output delay
     - 300 ps, a kit flip-flop's clock to output
     - none; it delays the preset's release and the locked flag only
   * - ``dac_bridge`` out of the logic
     - 100 ps edges
     - none

The phase window's delay cell takes its ngspice rise delay at the corner, from the bench's own
window deck (``window_delay_ps``). The own row ``logic_lock`` reads the reference cycles from the
release to the rise of the logic's locked flag, at most 250 (the acquire step's 10 us). The own
row ``lock_window_share`` reads the phase between the logic's fb and ref_clk pins over the run's
last ten cycles (``window_offset_ps``) as a share of the window's half-width, at most 0.5.

The transistor cycles are judged by count and by phase. The count accepts a feedback edge anywhere
in a reference period centred on its reference edge, which a loop 3 % off frequency passes for 16
cycles, so two own rows read the phase error at the phase detector through a least-squares line
over the last five reference edges:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - lock_phase_end
     - phase_end_ratio
     - at most 0.5
     - the line's end over the start offset; a loop with the pump disabled keeps its offset, and the linear loop leaves 0.04 of 300 ps at a 0.65 MHz crossover and 0.32 at 0.4 MHz after ten cycles
   * - lock_phase_slope
     - phase_slope_ps
     - at most 40 ps a cycle
     - a frequency error of 0.1 %; a loop 0.3 % off moves 120 ps a cycle, and the correcting linear loop ends at 17 to 27 ps a cycle

The reference spur is taken from the same four cycles, and only when they meet both rows. The
power, the count and the sign of the correction come from the transistor cycles. Each stage
prints its wall and CPU time (``stage_*``), which no row judges. Every deck saves only the vectors
the bench reads and uses ngspice's KLU solver; no deck sets ``bypass``.

The two settling runs and their comparisons ran as loop benches at tt, ss, ff and the crossing
slow_cold (ss, 1.71 V, -40 °C, high res and cap), four benches at once on 8 cores (bench code of
commit 493aed1, the drawn stage's extraction, settling runs with the fitted ring):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, fit's lock
     - From the preset: ring, start, peak, locked cycles, vctrl at the end
     - From lock: ring, start, locked cycles, vctrl at the end
     - model_agreement
     - model_acquisition
   * - tt
     - 0, 0.7263 V
     - 862.61 MHz, 1.53 ns, -15.76 ns, 99, 0.7303 V
     - 797.83 MHz, 1.64 ns, 177, 0.7303 V
     - 3.07 %
     - 1.09 %
   * - ss
     - 0, 1.0191 V
     - 710.47 MHz, 1.48 ns, 27.82 ns, 33, 1.0137 V
     - 802.25 MHz, 1.70 ns, 146, 1.0135 V
     - 3.77 %
     - 1.15 %
   * - ff
     - 3, 0.8430 V
     - 823.58 MHz, 1.75 ns, -5.40 ns, 141, 0.8416 V
     - 800.74 MHz, 2.01 ns, 166, 0.8416 V
     - 0.87 %
     - 1.65 %
   * - slow_cold
     - 0, 1.1600 V
     - 620.98 MHz, 12.94 ns, 152.47 ns, 10, 1.1569 V
     - 801.57 MHz, 1.77 ns, 159, 1.1567 V
     - 3.98 %
     - 6.49 %

At slow_cold the ring starts 22 % slow, so the first reference edge after release already carries
12.9 ns of error and the acquisition runs out to almost four reference periods. The transistors
and the model both come to rest three whole periods from where they started, 120.17 and 120.16 ns
by the unwrapped edges, so they agree on the acquisition and no slip is judged. The run locked only
for its last 10 of 200 cycles, the least that row lock allows, because band 0 there reached
800 MHz only 40 mV under the window's top on the first drawing (design review H11); on the stage
without select gates band 0 gives 804.84 MHz at 1.10 V there (crossings). The loop bench at
slow_cold on that stage (crossings configuration, commit e7106c1, extraction) fitted lock at
1.1016 V and settled at 1.0944 V, held lock for the last 20 of 200 cycles, and met every row:
model_agreement 4.50 %, lock_phase_end 0.145, spur -58.9 dBc. Its acquisition ran out to 76.9 ns
of phase error, and the model ended 40.13 ns from its start against the transistors' 0.15 ns,
0.13 ns short of the whole period that the comparison judges a slip, so model_acquisition read
18.18 % against 20 % (open item ``model_acquisition_cold``). The step from lock
adds 106 to 174 s of ngspice CPU a corner (341 s at slow_cold) and runs in the settling runs'
thread, beside the transistor cycles, so it does not lengthen the bench.

The loop bench alone at ss (commit 91b9b42, schematic, OPAL_JOBS=2 on a shared machine) picked
band 0, held vctrl for 212 ns and started the cycles at 0.7494 V with the ring at 799.58 MHz.
The fit had put lock at 0.7275 V, because it measures while vmid still settles. The cycles
started 281.9 ps off and ended with phase_end_ratio 0.135 and phase_slope_ps 22.9, correction
sign 1, no count error and a spur of -70.6 dBc, at 5.92 mW.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s)
   * - band search
     - 142
     - 141
   * - fit
     - 255
     - 466
   * - transistor loop, hold and cycles
     - 1177
     - 1117
   * - settling run, beside the loop
     - 199
     - 173
   * - model's block decks, beside the loop
     - 421
     - 385
   * - whole bench
     - 1574
     - 2283

At ff (same commit) the search picked band 3, the hold took 156 ns and the cycles started at
0.7501 V, 301.4 ps off, and ended with phase_end_ratio 0.022, phase_slope_ps 24.0, correction
sign 1, no count error and -58.3 dBc, at 7.63 mW. The ff bench took 1822 s of wall time and
2741 s of CPU (search 311 s, fit 363 s, transistor loop 1148 s).

The transistor loop is the longest path. Most of its time goes into the 400 ns of cycles, at
about 1.8 s of wall time a simulated ns, and the rest into the hold while vmid settles.

``make pump_fault`` copies the tracked files to ``build/pump_fault``, applies
``tests/faults/pump_disabled.patch`` (the pump's switch inputs held at the phase detector's rest
state), runs the loop bench at tt on the copy and fails unless a phase row is missed. It ran once
on commit 4f1b690 (the floating-plate ring): phase_end_ratio 1.228 and phase_slope_ps 82.8, both
missed, while the count row passed with no pump (schematic).

Model bench and loop model
--------------------------

The loop model (``model/``) is a set of SystemVerilog real-number blocks, one block a file, run in
Icarus: the PFD with its reset delay, the pump (P times a unit current that follows the control
voltage, with its up and down mismatch), the filter (Rz, C1, C2, advanced exactly between events),
the V/I with its pole and the ring per band, and the divider with its delay. It is event-driven and
carries the ring as a phase, so 25 us of cold start with the logic take about a second. Each block
checks its own assertions (the control voltage stays in the window in lock, the pump follows P, the
frequency rises with control and falls with band code), and a failed check fails the run.

The model bench (``benches/model.py``) measures the blocks at its corner through the corner's models
(``opal/parameters.py``), and takes the bias start-up time from the first deck of the start-up
bench's simulation (``opal/startup.py``). Its decks run ``OPAL_MODEL_JOBS`` at a time, else
``OPAL_JOBS``, else two, and give the same figures at any count:

.. list-table::
   :header-rows: 1

   * - Block
     - Deck
     - Parameters
   * - ring with its V/I
     - one process at each of four control voltages, vmid from bias_beta, at 34 steps a cycle of band 0; 25 ns in band 0, then bands 3, 6, 12 and 15 switched on in turn, each read at the first period at which two successive pairs of periods agree within 0.05 %
     - frequency against control voltage in every band, the bands between filled in from their periods
   * - pump
     - DC sweeps at P = 8 and 16
     - unit current, base current and mismatch against control voltage
   * - filter and V/I
     - AC at the control node with the pump, amplifier, V/I and filter on it, from 10 kHz to 100 MHz at P = 16 and at 0.5 MHz at P = 8 and 12
     - Rz, C1, C2 of each Rz setting at 0.5 MHz and 0.85 V, V/I pole at 0.50, 0.85 and 1.20 V
   * - PFD
     - pulse pairs with the feedback on time, 300 ps late and 300 ps early, into the pump and filter, from 40 ns on, once the deck's ring has started and settled
     - delays, reset width, and the static phase offset from each pair's charge, carried as a skew of the two paths
   * - divider
     - N = 16 at 400 MHz and N = 32 at 800 MHz
     - delay from the clock edge to fb
   * - lock window
     - the window's kit delay cell, driven by a kit buffer and loaded by a second cell, 20 ns
     - the window's half-width (``window_delay_ns``)
   * - paths to the logic
     - pll_front in power-down with the divider on its fb at 800 MHz and N = 32, one reference edge
       through 50 ohm with 1 ns edges, ref_out and fb_out each loaded by 20 fF and a kit buffer
       input, 40 ns (about 22 s of CPU)
     - delays from ref_in to the phase detector's reference (``path_reference_ps``) and to ref_out
       (``path_logic_reference_ps``), and from fb to fb_out (``path_feedback_ps``)

The cold start gives the model's phase detector the reference delayed by the first path, the
logic's ref_clk the reference delayed by the second and the logic's fb the model's feedback
delayed by the third, so the window sees what it sees at pll_core's pins (``path_offset_ps``, the
first and third less the second, on top of the static phase error).

The margin at each lock point takes the filter of the Rz setting that its ratio selects, and the
model's filter switches setting with p as the cell does. ``make model_bands`` runs the bench with
every band measured (``OPAL_MODEL_BANDS=all``) and prints, at each lock point, the gain that the
five usual bands fill in against the band's own (``gain_fill_*``), with the margin from each.

The off units' plates settle through their hold devices over about 25 ns from the operating
point, and the ring runs up to 10 % slow until they have, so the ring is never read straight from
the operating point. With the settled ring the fast bands' gain rose by about 10 %, and the model
bench of commit e1960b9 gave these figures (schematic), against the whole run of bc51f23:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cold_lock (us), bc51f23
     - 14.73
     - 16.01
     - 13.45
   * - cold_lock (us), e1960b9
     - 14.09
     - 15.37
     - 12.81
   * - phase_margin (deg), bc51f23
     - 54.11
     - 51.73
     - 50.95
   * - phase_margin (deg), e1960b9
     - 53.11
     - 52.36
     - 50.55
   * - CPU minutes, e1960b9
     - 8.6
     - 9.3
     - 11.6

The cold-lock times move in steps of 0.64 us (16 reference cycles of a lock window). The bench
printed:

- ``phase_margin_deg``, the least phase margin of the loop equations (``opal/loop.py``) over every band
  that can lock each even N from 16 to 32 at that corner;
- ``lock_time_us``, the longer of the cold-start lock times at N = 16 and N = 32, from the logic
  (``rtl/``) with the model, from reset release to the locked flag with the phase error within
  400 ps.

The bench now gives the cold lock at every even N, the worst lock point's N, band, control voltage,
gain, pump current, V/I pole and crossover, and, at every lock point, the ring gain against its
band's gain at the window's middle (``gain_ratio_nNN_bBB``), with the least of them and its N,
band and control voltage (``gain_ratio_least*``) and the worst lock point's mid-window gain
(``worst_mid_kvco_mhz_per_v``). The ratio shows how far the ring's gain falls towards the
window's ends: on commit f2b5853 the least is 0.87, 0.83 and 0.83 at tt, ss and ff and 0.67 at
slow_low_rc_cold (N = 26, band 6, 1.170 V; model bench, schematic).

The loop equations take the exact crossover of the third-order loop with the reference's sampling
lag, the loop delay and the V/I pole. A hand-worked case and a test that fails when N/2 or
C1/(C1 + C2) is dropped from the crossover are in ``tests/test_loop.py``. The fault
``tests/faults/pump_unit_doubled.patch`` doubles the pump's unit copy in v2i. On a patched copy at
tt it gave 42.97 deg (N = 32, band 2, commit 12e74cb); with the broader phase boost of commit
f2b5853 it missed phase_margin only at ss, by 48.65 deg against 50.42 deg at tt (model bench on
patched copies, schematic). The fault check aims it at phase_margin, the row of the model that a
circuit fault must move, and reruns the model bench at tt, ss and ff: in the whole run of commit
8ba56d3 the patched copy read 49.68, 48.11 and 50.95 deg (model bench, schematic), so the row
failed at tt and ss.

Logic
-----

The logic (``rtl/``, top ``pll_ctrl``) runs on the reference clock: bias 1 us, preset 1 us, a binary
band search of 4 trials (3 settling and 32 counting cycles each), acquire up to 9.6 us, lock after
4 windows of exactly 16 feedback edges with every edge inside a phase window of one kit delay cell
either side of the reference edge. The count crosses from the feedback domain in Gray code and the
windows open and close on the falling reference edge. The preset opens on a falling edge too, half
a period from the phase detector's rising edges, so that its first comparison is a whole one. hold is asserted from reset and released only
with locked; cal_fail keeps the band and hold. Its ports and registers are in the datasheet.

The logic bench (``benches/logic.py``, ``benches/logic_tb.sv``, no corners) closes the logic around
the loop model. The model takes the typed parameters of ``tests/cases/model_typed.json`` with each
corner's ring, vmid and PFD reset from ``tests/cases/logic_rings.json``. That file holds the model
bench's 16 band cubics of each corner (tt, ss and ff, commit f2b5853, schematic, with bands 0, 3,
6, 12 and 15 measured at four control voltages and the others filled in from them) and is written
by ``tests/cases/logic_rings.py`` from the ``model_parameters.json`` of those runs, given with
``--tt``, ``--ss`` and ``--ff`` and the run named with ``--run``. The window's delay cell takes
each suite's ngspice figure from ``opal/logic.py`` (0.375, 0.295 and 0.271 ns), as the model and
loop benches measure it. The bench drives the logic's pins directly, so its placed feedback edges
(0.2 and 0.3 ns late, 0.2 ns either side, 0.8 ns late) are the phase at those pins.

Every case checks that hold is asserted whenever locked is clear. The bench checks 63 cases in five
suites:

.. list-table::
   :header-rows: 1

   * - Suite
     - Ring
     - Cases
   * - tt
     - tt
     - cold start at every ratio, a loop 1 % off frequency from reset and after lock, a lost edge,
       DIV writes while locked and during the search, refused DIV values, feedback edges at, either
       side of and outside the reference edge, phase time-outs, feedback coming into phase at the
       22nd to 26th acquire window, late window tails, manual band, bypass, enable, restart, and
       power-down with wake-up
   * - ss
     - ss
     - cold start at every ratio, the search ending on band 0 at N = 32, 1 % off after lock,
       stopped feedback
   * - ff
     - ff
     - cold start at every ratio, 1 % off after lock, feedback edges either side of the reference
   * - above_range
     - tt, band 0 at 700 MHz at 1.55 V
     - N = 32 cannot be reached, so the search must end on band 0 and set cal_fail
   * - below_range
     - ff, band 15 at 460 MHz at 0.25 V
     - N = 16 cannot be reached, so the search must end on band 15 and set cal_fail

The late-phase cases run the search with the feedback 0.62 ns early, outside the tt phase window,
and move it 0.42 ns later at the first edge of the 22nd to 26th acquire window. Each must lock
within 25 us of reset release or end in cal_fail, and must not lock later. With the sequencer of
commit 03b47ad the cases from the 23rd, 24th and 25th windows locked 25.23, 25.87 and 26.51 us after
reset release and failed (logic bench with these cases added to that commit). The sequencer now
sets cal_fail at the 26th window unless it completes the lock, and the same cases end in cal_fail
at 24.59 us, while the case from the 22nd window locks at 24.59 us (logic bench).

A cold start must end its search on a band that the bench reads off the ring curves at vmid. A trial
keeps its bit when it counts 32 or more feedback edges in 32 reference cycles, and a ring less than
one edge short of that count can go either way, so both bands are accepted there. On the curves of
commit f2b5853, band 15 at ff runs at 451.4 MHz at vmid, so at N = 16 the search ends on band 15
and locks at about 0.65 V (17.34 us). At ss band 1 runs at 733.5 MHz, so at N = 32 every trial
clears its bit and the search ends on band 0.

The model's own loop runs on while the bench forces the feedback that the logic sees, so the
cases that force it keep the model in a band that holds N = 32 inside the window: band 3 (574 to
875 MHz at tt, 735 to 1126 MHz at ff), and for the stopped feedback, which ends in cal_fail on
band 0, the ss ring (699 to 1032 MHz). On the curves of commit f2b5853 band 2 at ff starts at
811 MHz and band 0 at tt at 827 MHz, so with band 2 and the stopped feedback at tt the model
locked at 0.479 and 0.451 V and the bench counted 635 model checks (logic bench, scratch run;
design failures). The two out-of-range rings
are scaled at the model pump's headroom limits (1.55 V for the source, 0.25 V for the sink) and not
at the window's ends, because the ring curves go on past the window and the loop follows them there.
Scaled to 700 MHz at the window's top instead, the tt ring locked N = 32 at 1.486 V (scratch run of
the logic bench).

The reset bench (``benches/reset.py``) counts the outputs that are unknown after reset in Icarus and
synthesises the logic with Yosys, with no latch allowed. The fault
``tests/faults/unreset_bypass.patch`` leaves bypass out of the reset and must fail logic_reset.

Logic flow
----------

``flow/run.py`` takes the logic through the kit's stock OpenROAD flow (``$FLOW_HOME``, platform
sky130hd) on one core, with ``flow/config.mk`` and the SDC ``flow/pll_ctrl.sdc``. It reads the
SystemVerilog with Yosys's built-in ``read_slang``, synthesises with ``-noabc`` and places at 40 %
utilisation. The flow times and repairs two Liberty corners, ss_100C_1v60 and ff_n40C_1v95, the
kit's nearest to 1.71 V at 125 °C and to 1.89 V at -40 °C, with 0.1 ns of setup and hold margin.
The clock tree is built without timing repair, and ``flow/post_cts.tcl`` sources the SDC again with
the clocks propagated and then repairs.

The SDC gives the reference its 40 ns and the feedback its own clock of 10 ns, a ring of 1.6 GHz
over N = 16, on its own input. The two are asynchronous, because the Gray-coded count is the only
path between them and the phase window samples the reference on the feedback's edges by design.
The register bus and reset come from flip-flops on the reference, 10 ns after its edge at most, and
read_data and the analog controls are held to 10 ns before the next edge. Every cell and net is
derated by 5 % either way. The window's three delay cells are marked don't-touch after synthesis
(``flow/keep_window.tcl``), so that neither buffer removal nor the resizer changes them. The clock
tree must reconnect their inputs, which it refuses on a don't-touch cell, so the mark is lifted for
that step alone (``flow/tree_window.tcl``, design failures). Hold repair takes the same cell type as
a delay buffer, so the bench checks the window's cells by name and type in the routed netlist.

The bench prints the worst setup and hold slack over both corners from the flow's final report,
on the extracted parasitics, and the detailed router's violation count. A flow error, a missing
metric or a missing window cell fails it. In the whole run of commit a868701, setup slack was
5.552 ns (the feedback domain at the slow corner), hold slack 0.131 ns
(a reset removal check at the fast corner), and the router left 0 violations.
The block holds 1226 cells with 275 tap cells (10636 um2 of cells on a 21220 um2 core), and the
flow took 356 s of wall time and 362 s of CPU.

Noise bench
-----------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
bench estimates the random jitter from simulated sensitivities and device noise, at N = 16 and
N = 32 at its corner, and prints the worse as ``jitter_ps``. No jitter figure in this project is the
jitter of a noiseless transient.

1. Lock point: short oscillator runs place the bands, and runs 25 mV either side of the expected
   lock in the nearest band, with the preset run where it lies near, give the ring gain and the
   control voltage at N × 25 MHz from a line or a quadratic through them. A secant over a few
   millivolts carried each short run's period error into the gain.
2. Impulse sensitivity: one transient at the lock point injects 40 charge kicks of 8 fC into the
   first stage's outputs, three cycles apart, so that they step round the cycle. The odd kicks are
   offset by half a step from the even ones, and the bench prints the ring share of each half: the
   two halves of 20 differed by 1.8 to 10.5 % (commit e290e62, tt, ss and ff, schematic). The shift
   of the edges across each kick, over its charge, gives the impulse sensitivity function.
3. Device noise: the first stage is held at its terminal voltages at 16 points of the cycle and
   ``.noise`` (without KLU) gives each device's thermal and flicker noise current.
4. Ring phase noise by the ISF method (white noise through the rms ISF, flicker through its dc
   value); the pump's output noise at its lock bias, scaled by the reset overlap; the V/I's noise
   current into the ring supply; Rz's thermal noise; and vmid's noise from bias_beta (``.noise``
   with the filter and the four stages on it) through the ring's gain to the plate hold, which
   two short runs with the plates 40 mV either side of vmid measure at the lock point. The ring
   runs hold the plates at bias_beta's vmid.
5. Budget: the closed-loop transfers of ``opal/loop.py``, with the pump current and ring gain of
   the lock point and the filter (C2 with its loads on vctrl), V/I pole and loop delay (the slower
   divider run plus the slower PFD path) from the model bench's block decks at the corner,
   integrated from 10 kHz to 12.5 MHz.

The divider, PFD, reference and output path add no noise of their own to the budget (the plan
allows them 2 ps). ``make phase_noise CORNER=ss`` plots the output phase noise by
source from the last noise run as ``doc/phase_noise.png``.

Tuning, bank and mismatch benches
---------------------------------

The tuning bench runs every band at the window's ends (0.50 and 1.20 V), which is all that
range_low, range_high and band_overlap need, and band 0 (every unit off) for 400 ns at 0.85 V,
whose frequency change from 100-140 ns to 360-400 ns is the own row ring_drift. Two more points of
band 0, at 1.05 V for the own row band0_headroom and at 1.10 V, the plan's lock voltage of 800 MHz
at slow and cold, follow the drift run in its session. ``make
tuning_curves`` adds the chain at the window's middle (``OPAL_TUNING_CURVES=1``) for the tuning
plot and the ring gains near 400 and 800 MHz (``kvco_*``), which no row judges.
It also prints the lowest and highest voltage of the first stage's off plates over the drift run's
last 40 ns; ``make tuning_curves`` adds a 100 ns plate run at 1.20 V, which no row reads and which
held 5446 of the 47173 time points of the bench at tt on the drawn stage (bench run of commit
e83c0ef, extracted), so the rows' runs leave it out since then. Both benches take
vmid from bias_beta at the corner, as the loop does, and the tuning bench prints it (``vmid_v``).

Each point of the sweep starts from the operating point and counts cycles 3 to 11 at 50 steps a
cycle or more. Its transient pauses on a count of time points close to the last edge it needs and
is resumed until it holds that edge, so no point runs past its measurement. A pause on a simulated
time would set a breakpoint and move every later step, and with it the periods from which the next
points take their steps. The bench runs three sequences (four with the middle chain): one chain over
the bands at each control voltage, whose step and length come from the period of the band before,
and the drift run, which runs its own point of the sweep (band 0 at 0.85 V) first and takes its
step from it. In ``make tuning_curves`` the chain at 1.20 V ends with the 100 ns plate run. The sequences share
``OPAL_JOBS`` ngspice sessions (default 2), so each session expands the netlist once. Without the
middle chain every figure of the bench at tt is unchanged to the printed digit, and its ngspice CPU
time fell to 464 s in a bench run on an otherwise idle machine (commit 6a1b189, schematic). ngspice prints "Too many iterations without
convergence" where a paused run stops, and the run resumed from there matches an uninterrupted one.

Before the stage is drawn, the tuning bench at ss was run once on a copy of commit 5706fbe whose
ring_stage had every one of its 11 estimated wire loads doubled (schematic, scratch run). Band 0
then reached 887.79 MHz at 1.20 V (1000.14 MHz with the estimated loads in the whole run of the
same commit), band 1 780.85 MHz, range_low fell to 182.1 MHz, band_overlap was 37.79 % and
ring_drift 0.0023 %. Band 0 stays above the 850 MHz below which the stage would be widened before
it is drawn, but 800 MHz at ss is then left to band 0 alone, with 11 % to spare, so the drawn
stage's extracted loads decide whether the stage must be widened.

Against the bench of commit aa37af9 (points of 15 estimated cycles with 5 for settling), every
frequency of commit a88b8f4 at tt lies within 0.065 % and at ff within 0.071 %, and the drift,
vmid and plate figures are unchanged (schematic):

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - Time points
     - ngspice CPU (s)
     - Wall (min:s)
   * - tt, commit aa37af9, two processes
     - 72,645
     - 883
     - 8:13
   * - tt, commit a88b8f4, two processes
     - 59,272
     - 693
     - 5:53
   * - tt, commit a88b8f4, one process
     - 59,272
     - 700
     - 11:41
   * - ff, commit aa37af9, two processes
     - 78,991
     - 1368
     - 11:51
   * - ff, commit a88b8f4, two processes
     - 64,249
     - 1232
     - 10:27

A point read from its operating point at 52 steps a cycle lies about 0.08 % below the same band run
for 150 cycles at 104 steps a cycle (band 8 at 1.20 V, tt), and band 0 about 0.1 % above its
settled value, so the sweep's figures carry that much error against a settled ring.

The bank bench (``benches/bank.py``) runs the 16 band codes at 0.85 V in one deck per mismatch
sample. signoff loads the kit's mismatch models with a fixed seed, so every kit device in the ring,
its bank, band_select, the V/I and the decoder draws its own deviation, and the bench scales
every MIM unit of a copy of the ring stage by a linear 2 % gradient along the unit positions 0 to
15 that the switching order numbers. In the extraction it finds each unit by its bottom plate's
net (botpN, botnN). Before it runs it checks that each position's gate in band_select takes the
row and column of the unit that the switching order puts there, and that each plate of the stage
is switched and held by its own position's sel and selb lines, in the schematic or the
extraction. A band is missing when it is not below its neighbour by at least half the nominal
step, taken from a straight line through the 16 periods.

A code's run stops half a period after its last counted edge, and its operating point skips
ngspice's direct Newton attempt (``noopiter``), which failed at 13 or 14 of the 16 codes of every
sample and fell back to stepping. On the first three samples at tt every band frequency and step
of commit 526ca13 equals that of commit aa37af9 to the printed digit, and the ring's time points
fell by 7.4 %. A sample takes about 75 s of ngspice CPU, of which about 21 s is the expansion of
the mismatch netlist, 9 s the 16 operating points and 44 s the transients.

A measure without oscillation was tried and dropped: each stage's output capacitance by ``.ac`` at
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
loaded by the divider's first stage. The figure is the worst of both decks, and ``ring_effect_ps``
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

Drawn ring stage
----------------

The delay stage is drawn by ``layout/ring_stage.tcl`` (``make layout``), a Magic script that places
the kit's device generators and writes ``build/layout/ring_stage.gds``, which is never committed.
One half is drawn, the outp side, and the top cell holds it and its mirror image about the stage's
axis, which is the outn side, so both outputs see the same wiring. The half holds the bank of 16
units in a 4 by 4 array, the outer spines, the core column and half of the axis strap. Position p
sits in array row p div 4 and column p mod 4, counted from the outer edge towards the axis. The
switching order is applied in band_select, whose gate at position p takes the row and column of
the unit k that sits there, and the dummy sits at position 7.

A unit is 7.82 by 15.5 um. From the top it holds a met1 vdd rail, a channel of ten met2 lines that
runs across its array row (the sel and selb lines of the row's four positions, vmid and vss), the
switch and the two hold devices, and the MIM with nothing drawn under its bottom plate. A unit
drops its own sel line on met1 to the switch and the hold pfet and its selb line to the hold nfet.
The top plates meet a met5 strap over each array row, and the straps join a met5 spine at the
bank's inner edge. The core column carries the delay inverter (pfet 8 fingers of 4 um, nfet 4
fingers) and the keeper (3 and 2 fingers), each in its own guard ring on the axis strap, which
carries ring_supply over the pfets and vss under the nfets. Each keeper's gate line runs from below
the keeper nfet to above the keeper pfet, and the two cross connections cross the axis on met4 in
the gaps beside the keepers, outn to the outp keepers above them and outp to the outn keepers
below. On the outer side 35 met3 spines (vss, vdd, the 32 select lines and vmid) run from a met2
tray under the stage up to the array rows they serve, and the tray lines of both halves meet at
the axis, where their ports are labelled on the outp side; vss is labelled at the foot of the axis
strap, ring_supply at its top, inp and inn on the gate lines and outp and outn on the met5 spines.
``signoff run signoff/ring_stage.toml`` checks DRC (the kit's KLayout deck and Magic's full rules)
and LVS, and gives the area, 11088 um2 for a stage of 129.8 by 85.5 um. The fault
``tests/faults/ring_stage_sel_swapped.patch`` drops the sel lines of positions 9 and 10 on each
other's channel line, and LVS must fail on it.

Every simulation takes Magic's capacitance-only extraction, made by ``signoff extract``, after
``layout/reduce.py`` has folded each coupling between two quiet nets (the select lines, vmid and
the supplies) into a capacitor to vss at each end. Those nets do not move while the ring runs, so
the ring sees the same circuit: band 0 at a fixed 3 mA ran at 813.62 MHz against 813.51 MHz on the
whole extraction (four stages, tt, scratch deck on the drawing of commit 7ecf349). On the drawing
without select gates the reduced netlist keeps 692 of the extraction's 974 capacitors.

Each output carries 90.5 fF of wiring and each bottom plate 5.6 to 5.9 fF, of which about 2.7 fF
lies towards its own output. An off unit loads its output through the MIM in series with the
plate's capacitance to ground, so that coupling hardly counts, while the plate's capacitance to
ground does, and the largest part of it is the gate channel of the hold nfet, which is on in an
off unit. In a scratch deck of one extracted stage driven at 800 MHz about a mid-swing point, outp
carried 211.4 fF in band 0 with the 4 um hold, 198.0 fF with 3 um and 191.5 fF with 2.5 um, and
the next stage's input 50.4 fF (design review H11).

The stage bench (``benches/stage.py``, row stage_missing_band) runs four extracted stages in a
ring, as ``spice/ring.spice`` connects them, at a fixed ring current of 3 mA from a kit pfet
mirror (1:10, L = 1 um), with vmid at half the supply through 1 kohm. It drives the 32 select
lines itself, each from a source through a kit buffer, and turns a band code into the units at the
first B positions of the switching order, so the stage is judged alone, without band_select. It
runs the 16 codes in one deck, 20 steps a cycle with ``trtol=14``, two cycles to settle and four
counted, and prints each band's frequency and step. A band is missing when it is not below its
neighbour by half the nominal step, as in the bank bench. The bench fails when the ring current is
more than 5 % off 3 mA, because the mirror would then have left saturation. On the stage without
select gates band 0 ran at 866.97, 822.52 and 919.38 MHz at tt, ss and ff (832.10, 788.37 and
883.78 MHz on the first drawing), band 15 at 296.64, 261.44 and 341.89 MHz, and the deck took 31.8,
26.7 and 41.1 s of ngspice CPU against 107.3, 98.9 and 114.1 s (whole runs of commits 0c505b4
and 1b16288).

Start-up bench
--------------

The start-up bench releases pd, through its kit buffer with a 1 ns edge, into ``pll_front`` (bias,
PFD held in reset, pump, amplifier, filter with its preset asserted, V/I) from a power-down
operating point that it checks first (pd and preset at the rail, nbias and the ring supply low,
supply current under 2 mA). It prints the time until vmid is within 10 mV and the V/I's unit
current within 2 % of their final values (``settle_us``, row startup_settle, at most the logic's
1 us bias step), vmid (startup_vmid), and the ring current at the end of the bias step from two
40 ns ring runs (startup_ring_current). It also prints the settled ring's supply current over
v2i's unit current (``ring_unit_ratio``, own row pump_unit_ratio, 1500 to 2350), the mirror that
makes the pump follow the ring: 1869, 1878 and 1870 at tt, ss and ff (whole run of commit
4ae11d8). With the unit alone scaled to the row's ends and every other block figure as measured,
the model's least phase margin stays at 55.5 deg or more at the three corners, and at half the
ratio it falls to 46.7 to 49.8 deg (loop equations on that run's lock points). A copy patched
with ``tests/faults/pump_unit_doubled.patch`` read 938.5 at tt (start-up bench on commit 8b42273
with the patch, extraction); the fault check aims that patch at phase_margin (model bench). The fault
``tests/faults/startup_gate.patch`` wires the start-up injector's gate to nbias, so the bias never
starts, and must fail startup_vmid.

Crossings
---------

``make crossings`` runs the shortest bench of each block at six crossings defined in
``crossings/pll.crossings.toml``, which CI does not run: slow_cold (ss, 1.71 V, -40 C, high res and
cap), fast_hot_low (ff, 1.71 V, 125 C, low res and cap), and each passive pairing against the
transistors at both temperatures: slow_low_rc and slow_low_rc_cold (ss, 1.71 V, 125 C and -40 C,
low res and cap), fast_high_rc and fast_high_rc_hot (ff, 1.89 V, -40 C and 125 C, high res and
cap). The ring's benches ran once at every crossing on the stage without select gates, with
``signoff sim ... --samples 0`` on commit 0c505b4 (its extraction in all four stages): the tuning
bench, the bank bench without mismatch samples and the model bench. Every row was met, and band 0
reaches 800 MHz below 1.10 V at slow_cold. band0_headroom, which is judged at tt, ss and ff only,
reads under 800 MHz at slow_cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - tuning: range MHz; overlap %; drift %
     - band 0 at 1.05 and 1.10 V, MHz
     - bank: missing bands; least step ratio
     - model: phase margin deg (N, band, vctrl); cold lock us
   * - slow_cold
     - 150.20 to 853.65; 48.27; 0.0069
     - 779.34; 804.84
     - 0; 0.9392
     - 56.43 (26, 0, 0.814 V); 17.49
   * - fast_hot_low
     - 333.30 to 1232.50; 31.42; 0.0013
     - 1159.30; 1184.51
     - 0; 0.9629
     - 57.31 (28, 2, 0.503 V); 14.29
   * - slow_low_rc
     - 278.81 to 1039.47; 32.24; 0.0016
     - 982.31; 1002.55
     - 0; 0.9677
     - 54.47 (16, 15, 1.165 V); 14.29
   * - fast_high_rc
     - 216.61 to 1117.27; 35.41; 0.0039
     - 1030.29; 1059.57
     - 0; 0.9162
     - 55.49 (26, 3, 0.946 V); 16.85
   * - slow_low_rc_cold
     - 228.90 to 1005.13; 46.04; 0.0072
     - 932.52; 958.21
     - 0; 0.9588
     - 54.02 (16, 13, 1.191 V); 14.29
   * - fast_high_rc_hot
     - 257.38 to 1125.91; 24.17; 0.0014
     - 1057.70; 1080.75
     - 0; 0.9418
     - 56.96 (26, 4, 0.986 V); 17.49

On the first drawing (commit 05e33e5) band 0 reached 820.68 MHz at 1.20 V at slow_cold; with the
selects moved and the hold nfet at 3 um and pfet at 0.4 um it gave 797.69 MHz at 1.10 V, a miss
(design failures). The lock point of the worst margin at fast_hot_low lies 3 mV inside the
window's foot, because the bands run faster; at slow_low_rc_cold it lies 9 mV under its top. The
first model crossing at fast_hot_low stopped on a band read while it switched (design failures);
all six ran again with the repaired settling test, and the figures above are those runs'. With
six tuning, six bank and six model benches and one loop bench on eight cores, a tuning crossing
took 703 to 1313 s of ngspice CPU, a bank crossing 67 to 152 s and a model crossing 554 to 729 s.

The pfdcp, start-up, divider and clk_buf benches, whose decks hold no drawn stage or only its
effect on a few points, were not rerun at the crossings on the drawn stage. On the schematic they
met every row there (pfdcp and model on commit 348ff3e, start-up on 952f6a9, divider and clk_buf
on f2b5853 and 064e8a4): static phase error 24.9 to 68.6 ps, start-up settle 0.34 to 0.60 us. The
pfdcp bench's preset error at slow_cold, 182.55 mV, which no row judges, is open
(``pfdcp_preset_cold``). Before the bias repair the start-up bench missed its row at every
crossing, and at slow and cold the bias never started within 2 us (commit 064e8a4); the design
failures describe both.

Bring-up
--------

``make bringup`` closes the loop of the settling run with the front end's blocks behavioural
(``spice/bringup_models.spice``) and swaps them to transistors one stage at a time, on the band
search and fit of the loop bench. The behavioural V/I takes its transconductance and threshold from
a line through the fit runs' ring current, and has a 200 kohm output resistance. It ran once at
tt (``signoff sim signoff/pll.toml bringup --corner tt``, schematic, commit f5e4f96), and every stage
locked:

.. list-table::
   :header-rows: 1

   * - Stage
     - Behavioural blocks
     - Start (ps)
     - Locked cycles of 200
     - Final error (ps)
     - vctrl (V)
   * - behavioural
     - bias, pfd, pump, amplifier, filter, V/I
     - 1794.9
     - 118
     - -4.6
     - 0.8172
   * - pfd
     - bias, pump, amplifier, filter, V/I
     - 1697.7
     - 119
     - 22.0
     - 0.8172
   * - pump
     - filter, V/I
     - 1729.2
     - 127
     - 44.6
     - 0.8172
   * - filter
     - V/I
     - 1728.5
     - 126
     - 44.5
     - 0.8172
   * - v2i
     - none, the loop bench's settling run
     - 1730.6
     - 149
     - 45.6
     - 0.8361

The last stage repeats the settling run of the whole sign-off run to the printed digit. The lock
voltage moves by 19 mV at the V/I swap: the ring model is the same in every stage, so it locks at
the same ring current, and the line through the four fit points gives that current at a control
voltage 19 mV below the transistor V/I's.

Direct run
----------

``make direct`` runs the whole loop on transistors from the same start as the settling run (band
search, 4 preset cycles, release with a 1.5 ns phase error) for 90 reference cycles after release.

It was run once at tt (``signoff sim signoff/pll.toml direct --corner tt``, schematic, commit
b6dc3f8 with the KLU solver added, so its transistor deck still set ngspice's ``bypass``; its
operating point was checked and held the logic at the rails and 1.2 mA from the supply). The band
search picked band 2, and the loop locked: the feedback started 1532 ps behind the reference and
the last 35 reference cycles lay within 200 ps, the last ten 76 ps behind on average, with no
count error and the control voltage at 0.834 V. The run used 128.9 CPU minutes, 141 minutes of
wall time on a machine shared with other runs, against the 30 minutes a corner under which it
could replace the two-run form, so the two-run form stays the loop bench. Beside the settling run
of the same commit it undershot to about 1.6 ns ahead of the reference against 1.0 ns, and ended
1.7 mV lower, as the transistor ring ran a little faster than its fit. That run was made on the
first ring and its waveforms were not kept. ``doc/lock.png`` now shows the settling run
from the preset at tt of the whole run of commit 0c505b4 and ``doc/tuning.png`` the tuning curves of
``make tuning_curves`` at tt on the same circuits (both extracted, written by ``doc/plots.py``), and
``doc/phase_noise.png`` the noise bench's ss record of that whole run (written by
``doc/phase_noise.py``).

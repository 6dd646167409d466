Design failures
===============

Each entry is a failure met while the blocks and benches were built, with its symptom, its
cause and the fix that the design or bench now carries.

Divider bench stopped at 2 GHz
   *Symptom:* ngspice stopped with "timestep too small" in the N = 30 run at 2 GHz while the
   divider itself was switching correctly. *Cause:* the largest step divided the clock period
   exactly, so time points landed on the source's breakpoints. *Fix:* source times are rounded to
   1 fs and the bench takes 45 steps a cycle.

Output buffer edges unbalanced
   *Symptom:* the fabric clock rose in 172 ps and fell in 117 ps into 1 pF at tt, with the last
   PMOS twice the NMOS. *Cause:* the PMOS is weaker than a 2:1 ratio suggests. *Fix:* the last
   PMOS was widened from 80 to 100 um, which gives 143 ps and 118 ps and a 49 % duty cycle.

Loop bench band search saw too few edges
   *Symptom:* the first loop bench run stopped at band 8 with "ring did not run: 9 edges".
   *Cause:* the search trial ran 35 ns and measured from 15 ns, which holds fewer than ten
   cycles of a slow band. *Fix:* the trial runs 45 ns and needs at least five edges.

Simulation set-up time grows with the square of the instance count
   *Symptom:* a 45 ns oscillator run took several minutes, of which 36 s were spent before the
   transient started. *Cause:* ngspice's subcircuit and parameter expansion grows about as the
   square of the number of kit device instances (14 s for one ring, 57 s for two). *Fix:* the
   loop bench keeps each deck to one copy of the circuit and runs fewer, longer decks.

Ring range too narrow
   *Symptom:* in the first cut band 0 reached only 680 MHz at 1.2 V and band 15 ran near 80 MHz
   at 0.5 V. *Cause:* L = 0.18 um delay devices, W = 2 um bank switches with about 40 fF of
   off-state load, 29 fF units, and too wide a span of each band. *Fix:* L = 0.15 um, W = 1 um
   switches, 10.5 fF units, an offset current in v2i and a larger Rvi.

Pump unit ratio drifted over the window
   *Symptom:* iunit moved from 1/102 to 1/193 of the ring current across the control window.
   *Cause:* one narrow copy device against wide mirror devices. *Fix:* every mirror device in
   v2i is the same W = 2 um, L = 1 um unit (1 : 64 : 512), which gives 1/503 within 0.3 %.

Ring clock period drifted after start-up
   *Symptom:* the period of clk drifted for about ten cycles while the ring nodes settled in
   four. *Cause:* the feedback bias of ring_buffer at L = 8 um had a time constant near 10 ns.
   *Fix:* feedback devices at L = 2 um, and the tuning bench skips five cycles before measuring.

Replica branch below the control voltage
   *Symptom:* the pump's dummy node sat 20 to 30 mV below vctrl and the static phase error was
   100 to 120 ps at tt. *Cause:* the fold current sources of pump_amp were in triode because the
   bias resistor dropped only 0.07 V. *Fix:* a 130 um bias resistor, cascodes sized at the bias
   diode's current density and twice the tail current.

Filter charge lost through a preset switch well
   *Symptom:* at ss and 1.2 V the filter lost 0.25 mV a cycle and the static phase error read
   3.5 ns. *Cause:* loop_filter has no vdd port, so the PMOS preset device had its n-well on
   vmid and its drain at 1.2 V forward-biased that well at 125 C. *Fix:* NMOS-only preset
   switches at L = 0.5 um with half-size dummies driven by presetb.

Up current fell at high control voltage
   *Symptom:* the up current fell by 26 % at 1.2 V at ss, and the down current exceeded it by
   about 5 %. *Cause:* the steering PMOS dropped 0.34 V and pushed the up source into triode.
   *Fix:* steering devices of W = 4 um, and sources and mirrors at L = 4 um. The mismatch is now
   at most 3.2 %.

Model fatal error in the bias start-up
   *Symptom:* ngspice stopped with a negative Pclm at ss for a W = 0.42 um, L = 20 um PMOS.
   *Cause:* the device lies outside the kit's binned range. *Fix:* the start-up pull-up is
   W = 0.5 um, L = 10 um.

Bias start-up stuck at ff
   *Symptom:* at ff and -40 C the start-up node stayed at 1.3 V and the beta multiplier did not
   release it. *Cause:* its pull-down was too weak. *Fix:* a W = 10 um, L = 0.5 um pull-down.

Pump fought the preset
   *Symptom:* the first settling run released with the feedback 1.18 ns ahead of the reference
   instead of 1.5 ns behind it. *Cause:* during the preset the phase detector kept running, and
   its pump pulses moved the control voltage through the preset switches and vmid (about
   1 kohm), so the ring frequency during the preset depended on the reference phase. *Fix:* the
   preset also holds the phase detector in reset (input hold of pfd), so the pump is off during
   the preset as the start-up sequence intends.

Repeated time stamps in the settling run at ff
   *Symptom:* the waveform reader refused the ff settling run because its time column was not
   strictly increasing. *Cause:* wrdata prints nine significant digits by default, which resolves
   only 10 fs at 8 us, and ngspice took shorter steps than that near one edge. *Fix:* the loop
   bench sets numdgt to 12 before it writes waveforms.

Bench time-outs in a whole sign-off run
   *Symptom:* in the first whole run on a clean clone, the tuning and pfdcp benches and the loop
   bench were stopped by signoff before they printed. *Cause:* every bench and corner starts
   together, so fourteen ngspice processes shared eight cores and each bench ran past the default
   time-out of 30 minutes a command (60 for the loop bench). *Fix:* each bench sets its own
   time-out near the CI limit, and pfdcp and divider run one ngspice process at a time.

Feedback count window on the reference edge
   *Symptom:* the ss transistor cycles reported one count error although the divider counted 32
   ring cycles in every feedback period. *Cause:* the reference windows ran from edge to edge,
   so once the feedback drifted from 7 ps late to 56 ps early one window held two feedback
   edges. *Fix:* each reference period is taken centred on its edge.

False operating point under the transistor cycles
   *Symptom:* in CI the tt transistor cycles printed a count error of 4, a correction sign of -1
   and a reference spur of -15.6 dBc, and the ring ran at 588 MHz instead of 800 MHz. A rerun of
   the loop bench at tt gave the same figures. *Cause:* the deck set ngspice's ``bypass=1``, which
   lets Newton's method stop on devices whose evaluation it skipped. The operating point under
   ``.ic v(xcore.vctrl)`` then ended with nearly every logic node near 0.84 V, even at the outputs
   of the buffers of static inputs, and 352 mA from the supply. The run started from that state:
   the phase detector came out of it pumping down, and the control voltage fell from 0.84 to
   0.33 V before the reference switched over. The same deck without ``bypass`` finds the logic
   at the rails and 1.2 mA from the supply, with both of ngspice's matrix solvers. An earlier run
   of the same deck had found the right point by chance. *Fix:* no deck sets ``bypass``, and the
   loop bench fails a transistor run whose supply current at t = 0 exceeds 50 mA.

Transistor cycles started off lock
   *Symptom:* with a right operating point the transistor cycles started 132 ps (tt) and 61 ps
   (ss) from the reference instead of 300 ps, and the phase drifted by about 50 ps a cycle.
   *Cause:* two. They started at the control voltage of the settling run, which reaches lock
   through the fitted ring, whose fit leaves about 0.1 % of the frequency. And the source edge of
   the reference was placed 300 ps before the predicted feedback edge, while the phase detector
   sees the reference about 140 ps (tt) later, through 50 ohm and the input buffer; with the first
   fix alone the tt run still started at 137 ps. *Fix:* two short transistor runs of the ring,
   divider and output path, 5 mV either side of that voltage, give the voltage at which the
   transistor ring itself runs at 32 times the reference, and the transistor cycles start there;
   the settling run measures the input delay, and the source edge is placed earlier by it. The
   whole sign-off run then started the cycles at 282, 277 and 299 ps (tt, ss, ff). The ring still
   drifts faster after the start, because it settles over hundreds of nanoseconds (see the
   results in the README).

Spur fit refused the ss transistor cycles
   *Symptom:* the reference spur measurement stopped with "edges closer than one period" on the
   ss transistor cycles, whose count was 0. *Cause:* it numbered each ring edge by rounding its
   distance from the first edge at 800 MHz, so a ring 0.3 % fast ran more than half a period
   ahead over 256 edges and two edges got the same number. *Fix:* each gap between neighbouring
   edges is rounded to whole periods and the numbers are summed; a test holds a 0.3 % fast
   output with and without a missing edge.

Power-up case of clk_mux not made
   *Symptom:* the first power-up run printed the ring-side enable at 0 V at 0.5 ns, so the case
   it meant to test (enable set at power-up) never happened. *Cause:* ``.ic`` on the kit
   flip-flop's output only, which its own latches drove back within the first step. *Fix:* the
   run sets both latches of each flip-flop, and the bench fails when the enable does not start
   set.

Bring-up stopped on a singular matrix
   *Symptom:* ``make bringup`` stopped at its first, all-behavioural stage with "singular matrix:
   check node ring_supply". *Cause:* the behavioural V/I is an ideal current source into the
   ring supply, and the fitted ring load is flat above its fit window, so the node had no
   conductance there; the V/I's default transconductance also did not match the transistor one.
   *Fix:* the behavioural V/I takes its transconductance and threshold from the fit runs and has
   a 200 kohm output resistance, as a mirror has; every stage then locked at tt.

Off bank plates charged up with the ring
   *Symptom:* at a fixed control voltage the ring ran faster the longer it ran: 1091.6 to
   1095.1 MHz over 200 ns at tt, band 0 (short runs of the tuning deck, commit 14d1d50), and the
   transistor cycles of the loop drifted 0.2 to 0.4 % fast. *Cause:* the bottom plate of an off
   unit was tied only to its MIM and its off switch. It swung about 0.6 V either side of its mean,
   below ground on every low half-cycle, where the off switch conducted backwards and pumped
   charge onto the plate, so the off units' capacitance moved with the plate's mean. *Fix:* a
   minimum-size pfet gated by the unit's select ties every off plate, the dummy's too, to vmid.
   A long lvt device (L 4 um) held the plate but loaded the bank through its gate (band 0 18 %
   slower at tt), and a standard L 0.25 um device is nearly off at vmid when cold, so the plate
   still crept after 140 ns at ff. With L 0.15 um (0.09 to 0.29 Mohm at vmid) the plate settles
   in 40 ns and the drift row reads 0.0004 % at tt (tuning bench, schematic, commit a1b31e9). The
   pfet conducts mostly at the top of the plate's swing, so the trough still falls to -0.29 V at
   ff, 1.20 V; that is listed as an open item.

Reference delay measured on fast edges
   *Symptom:* placing the transistor cycles' reference from a delay measured on the feedback
   follower would have put it about 100 ps off. *Cause:* the input buffer's delay depends on the
   input edge: a kit buf_2 pair behind 50 ohm took 199 ps from a 1 ns edge and 98 ps from a 50 ps
   edge (tt, a short deck of two buf_2 with 10 fF loads). *Fix:* the follower is slew-limited to
   the reference's 1 ns edge; the same deck then gave 199.3 ps against 199.1 ps for the pulse.

Fit no longer predicts the transistor ring's lock
   *Symptom:* with the bank plates held, the fit's lock voltage left the transistor ring 0.52 %
   slow at tt (792.83 and 798.89 MHz at 5 mV either side), and a loop bench run that started
   there (commit 2bd7c9c) ended 1275 ps off and missed the phase row. *Cause:* not established;
   the fit runs feed vmid from a bench source, the transistor loop from bias_beta. *Fix:* lock
   control (two 40 ns transistor runs either side of the fitted voltage) stays in the loop bench.

The V/I converter's noise sets the jitter
   *Symptom:* the noise bench misses the jitter row at every corner (22.9 ps at ss, N = 16), and
   the V/I's share is larger than the ring's at both ratios. *Cause:* the ring's frequency follows
   its supply current, and the V/I mirror (64 diode units to 512 output units) multiplies the
   thermal noise of its diode-connected input by 64 in power. A per-device ``.noise`` run at the ss
   lock point of N = 16 puts 74 % of the V/I's output noise in that diode (commit 5337468). *Fix:*
   not made yet. The plan's budget left the V/I out; the resize must take it with the ring.

Ring not settled when the charge kicks began
   *Symptom:* in the first noise bench runs single points of the impulse sensitivity were 3 to 10
   times their neighbours, and the ss lock run of N = 32 ran at 816.8 MHz instead of 800 MHz.
   *Cause:* from its operating point the ring supply takes 10 to 20 cycles to settle, and an edge
   inside a kick's own rise fell into the window before it. *Fix:* every ring run starts at a ring
   supply measured by an earlier run, the kick run settles 20 cycles before the first kick, edges
   within a kick width before a kick are left out, and a kick whose fit residual exceeds a tenth of
   the typical step fails the bench.

Bias too slow for the bias step
   *Symptom:* vmid and the ring's unit current settle 1.10 (ff) to 1.47 us (ss) after pd falls,
   over the sequencer's 1 us bias step, and the ring current is 15.9 % (tt) and 24.1 % (ss) short
   at its end (start-up bench, schematic, commit 064e8a4). *Cause:* in power-down the vmid
   amplifier's output is pulled to the supply; after release it slews down on about 1 uA into
   its 0.4 pF Miller capacitor, and vmid then rises slew-limited while it charges the preset's
   120 pF. *Fix:* the tail is four units, its mirror loads four times as wide (so the offset holds),
   and the vmid pull-up three devices, which source about 1 mA. vmid then settles in 0.35 us at
   tt, 0.57 us at ss and 0.22 us at ff (start-up bench, schematic, commit 97550bf), and vmid moves
   by 3 to 4 mV. Without the preset load a 20 uA step now undershoots about 10 mV, which is listed.

Bias never started when slow and cold
   *Symptom:* at the crossing ss, 1.71 V, -40 C vmid was still 0.062 V 2 us after pd fell, and
   reached 0.84 V only after about 12 us in a 20 us trial. *Cause:* the start-up injector's
   release device (msk, gated by nbias) cannot pull its gate low there, so the injector stays on
   with pbias and nbias both near 0.57 V and the multiplier sits at a few nA. The injector tied
   pbias to nbias, which puts the two diode-connected devices in series across the supply, a
   stable state of its own when both thresholds are high. *Fix:* the injector pulls pbias towards
   vss instead, so nbias rises until the release device turns the injector off; at that crossing
   the bias then settles in 0.58 us (start-up bench, schematic, commit 97550bf).

Logic moved p in the cycle that hold rose
   *Symptom:* the logic bench's fabric-gate check counted one error in the DIV-write cases.
   *Cause:* p came straight from the DIV register, so the divider and pump changed while the
   fabric still saw the ring. *Fix:* p is a register of the sequencer, loaded in the bias step and
   at each restart after hold has been asserted for three cycles.

Lock flagged 489 ps off
   *Symptom:* a cold start at tt, N = 16, set locked with the feedback 0.489 ns ahead of the
   reference, against the 400 ps that cold-start lock allows. *Cause:* a phase window of four kit
   delay cells a side (about 2 ns at tt) passed a loop still settling. *Fix:* one cell a side
   (0.50 ns at tt, 0.97 ns at ss, 0.35 ns at ff from the cell's Liberty delay).

Asynchronous reset never seen in Icarus
   *Symptom:* the model's cold-lock bench returned an unknown band code from the search.
   *Cause:* the bench started with reset_n already low, so no ``negedge reset_n`` occurred and the
   logic's feedback counters stayed unknown. *Fix:* every bench starts reset_n high and pulses it.

Model comparison moved by its start
   *Symptom:* two runs of the same model's phase step differed by 13 % of the step. *Cause:* the
   ring's start frequency differed by 0.1 % between them (806.4 against 807.2 MHz). *Fix:* the
   model's phase step scales every band to the settling run's measured preset frequency.

Ring gain read from three control voltages
   *Symptom:* the gain from a quadratic through 0.50, 0.85 and 1.20 V differed from a cubic through
   four points by up to 12 % near the window's edges (685 against 642 MHz/V at 0.50 V, band 0, tt,
   before the plate repair). *Cause:* the frequency flattens at both ends of the window. *Fix:*
   four control voltages and a cubic in every band.

Pump sweeps slow to converge
   *Symptom:* the model bench's DC sweep of the pump currents took about 15 s a setting, with gmin
   stepping at most points. *Cause:* the ring sits at its balance point in DC, and the PFD's
   flip-flops add more states. *Fix:* the bench sweeps P = 8 and 16 only, at 0.1 V steps, and takes
   the settings between them per unit of P.

Tie cell under mismatch
   *Symptom:* sample 1 of the pfdcp bench at ss stopped with "timestep too small" in the ring,
   after 10 CPU minutes, while the phase detector and pump were idle. *Cause:* the band decoder
   took its two constant lines from the kit's tie cell, two tiny poly resistors of about 6 ohm
   whose mismatch sigma is about 82 %; that seed drew -3.28 ohm on col3, an unstable pole of a
   fraction of a picosecond that grew until the step collapsed. About one sample in five draws a
   negative resistor. *Fix:* the two lines come from kit buffers with their inputs on the rails.
   All 8 samples at ss then ran to the end (141 ps worst, commit 806ae53).

V/I mirror gain multiplied its own noise
   *Symptom:* see "The V/I converter's noise sets the jitter". *Attempt 1:* the mirror is 1:1
   (512 diode units), with the input branch eight times wider and carrying eight times the
   current, so the ring current, the V/I gain and the pump's unit ratio stay within 0.01 %. The
   V/I pole rises from 25 to 124 MHz at ss, and the V/I draws 1.08 mW more at tt. The noise
   bench then gave 15.48 ps at ss and 13.24 ps at tt, both at N = 16 (commit d12ffee), against
   22.0 ps at ss before on the same checkout: the V/I share fell from 17.5 to 7.8 ps and the ring
   (12.8 ps) is now the largest. The row is still missed at ss. On the way, the kit's
   res_high_po_0p35 was found to ignore ``mult``, so the old Rvi drawn with mult 2 was simulated
   as one strip; Rvi is now eight repeated strips.

Ring follows vmid through the plate holds
   *Symptom:* in the whole sign-off run of commit bc51f23 the ss transistor cycles started at
   826 MHz, 3 % above the 800 MHz that lock control had found at the same control voltage, ran
   406 ps a cycle fast and corrected with the wrong sign. *Cause:* lock control feeds the off
   plates' vmid from a 0.85 V bench source, the transistor loop from bias_beta, which gives
   0.80 V at ss. The lock-control deck of that run with vmid at 0.80 V instead of 0.85 V ran at
   815.8 MHz instead of 794.5 MHz (ss, band 0, 0.778 V, schematic): the hold pfets (0.1 to
   0.3 Mohm) couple the off units enough that their share of the load follows the plate's level.
   *Fix:* the hold is now a resistor and a transmission gate (see "Off plates rectified by their
   hold pfets"), and the ring follows vmid by 0.017 MHz/mV at ss. The noise bench's decks take
   vmid from bias_beta; the lock-control and tuning decks still take it from a 0.85 V source.

ff loop bench stopped at the follower node
   *Symptom:* in the whole sign-off run of commit bc51f23 the ff loop bench stopped before it
   printed a figure, with "singular matrix: check node fbslow" from the transistor run. *Cause:*
   at ff the operating point of the whole loop needed source stepping after both gmin methods
   failed, and source stepping passed through a singular matrix at the slew-limited reference
   follower, a behavioural current into 1 pF with no other DC path. ngspice recovered, but the
   bench stops on any singular-matrix line, as it must. *Fix:* not made yet; the node needs a DC
   path (a large resistor to the follower's input), and the ff loop bench then a rerun.

Model comparison wrapped at half a reference period
   *Symptom:* the model's comparison with the settling run refused to run at tt, with an
   unmatched cycle. *Cause:* the preset ring runs about 10 % fast at tt, so the phase error
   reaches about -22 ns, past half a reference period, and pairing each reference edge with its
   nearest feedback edge wrapped it. *Fix:* the comparison pairs the k-th feedback edge with the
   k-th reference edge.

Off plates rectified by their hold pfets
   *Symptom:* the off plates settled with their mean at 0.3 to 0.5 V instead of vmid and their
   trough at -0.29 V (ff, band 0, 1.20 V), forward-biasing the off switch's drain junction, and
   the ring followed vmid by about 0.43 MHz/mV at ss (see "Ring follows vmid through the plate
   holds"). *Cause:* the hold pfet has its gate at vss and its source at vmid, so it is barely on
   at vmid and conducts hard only while the plate swings above vmid. The plate's mean falls until
   both halves of the swing carry equal charge, and the pfet's resistance moves steeply with vmid:
   a DC sweep of the pfet alone at ss gives 133 kohm at vmid 0.80 V and 63 kohm at 0.90 V, and a
   mean of 0.45 to 0.61 V for a 0.55 V swing. *Attempt 1:* a transmission gate on the select and
   its inverse, both devices W = 0.42 um and L = 1 um. Its mean sat 0.19 V above vmid, and near
   the top and bottom of the swing one of its devices is strongly on, so it still loaded the off
   units: band 0 ran at 807 MHz against 945 MHz with an ideal 10 Mohm hold, and the ring followed
   vmid by 0.062 MHz/mV (ss, 0.78 V, scratch deck of the enlarged stage below, schematic).
   *Attempt 2:* the same gate with L = 10 um. Its gates add about 60 fF to every plate, and band 0
   fell to 451 MHz. *Fix:* a 200 kohm xhigh_po resistor (L = 35 um) from the plate to a minimum
   transmission gate to vmid. The resistor is linear, so the plate stays centred on vmid at any
   swing, and the gate sees only the small swing left at the resistor's far end, where its few
   kohm, which still move with vmid, add little to the resistor. What then remained was the
   switch's drain junction, whose capacitance follows the plate's level: 0.037 MHz/mV with the
   switch as one 4 um finger, 0.030 MHz/mV with two fingers sharing the plate's diffusion, and
   0.017 MHz/mV with two fingers of 1 um (1029.95 MHz at vmid 0.801 V, 1030.78 MHz at 0.851 V, ss,
   band 0, 0.78 V), against about 0.64 MHz/mV of control gain there. From 10 ns after the start the off
   plates stay between 0.08 and 1.50 V at ss and between 0.19 and 1.63 V at ff (band 0, 1.20 V),
   their mean within 12 mV of vmid (scratch decks of commit 86355a7, schematic). The
   narrower switch leaves an on unit's plate bouncing to -0.33 V at ss (band 1, 1.20 V), where the
   junction carries no measurable charge.

Ring sized for jitter
   *Symptom:* the noise bench gave 15.48 ps at ss (N = 16) with the ring's share 12.8 ps, the
   V/I's 7.8 ps, Rz 3.4 ps and the pump 1.8 ps (commit 7138457, schematic). *Cause:* the
   first-cut ring draws about 1 mW at 400 MHz, and a ring's phase noise at a given frequency
   falls only with the power that it burns. *Attempt 1:* every device of the stage, the MIM units
   (W = L = 4.35 um, four times the capacitance), the switches and the output and supply wire
   loads four times as large, and the V/I's ring mirror at 512 : 2048, so that the ring current
   and capacitance rise together and the bands, the ring gain and the pump current stay where
   they were. With the old pfet holds the bench failed at ss: kick 0 had not settled, because
   2 fC into four times the capacitance leaves a step near the fit's residual. The kicks are now
   8 fC. *Attempt 2:* the same with the resistor holds above (switch 4 um in two fingers): 9.99 ps
   at ss, N = 16, with the ring at 5.25 ps, the V/I 7.28 ps, Rz 3.88 ps and the pump 1.99 ps, and
   7.29 ps at N = 32 (noise bench, ss, working tree after commit 7138457, schematic). The
   ring draws 3.98 mW at 400 MHz and 3.91 mW at 800 MHz at ss, and the V/I's pole falls from
   124 MHz to 44 MHz at ss. *Final:* the stage of commit 86355a7, whose
   switches are 2 um in two fingers: 10.29 ps at ss, N = 16, with the ring at 5.65 ps, the V/I
   7.38 ps, Rz 3.93 ps and the pump 1.99 ps, and 6.65 ps at N = 32 (noise bench, ss, commit
   86355a7, schematic). The ring draws 3.86 mW at 400 MHz and 4.50 mW at 800 MHz at ss. Longer
   devices (L = 0.25 to 0.3 um) were not tried. The V/I's share is now the largest.

Ring gain read over 3 mV
   *Symptom:* the noise bench read the ring gain at ss, N = 16, as 215 to 381 MHz/V for nearly the
   same ring, which moved the jitter by about 1 ps, and the N = 32 run locked 814.7 MHz instead of
   800 MHz. *Cause:* the gain was the secant between the preset run and a second run that often
   landed 2 to 3 mV away, so each run's period error went straight into it. *Fix:* two runs 25 mV
   either side of the estimated lock voltage, with the preset run when it lies within 75 mV, and a
   line or quadratic through them solved for the lock voltage and its slope there. Points that
   span less than 47.5 mV are refused. The N = 32 lock then ran at 800.2 MHz (noise bench, ss,
   commit 86355a7, schematic).

False operating point through the hold resistors
   *Symptom:* the noise bench at tt stopped with "kick window does not fix the period, offsets and
   step" (commit 86355a7). Three of its eleven ring decks (band 3, N = 32) had started from an
   operating point with vmid at -0.709 V and the off plates at -0.491 V, and ran at 590 and
   612 MHz where the curve through the others gave about 700 MHz. A scratch deck at tt met the
   same state with vmid fed from a 0.85 V source through 1 kohm (vmid -0.78 V), which no real
   circuit can reach, since nothing in the deck sinks current below ground. *Cause:* the hold's
   kit resistor. With its xhigh_po model replaced by a linear 200 kohm the same deck found vmid at
   0.845 V. *Fix:* not made yet. Until it is, every bench that simulates the ring must check vmid
   and the off plates at its operating point and fail a deck that starts below ground.

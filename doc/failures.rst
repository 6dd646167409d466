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
   *Fix:* the loop bench's oscillator decks take vmid from bias_beta (0.813 V at ss in the band
   search). The hold device must still couple the off units far less, or vmid's noise and drift
   reach the ring as strongly as the control voltage's.

ff loop bench stopped at the follower node
   *Symptom:* in the whole sign-off run of commit bc51f23 the ff loop bench stopped before it
   printed a figure, with "singular matrix: check node fbslow" from the transistor run. *Cause:*
   at ff the operating point of the whole loop needed source stepping after both gmin methods
   failed, and source stepping passed through a singular matrix at the slew-limited reference
   follower, a behavioural current into 1 pF with no other DC path. ngspice recovered, but the
   bench stops on any singular-matrix line, as it must. *Fix:* the node has a 1 Mohm path to the
   follower's input, which moves its slew current by 0.1 %. The ff loop bench then reached its
   operating point by gmin stepping and ran to the end (commit 91b9b42, schematic).

Model comparison wrapped at half a reference period
   *Symptom:* the model's comparison with the settling run refused to run at tt, with an
   unmatched cycle. *Cause:* the preset ring runs about 10 % fast at tt, so the phase error
   reaches about -22 ns, past half a reference period, and pairing each reference edge with its
   nearest feedback edge wrapped it. *Fix:* the comparison pairs the k-th feedback edge with the
   k-th reference edge.

Mismatch samples moved with the deck
   *Symptom:* once the pfdcp points ran without the ring, sample 1 at ss read -41.4 and -4.4 ps at
   0.50 and 0.85 V against -89.3 and -51.0 ps from the earlier deck, with an up current of
   7.49 uA at 0.50 V instead of 7.44 uA. *Cause:* kit devices draw their mismatch in netlist
   order. The band-line buffers, which had come ahead of the front end, went into the ring deck
   with the ring, so every device of the front end drew another deviation and the seed gave
   another pump. *Fix:*
   the band lines stay ahead of the front end in every deck; sample 1 then read -87.2 and -46.8 ps
   (commit e822b36).

Model ring read before its plates settled
   *Symptom:* the model's ring ran 724 MHz at 0.733 V in band 1 at tt, against 800 MHz in the loop
   bench's fit of the same band and voltage (loop bench, tt, commit 7138457); the fast bands read
   about 10 % slow and band 15 read right. *Cause:* each point was one period taken after two
   cycles from the operating point, where every off unit's plate sits at vmid. Running, the
   plates settle through their hold devices with a time constant of about 5 ns, and the ring
   speeds up by about a seventh until they have (0.1 % after 25 ns). *Fix:* the model's ring runs
   each control voltage once, waits 25 ns in its first band and then switches the bands on in
   rising order, which leaves the other plates settled, and takes each band's frequency once two
   successive pairs of periods agree within 0.05 %. Five bands are run and the others filled in
   from their periods, within 0.09 % of the bands run between them at tt; the loop bench runs the
   band in use itself.

Model comparison set by parameters the loop does not see
   *Symptom:* model_error_pct was 54.6 % at tt. The settling run's phase error reaches about
   -19 ns before it recovers from the preset's 9 % frequency error, about 12 times the 1.5 ns
   step by which both responses are divided, so a 1 % error in charge or gain moves the figure
   by about 15 %. *Cause:* besides the ring above, C2 was read on a filter of its own and missed
   the V/I input and pump output at the control node (8.62 against 9.27 pF), the pump unit was
   the mean of P = 8 and P = 16 per unit, and the model had no static phase error (1.8 ps against
   the settling run's 38.7 ps), which changes the step that each response is divided by. *Fix:*
   C2 is read at the control node with its loads, the pump is P units plus a base current taken
   from both settings, and the PFD deck measures the static phase offset of the PFD and pump from
   the charge of three pulse pairs, which the model carries as a skew of its two paths. The
   figure is then 11.0 % at tt (the model of commit 9c3500c against the settling run of the loop
   bench at tt on commit 7138457) and 16.4 % at ss (loop bench at ss, commit 9c3500c), both
   schematic.

PFD deck stopped by its own title
   *Symptom:* the model's PFD deck failed with exit 0. *Cause:* its title held the word "error",
   which ngspice echoes and the failure filter matches. *Fix:* deck titles avoid the filter's words.

Lock control measured while vmid settled
   *Symptom:* with vmid from bias_beta, the ss fit ran 799.4 MHz at 0.73 V (band 0, 20 to 55 ns),
   but the same deck run for 250 ns settled at 789.4 MHz only after about 140 ns, and passed
   through 803.8 and 781.2 MHz on the way. *Cause:* at the operating point the ring is still and
   the off plates sit at vmid (0.89 V); once it runs their mean falls and their charge pulls vmid
   down to 0.74 V, and the bias cell's amplifier brings it back to 0.80 V with a slow overshoot.
   Through the plate holds the ring follows. Lock control's two 40 ns runs saw the same swing.
   *Fix:* lock control is done in the transistor loop itself: vctrl is held and steered until the
   ring stays within 0.05 % of lock, and the cycles start from there.

Pump pulled vctrl while the reference followed
   *Symptom:* the transistor cycles started 3.4 to 3.9 mV below the lock-control voltage, and at
   tt with the feedback 462 ps late instead of 300 ps (whole sign-off run of commit bc51f23).
   *Cause:* the follower's 1 ns edge reaches the phase detector some hundreds of ps after the
   feedback, so the pump pulled vctrl down about 2 mV at each feedback edge, and the slower ring then let the
   feedback drift later before the first placed reference edge. *Fix:* vctrl is held through
   10 ohm until the follower lets go, a few ns after a feedback edge when the pump is quiet, and
   the next feedback edge is counted out on the ring's edges.

Tuning sweep read the ring before it had settled
   *Symptom:* band 0 at 0.85 V read 1001.84 MHz in the tuning sweep but 1016.40 MHz in the
   100-140 ns window of the drift run (tuning bench at tt, commit 7138457, schematic, vmid from a
   0.85 V source), and 1232.66 MHz at 1.20 V against 1249.8 MHz after 40 ns of one run of the same
   deck at 15 ps steps. *Cause:* every point starts from the operating point, where the ring supply
   sits 50 mV below its running level (1.334 V against 1.384 V) and the off plates near 0.59 V
   against 0.37 V. Both settle with a time constant of about 4 ns, so of cycles 5 to 13, which the
   sweep counts, the first runs 1.4 % slower than their mean and the last 0.9 % faster. A step of
   the control voltage settles as slowly, a band change at a fixed control voltage within two
   cycles. *Fix:* none was needed on the resized ring, whose plates are held at vmid by
   transmission gates. There band 0 from its operating point reads about 0.1 % above its settled
   value (1171.79 against 1170.67 MHz at 1.20 V, 945.20 against 944.13 MHz at 0.85 V), and band 8
   at 1.20 V at 52 steps a cycle reads 0.08 % below a 150-cycle run at 104 steps a cycle (542.53
   against 542.96 MHz), so the sweep counts cycles 3 to 11 (tuning bench and scratch runs at tt,
   commit a88b8f4, schematic).

Bias block's vmid rings when the ring starts
   *Symptom:* with vmid taken from bias_beta instead of a 0.85 V source, ring_drift read 0.0243 %
   at tt, 0.0469 % at ss and 0.0113 % at ff (limit 0.01 %), and band 0 read 1.6 % to 1.8 % lower in
   the sweep at tt (tuning bench, commit 531c199, schematic). *Cause:* the start of the ring kicks
   vmid through the off plates. At tt it rises from its operating point of 0.845 V to 0.94 V,
   swings down to 0.77 V at 20 ns and reaches 0.8450 V only after about 140 ns, so the early drift
   window (100-140 ns) still sees vmid up to 3 mV high; at ss it swings from 0.90 V to 0.74 V and
   settles at 0.8027 V after about 150 ns. The sweep counts its cycles while vmid still swings by
   about 30 mV either way. *Fix:* the off plates are held by a transmission gate whose two
   devices pass equal mean current over the plate's swing (see "Ring sized for jitter, with
   resistor plate holds", attempt 3), so a plate's mean stays at vmid and the ring's start draws
   almost no charge from it. With both hold devices at L = 2 um the nfet side was the stronger,
   the plates' mean sat 0.24 V above vmid, vmid swung from 0.80 to 0.90 V and ring_drift read
   0.0108 % at tt. With the nfet at L = 4 um and the pfet at L = 0.5 um the plates' mean sits
   within 12 mV of vmid, vmid is within 3 mV of its final value after 60 ns and ring_drift reads
   0.0003 % at tt (tuning bench, commit c923ab9, schematic).

Ring sized for jitter, with resistor plate holds
   *Symptom:* the noise bench gave 15.48 ps at ss (N = 16), with the ring's share 12.8 ps, the
   V/I's 7.8 ps, Rz 3.4 ps and the pump 1.8 ps (whole sign-off run of commit bc51f23, schematic).
   *Cause:* the first-cut ring draws about 1 mW at 400 MHz, and a ring's phase noise at a given
   frequency falls only with the power that it burns. *Attempt 1:* every device of the stage, the
   MIM units (W = L = 4.35 um), the switches and the wire loads four times as large, with the V/I's
   ring mirror at 512 : 2048, so that current and capacitance rise together and the bands, the
   ring gain and the pump current stay where they were. With the pfet holds the noise bench's
   first kick did not settle, and the kicks were raised from 2 to 8 fC. *Attempt 2:* the same
   stage with each off plate held through a 200 kohm xhigh_po resistor and a minimum transmission
   gate to vmid, and the switch as two fingers of 1 um: 10.29 ps at ss and 8.05 ps at ff (N = 16,
   ring 5.65 ps and V/I 7.38 ps at ss), the off plates between 0.08 and 1.50 V at ss, and the ring
   following vmid by 0.017 MHz/mV at ss instead of 0.43 (noise bench and scratch decks, commit
   86355a7, schematic). At tt three of the noise bench's eleven ring decks started from an
   operating point with vmid at -0.71 V and the off plates at -0.49 V, a state that no real circuit
   reaches, and ran about 15 % slow; with the kit resistor replaced by a linear 200 kohm the same
   deck found vmid at 0.845 V. Each ring deck also costs about 1.65 times as much with the 256
   resistors. *Attempt 3:* the stage of attempt 2 without the resistors. Each off plate is held
   by a transmission gate alone, its nfet (W = 0.42 um, L = 4 um) on the inverted select and its
   pfet (W = 0.42 um, L = 0.5 um) on the select. A scratch transient of the gate driven by a
   1 GHz sine about 0.845 V gave a mean current of at most 0.46 uA for swings of 0.35 to 0.75 V
   at tt, ss and ff, against 3.1 uA with both devices at L = 2 um, and a small-signal resistance
   of 157 to 240 kohm at vmid. The noise bench then gave 8.24 ps at tt and 9.76 ps at ss (N = 16,
   ring 5.24 ps and V/I 7.06 ps at ss), and the tuning bench found no operating point off its
   bias (schematic, commit b0abba9 with both hold devices at L = 2 um, and c923ab9). *Fix:*
   attempt 3 is the stage; the whole run that judged every row on it is in the README.

Shared bench circuits changed under their other users
   *Symptom:* in the whole sign-off run of commit 5cea13e the model bench stopped at every corner
   ("device already exists" for xbias, then an undefined parameter release), the loop bench lost
   its model comparison and with it every printed figure, and the noise bench stopped on its first
   kick ("the ring had not settled"). *Cause:* benches/tuning.cir began to take vmid from its own
   bias_beta, whose vmid the ring's start kicks for over 100 ns, and benches/pfdcp.cir began to
   hold its filter plates through switches released at a parameter; the model's and the noise
   bench's decks include both circuits and had not followed. *Fix:* the model's ring deck reads
   the bias's level from a second, unloaded bias and then holds the plates there through 1 mohm,
   the noise bench's ring decks hold them at the 0.85 V preset level as before, and the model's
   pfdcp decks set the release and leave the switches open in their AC and DC analyses (model
   bench at tt: 14.09 us and 53.12 deg, as before the change).

Model comparison read the PFD deck's start and the preset's edges
   *Symptom:* model_error_pct was 29.38 % at tt (loop bench at tt on commit b0abba9, schematic). The
   model settled at 18.9 ps of phase error against the settling run's 40.2 ps, and its control
   voltage fell up to 1 mV lower than the settling run's between cycles 12 and 20. *Cause:* two
   readings. The PFD deck ran its pairs from 2 ns, but its ring leaves the operating point at about
   5 ns and, through the v2i, moves 0.9 fC on the filter that comes back over the next 15 ns. The
   same deck without pairs showed 0.56 fC of it inside the window of the pair with the feedback on
   time, so the static phase offset read 24.1 ps instead of 44.4 ps with the pairs 40 ns later.
   Besides, the settling run took the preset ring from four feedback edges. The model's feedback
   is a behavioural source whose edges the time step does not follow, so its periods scattered by
   36 ps and gave 863.12 MHz, while the ring model ran at 863.49 MHz at the supply it held. The
   model's phase step on the same settling run gave 20.3 % with the offset put right, 23.2 % with
   the frequency put right and 15.7 % with both. *Fix:* the PFD deck starts its pairs at 40 ns and
   fails if the filter's charge moves by more than 1 % of the pairs' swing in the spacing before
   them, and the settling run reads the preset ring from the ring model's polynomial at its supply,
   which the edges must confirm within 0.2 % (commit 226a12c). The loop bench at tt then gave
   16.63 %, with the static offset at 44.6 ps, the model settling at 39.4 ps against 40.2 ps and
   the preset ring at 863.49 MHz, and at ss 16.97 % with the static offset at 64.2 ps (each bench
   alone on commit 226a12c, schematic). The ff corner was not run again.

Transistor cycles started with the ring 350 ppm slow
   *Symptom:* in the whole sign-off run of commit aaf89a5 the ss transistor cycles ended at 0.506
   of their 301.1 ps offset (lock_phase_end, at most 0.5), so no spur was taken at ss. The phase
   error stayed near 300 ps for the first three cycles and then fell about 19 ps a cycle
   (schematic). *Cause:* lock control let the reference go once two 12 ns windows were within
   0.05 % of 800 MHz, and the last window read 799.72 MHz (-350 ppm). At ss the resized ring still
   moves by up to 0.08 % between windows in its first 100 ns, as vmid settles after the start, so
   the tolerance let a slow ring through, and its 14 ps a cycle had to be absorbed by the loop
   before the offset could fall. *Fix:* lock control now holds until two windows in a row are
   within 0.02 %.

Ring gain read over a few millivolts
   *Symptom:* the noise bench read the ring gain at ss, N = 16 as 215 to 381 MHz/V in runs of
   nearly the same ring, and the jitter estimate moved with it by 1 to 2 ps (whole sign-off runs
   of commits bc51f23 and 71b70eb, schematic). *Cause:* the gain was the secant of two short
   oscillator runs whose control voltages the search had placed 2 to 3 mV apart, so each run's
   period error went straight into it. *Fix:* the gain and the lock voltage come from runs 25 mV
   either side of the expected lock, with a line or a quadratic through them
   (``opal.noise.lock_gain``, which refuses points closer than 47.5 mV).

Band sweep in one transient kept band 0's step
   *Symptom:* a tuning run at 1.20 V with the band code stepped every 20 cycles took 38,217 time
   points against 14,455 for the per-point chain, and read up to 0.158 % high (scratch deck at tt,
   commit aa37af9, schematic). *Cause:* a transient keeps the largest step it was started with,
   so every later, slower band ran at band 0's step, up to 3.2 times the steps a cycle, and the
   frequency rises with the steps a cycle. *Fix:* each point keeps a transient of its own and
   pauses, on a count of time points, at the last edge it needs.

Pause on a simulated time moved the drift row
   *Symptom:* with the tuning points paused on a simulated time, ring_drift read 0.0016 % at tt
   instead of 0.0003 %, and in the noise bench a short run's frequency moved by 1.5e-4 (tuning and
   noise benches at tt, commits aa37af9 to a88b8f4, schematic). *Cause:* `stop when time > T`
   sets a breakpoint, which moves every later time step, here one clock edge by 0.1 ps, and with
   it the period from which the next points take their step. *Fix:* the tuning bench pauses with
   `stop after` on a count of time points, which leaves the run as an uninterrupted one, and the
   noise bench stops its short runs past their last edge instead of pausing them.

Phase-only miss ended in cal_fail
   *Symptom:* on the loop model with the logic bench's typed ring at tt, N = 18 and 20 counted
   exactly 16 edges a window from the fifth acquire window on, with the phase still -0.62 ns
   against the window, and the logic set cal_fail in band 5 (logic bench, commit 6a1b189).
   *Cause:* any bad window at the acquire time-out set cal_fail, and a window was bad on its phase
   as well as its count. *Fix:* cal_fail on a wrong count at the time-out, and on the phase alone
   only from the 26th window (commit 7573cdc).

Lock declared on unchecked edges
   *Symptom:* with the feedback 3 ns late on the last edge of the fourth lock window, the logic
   set locked and released hold (logic bench, commit 6a1b189). *Cause:* a miss passes two
   synchronising flip-flops before its counter, so the window was judged before its last two
   edges' phase checks arrived. *Fix:* a window is judged five reference cycles after it closes,
   against every miss since it opened (commit 11e5dd4).

pfdcp ring decks started late when cold
   *Symptom:* at the slow and cold crossing the pfdcp bench stopped with "drift does not rise with
   offset" (commits c4f1cbe and 671b6e2, schematic). *Cause:* the ring decks started the ring from
   its balanced operating point, so it began to oscillate only after about 16 ns, and its start
   moved the filter charge by up to 289 uV inside the on-time pair's windows. *Fix:* the ring's
   first stage starts unbalanced, as in the tuning bench, and a ring deck fails if its clock has
   not risen when the long window opens (commit 93d0c07); slow_cold then gave 99.8 ps.

Phase margin short at the passive pairings
   *Symptom:* with one 10 kohm Rz the margin was 50.18 deg at ff, N = 16 (whole run of commit
   dbafed2), and an estimate gave 48.75 deg for ss devices with low passives and 49.22 deg for ff
   devices with high passives. *Cause:* the crossover doubles from N = 16 to 32 while the zero
   moves with Rz·C1 over the passive corners, so ωc·Rz·C1 spanned about 3.4:1 around the
   filter's best point. *Fix:* Rz in three settings decoded from p, 1.125, 1.0 and 0.875 times
   10 kohm, and C1 at 98 units (commit 6c6ca4d); the model bench then gave 51.94 to 54.62 deg at
   every corner and crossing.

Reference placed before the first counted clock edge
   *Symptom:* after the filter change the loop bench at tt stopped with "the divided edge comes
   before the first clock edge" (commit 6c6ca4d, schematic). *Cause:* the hold ended 0.3 ns
   after the 32nd clock edge since the last feedback edge, inside the divider's delay, and the
   reference was placed from the last 32 clock edges, which no longer held the edge that the
   feedback edge follows. *Fix:* the clock edges are taken from that edge on (commit a5354a6).

Logic bench rings that did not stand for the measured ring
   *Symptom:* with the five figures a corner of the repaired ring (model bench, commit 6c6ca4d),
   the logic bench's fitted ring put ff's N = 16 lock at 0.496 V in band 11, outside the window,
   and 609 model checks failed; on the measured curves the above-range case then locked N = 32 at
   1.486 V (logic bench, scratch runs). *Cause:* the fit had geometric band steps and a linear
   gain, which the resized ring does not follow, and the above-range ring was scaled at the
   window's top although the loop follows the curve past it. *Fix:* the bench takes each corner's
   measured band curves (``tests/cases/logic_rings.json`` and its generator), the out-of-range
   rings are scaled at the model pump's limits, and each cold case checks its band against the
   bands the search can end on (commit 80b8d05).

Lock after the phase time-out
   *Symptom:* with the feedback coming into phase at the 25th acquire window of a cold start, the
   logic set locked 26.51 us after reset release, past the 25 us cold-lock time, and from the 23rd
   and 24th windows at 25.23 and 25.87 us (logic bench with the late-phase cases, sequencer of
   commit 03b47ad). *Cause:* the phase time-out was judged only on a bad window, so good windows
   from the 26th on still built the four that set locked. *Fix:* the 26th acquire window sets
   cal_fail unless it completes the lock, good or not, so the last possible lock comes at that
   window, 24.59 us after reset release.

Phase margin short at the window's top, slow, cold and low supply
   *Symptom:* at ss devices, 1.71 V, -40 °C with low res and cap, a crossing that the four
   crossings left out, the margin was 47.38 deg at N = 18 in band 11 at 1.191 V, where the ring
   gain had fallen to 161 MHz/V and the V/I pole to 12.5 MHz (model bench, schematic, commit
   03b47ad). *Cause:* the V/I's standard-Vt mirror diode took 1.23 V there and left the follower
   38 mV of drain-source voltage at 1.20 V on vctrl, so the follower ran in triode at the window's
   top; the ring's own gain also falls to about 0.7 of its mid-window value at the top, and with
   the low passives ωc·Rz·C1 sat near 2, low on the boost's flank. *Fix:* first the mirror in lvt
   devices (diode 0.82 V, follower 0.40 V), which left 51.19 deg there and 51.15 deg at
   slow_low_rc; then C2 from 7 to 5 units (C1/C2 from 13 to 17.7) with each Rz segment about
   4.5 % longer, which gave 54.45 to 58.52 deg at tt, ss, ff and all six crossings (model bench,
   schematic, commit f2b5853). The crossings now pair each passive corner with both temperatures.

Logic bench cases that left the model outside the window
   *Symptom:* with the ring curves of the lvt V/I mirror (model bench at tt, ss and ff, commit
   f2b5853) the logic bench counted 635 model checks, "locked with control at 0.479 V" in the
   case with feedback edges either side of the reference at ff and "at 0.451 V" in the stopped
   feedback case at tt; every case of the logic passed (logic bench, scratch run). *Cause:* the
   lvt mirror raised the ring by about 10 % at vmid, and those cases hold the model's own loop in
   a band while the logic sees the bench's feedback: band 2, which now starts at 811 MHz at ff,
   and band 0 of cal_fail, which starts at 827 MHz at tt, so N = 32 sat under the window. *Fix:*
   the forced cases hold the model in band 3, and the stopped feedback case runs on the ss ring,
   where band 0 holds N = 32 inside the window.

Loop model off the settling run at ff
   *Symptom:* with the lvt V/I mirror and the smaller C2, model_agreement at ff was 23.96 %
   against its 20 % (whole run of commit 9376e2e; 15.18 % in that of commit 5706fbe), while tt
   and ss gave 4.91 and 14.18 %. *Cause:* during a long pulse the pump steers one of its currents
   off the replica, and pump_amp, whose fold sources carry 10 bias units (about 20 uA at ff), could
   not take the other: the replica rose from 0.79 to 1.19 V in a 16 ns down pulse, and the charge
   that each cycle put on the filter fell 1.5 % behind the pump's DC current over the pulse (scratch
   copies of the loop bench's settling deck at ff with the replica and the plate saved). The model
   has no replica, and the lvt mirror's larger pump current and the smaller C2 made the
   excursion larger. *Fix:* pump_amp at three times its currents, with its output capacitor three
   units so that its bandwidth stays; the replica then stays within about 0.1 V and the same
   comparison gave 9.22 % (scratch settling deck at ff on the blocks of commit 9376e2e with the new
   amplifier, against the model step of that run's parameters from the same start error; commit
   348ff3e). The whole run of commit 47b4150 then gave 9.54 % at ff but 23.95 % at ss (14.18 %
   before), where the model's step now peaks 1.1 % above the transistor loop's; with the amplifier
   at twice its currents a scratch settling deck read 19.66 % at ss and 10.14 % at ff, by a reading
   that gives 21.31 % for that run's own ss deck. What is left is the pump's charge in a long pulse
   against its DC current times the width, 1 to 1.5 % either way by corner, which the model does
   not carry; model_agreement is on the open list.

Drawn stage slow in band 0
   *Symptom:* the first drawing of the ring stage ran band 0 at 763 MHz, four stages at a fixed
   3 mA at tt, against 1254 MHz for the same extraction without its wiring and 1308 MHz for the
   schematic (scratch decks), and the tuning bench's range_high at tt fell from 1248.8 MHz
   (schematic with wire loads) to 955.9 MHz. *Cause:* an off unit loads its output through its
   bottom plate in series, and each plate lay over the channel lines, vmid, vss and the select
   nets, 5.3 fF of wiring besides its 2.5 fF towards the output; the outputs themselves carried
   94 fF. Without the plates' couplings the same deck gave 921 MHz, and without the outputs' other
   couplings 944 MHz. *Fix:* the MIM moved below the channel with nothing under it and the top
   plates were strapped on met5 (783 MHz), then the channel moved under the gate row, so the
   devices sit beside the MIM and the plate's riser crosses no line (813.5 MHz). At the crossing
   slow_cold the tuning bench then gave range_high 799.46 MHz, under its 800 MHz. The keeper cross
   routes moved into the gaps beside the keepers, which shortened both gate lines, the output's
   met4 spine went and its met5 straps narrowed to 1.6 um, so the outputs' wiring fell from 98.5
   to 91.6 fF and band 0 rose to 834.0 MHz (scratch decks on the extractions of commits 0fb9260,
   7ecf349 and 05e33e5; crossing on 7ecf349). The same crossings gave ring_drift 0.0121 % at
   slow_low_rc_cold on 7ecf349 and 0.0009 % on 05e33e5, with no change aimed at it.

First runs too short for the drawn stage
   *Symptom:* on the extracted stage the tuning bench stopped at ss with "the run ended at
   1.43e-08 s with 11 clock edges, 12 needed", and the stage bench at tt with "band 0: 5 ring
   cycles, 6 needed". *Cause:* the length of each chain's first run came from the schematic's
   band 0. *Fix:* the first runs are sized for the extracted ring at its slow corner (1.6 ns of
   band 0 period at 1.20 V for the tuning bench, 1.7 ns for the bank and stage benches).

Extraction doubled the ring's simulation time
   *Symptom:* 10 ns of the four-stage ring took 21.9 s of ngspice analysis on the extraction
   against 9.6 s on the schematic, nearly all of it in loading the matrix, and a tuning corner
   took 2044 s of CPU against about 700 s. *Cause:* Magic gives each stage 1943 coupling
   capacitors, most of them between select lines, the gates' inner nodes and the supplies.
   *Fix:* ``layout/reduce.py`` folds every coupling between two quiet nets into a capacitor to
   vss at each end, which leaves the ring's circuit as it was (813.62 against 813.51 MHz) with 890
   capacitors and 13.7 s of analysis. What remains is per transistor: the kit's transistor
   subcircuit holds 48 binned model cards whose ``rsh`` depends on the instance's size, so every
   transistor instance gets its own copy (about 0.7 MB; 1.24 GB for a ring deck on the extraction,
   1.06 GB on the schematic), and an iteration of the loop bench's transistor cycles cost 1.74
   times the schematic's (bench runs at tt on commit e83c0ef, extracted and schematic). The
   stage's 418 transistor instances, 256 of them in the select gates, are the lever left, open in
   ``ci_time``.


Noise bench found no devices on the drawn stage
   *Symptom:* on the extracted stage the noise bench stopped at tt with "fewer than 4 devices
   drive the stage's outp". *Cause:* it picked the stage's outp devices by their schematic names
   (xmpp, xmsp0 and so on), which Magic's flat netlist renumbers, and Magic writes each finger as a
   device of its own. *Fix:* ``opal/noise.py`` picks every transistor whose drain or source is outp
   or an outp plate, 81 devices of the extraction against 52 of the schematic; the noise bench then
   gave 7.34 ps at tt (scratch run on commit fdeddb2) and 6.82 ps in the whole run of 5872b01.

Stage bench timed out waiting for a slot
   *Symptom:* in a whole ``.ci/run`` of commit 249b66d, on another machine of this kind,
   ring_stage ended in SIGNOFF FAIL: "at ss, the command of bench stage had not finished after 20
   minutes". Alone, the same run takes 88 s. *Cause:* ``signoff/ring_stage.toml`` runs beside
   ``signoff/pll.toml``, whose decks hold all eight ngspice slots from the start. A waiting
   process polled the slots once a second, the loop bench five times a second, so whichever bench
   asked first when a slot came free took it, and the stage bench's decks could wait for the whole
   pll run. *Fix:* waiting processes queue on locked tickets named by the time they came, and only
   the oldest living ticket takes a free slot (``opal/ngspice.py``). The stage bench's time-out is
   45 minutes, since its decks still wait behind the decks that came before them.

Phase step from lock stopped at its first time step
   *Symptom:* the loop bench's second settling run, which holds vctrl and C1 at the fit's lock
   voltage with the filter's preset off, stopped at tt in its probe deck with "timestep too small"
   at 0.1 ps (loop bench at tt on the extraction, before the fix). The same deck ran to its end
   in a shell without signoff's start-up directory, and a copy with only a 50 ohm source on the
   preset failed there. *Cause:* with its reset released at the operating point, the phase detector's
   kit flip-flops can start near a metastable point, which the first step cannot resolve; the
   flip-flops' nodes were not read at that point, so this is the likely cause, not a shown one.
   *Fix:* the preset holds the phase detector in reset at the operating point and for the first
   ns, while the bench's hold keeps vctrl and C1 at the start voltage through 10 ohm. That deck,
   with and without the 50 ohm source, ran to its end in both shells (scratch runs of the tt
   probe deck).

Select ports cut from the cells' netlists
   *Symptom:* with the selects moved out of the stage, a scratch deck of the extracted stage
   stopped with "Too many parameters for subcircuit type ring_stage", and the extraction's card
   ended at sel4. *Cause:* xschem writes a long subcircuit card over several lines and comments
   out all of them for the top cell, and the Makefile restored only the first, so band_select and
   ring_stage lost every port after sel4 and sel5; the stage's LVS passed on that cut netlist
   too. *Fix:* the Makefile restores the card's continuation lines, and ``tests/test_cells.py``
   compares every netlist's card with its schematic's pins (it fails on the old Makefile).

Band 0 short of 800 MHz at 1.10 V at slow and cold
   *Symptom:* with the selects in band_select and the plate hold at nfet 3 um and pfet 0.4 um,
   band 0 at slow_cold gave 797.69 MHz at 1.10 V and 772.77 MHz at 1.05 V (tuning bench,
   extraction, scratch run). *Cause:* an off unit's load is its plate's capacitance to ground
   in series with the MIM, and most of that capacitance is the hold nfet's gate channel, which is
   on in an off unit. The lines shared by all eight banks no longer move with the plates, as the
   per-side gates' outputs did, so that channel loads fully. At the plate's full swing the channel
   also counts for less than a small-signal deck at vmid gives, so the 3 um hold gained about a
   third of the estimate. *Fix:* nfet 2.5 um with pfet 0.34 um, which keep the plate's mean:
   804.84 MHz at 1.10 V and 779.34 MHz at 1.05 V (same bench).

Stage bench refused for a cell with no layout
   *Symptom:* ``signoff run signoff/ring_stage.toml`` failed its spec check with
   "band_select has no layout yet" when the stage bench took its lines from band_select.
   *Cause:* that configuration judges the drawn stage, and a cell of its bench without a layout
   fails there. *Fix:* the stage bench drives the 32 lines from its own sources through kit
   buffers and applies the switching order itself; the order in band_select is checked by the
   bank bench.

Step from lock stopped at 2.5 us
   *Symptom:* on the new stage the loop bench's step from lock at tt stopped at 2.49994 us with
   "timestep too small" at a node of the phase detector's kit delay cell (loop bench at tt,
   extraction). The same deck ran to its end without signoff's start-up file, which sets
   ngspice's hsa behaviour, and with it when 1e12 ohm was put from every node to ground, when
   the largest step was 100 ps instead of 200 ps, and with Gear integration (scratch runs of the
   deck). *Cause:* not found; the loop was locked there, with the feedback 0.1 ns behind the
   reference, and nothing in the phase detector was expected to switch at that time. *Fix:* both
   settling runs take ``rshunt = 1e12``, 1 pA at 1 V, which ran with the fewest time points of the
   three.

Model bench read a band during its switching
   *Symptom:* on the stage without select gates the model bench at fast_hot_low stopped with
   "frequency does not rise with the control voltage": band 3 at 0.967 V read 1128.56 MHz, above
   band 0 (crossings run of the model bench, extraction). *Cause:* a select line now drives the
   gates of all eight banks and takes a few ns to switch, and while it does the ring's period first
   falls and then rises to its new value (898.9, 889.8, 878.2, 894.0, 1011.8 and 1160.2 ps). The
   sweep took a band as settled when two successive pairs of periods agreed within 0.05 %, which
   happened at the turn. *Fix:* three successive pairs must agree (``opal/parameters.py``
   ``settled``, with the turning periods as a test case).

Clock tree stopped on the phase window's delay cells
   *Symptom:* the flow's clock tree step stopped with ODB-0370, "Attempt to disconnect term A of
   dont_touch instance phase.reference_line.stage[0].delay" (flow script, first run).
   *Cause:* both delay lines take a clock (the reference and the feedback) at their input, so the
   tree builder counts the first cell of each line as a sink and reconnects its input to a leaf
   buffer, which a don't-touch instance refuses. *Fix:* the mark is set after synthesis, lifted
   for the tree step alone (``flow/tree_window.tcl``) and set again before timing repair
   (``flow/post_cts.tcl``). The tree only reconnects the input, and the routed netlist is checked
   for the three cells with their type.

Transistor cycles at ss hung in the operating point
   *Symptom:* the whole run of commit 8307b88 was stopped after 71 minutes, with the loop bench at
   ss still in its core deck after 50 minutes of CPU and nothing written. *Cause:* at band 0 and
   0.9352 V, the fit's lock voltage after the fit was read from 20 to 40 ns, the deck's operating
   point failed gmin and source stepping under signoff's hsa behaviour and went on to ngspice's
   transient operating point; the same deck without signoff's start-up file converged by gmin
   stepping (scratch runs of the deck). *Fix:* the core deck takes vmid and the V/I's mirror gate
   as nodesets from a deck of bias_beta and v2i alone at the start voltage, and with them gmin
   stepping converged and the first 30 ns took 73 s (scratch run of the deck with the start-up
   file).

Logic's preset low at the operating point
   *Symptom:* with the logic in the settling run, the preset read 0 V at the operating point and
   rose only 0.34 ns later (probe run of the loop bench at tt). *Cause:* XSPICE's digital nodes
   read 0 until the co-simulated logic's first event, which comes after d_cosim's output delay.
   *Fix:* the bench holds the preset at the operating point and for the first ns as well, as the
   logic's reset holds it from then on.

Lock detector never saw lock through pll_core's own paths
   *Symptom:* with pll_ctrl connected as the datasheet then gave it, ref_clk on the net that drives
   ref_in and fb on fb_out (20 fF of route and one kit buffer input on each), every cold start of
   the model bench ended in cal_fail at tt, ss and ff, and in the loop bench's settling run the
   locked flag never rose (model and loop benches at tt, ss and ff on commit 5bc2291, extraction).
   *Cause:* at lock the phase detector's two inputs align, so the logic's pins see pll_core's own
   path from ref_in to fb_out: the reference input's buf_2 and fb_out's buf_1, 409, 539 and
   305 ps at tt, ss and ff (the model bench's path deck), plus the static phase error, against a
   window of 375, 295 and 271 ps. The settling run read 425.9, 616.0 and 321.7 ps at the logic's
   pins. The benches had given the logic the phase detector's own inputs and the logic bench a
   Liberty window up to 0.97 ns, so none of them saw it. *Fix:* pll_core gives out the phase
   detector's reference as ref_out through a buf_2 matched to fb_out's, and ref_clk is taken from
   it. The logic's pins then read 30.8, 67.1 and 24.0 ps apart over the settling run's last ten
   cycles (0.082, 0.228 and 0.089 of the window), and its flag rose 181, 213 and 149 cycles after
   release (loop bench at tt, ss and ff on commit cceed8f, extraction). At ss that is past the 200
   cycles that the run then lasted, so the run from the preset now goes on for 256.

Design review
=============

The plan was reviewed before any circuit existed. Each finding below is a failing case worked
through the plan, with its severity, the fix that the design carries, and the test or run that
covers it. A finding whose part is not built yet names its key in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss and N = 32 the search never counts band 0 at the 0.85 V preset, and sets cal_fail
       although band 0 locks 800 MHz near 1.15 V (mirror case: ff, N = 16, band 15).
     - serious
     - The range is placed by the corners, an end band still goes on to acquire, and cal_fail
       needs a wrong count at the end of acquire.
     - Logic bench cases ``end_band_ss_n32`` (search ends on band 0 and locks),
       ``end_band_ff_n16`` (band 15) and ``cal_fail_above_range`` (cal_fail, band and hold kept).
       Row ``cold_lock`` from the model bench at ss and ff.
   * - R2
     - A kit multiplexer drives 1 pF at 800 MHz with 2.5 ns edges at ss, so clk_out never
       reaches the rails.
     - serious
     - Ring, then clk_mux, then an inverter-chain clk_buf sized for 1 pF at ss.
     - ``clk_buf`` bench at every corner (rows ``clock_swing``, ``clock_rise``, ``clock_fall``).
   * - R3
     - The model comparison started within 20 mV of lock, which alone moves the phase by 3.2 ns,
       so the comparison measured the start and not the loop.
     - serious
     - The loop run holds the preset for 4 reference cycles while the ring frequency is measured,
       then releases with a 1.5 ns phase error. The model starts from that offset and error.
     - ``loop`` bench settling run (``preset_ring_mhz``, ``start_error_ps``) and the tests of its
       measurements. The comparison row waits for the model (``pll:spec:model_agreement``).
   * - R4
     - Count windows opened on the rising reference edge, where every feedback edge lies in lock,
       so the flip-flop delay decided the count.
     - serious
     - Windows on the falling reference edge, Gray-coded count, exact counts, restart on any
       count error or DIV write.
     - Logic bench cases with feedback edges at, 0.2 ns before and 0.2 ns after the reference
       edge, a DIV write of +2 and of -2 while locked, and one lost feedback edge (row
       ``logic_bench``).
   * - R5
     - Phase margin fell to 49.9 degrees at ff, N = 16, once Rz and C1 move together.
     - serious
     - C1/C2 = 13, zero at 0.145 MHz, margin computed from filter values measured at the corner.
     - Row ``phase_margin`` from the model bench, which measures Rz, C1, C2, the pump current,
       the ring gain, the loop delay and the V/I pole at its corner, over every band that locks
       each even N. ``tests/test_loop.py`` holds a hand-worked case and ``tests/test_margin.py``
       the measurements. The fault ``pump_unit_doubled`` fails it at tt and ss (49.68 and
       48.11 deg in the fault check of the whole run of commit 8ba56d3, schematic).
   * - R6
     - The jitter budget was set at 800 MHz tt, but N = 16 at ss is worse (15.6 ps).
     - serious
     - Budget allocated at N = 16 ss, Rz near 10 kohm.
     - Row ``jitter`` from the noise bench at N = 16 and 32 at every corner. N = 16 is the worse
       ratio at every corner, and the row is missed (see the third review, F4).
   * - R7
     - A 250 to 400 ps reset window cannot be met by kit cells, which spread about 3:1.
     - minor
     - At least 250 ps at ff, about 0.8 ns at ss, with pump mismatch held to 20 %.
     - ``pfdcp`` bench prints ``reset_width_ps`` beside ``phase_error_ps`` (row ``pfd_reset``).
   * - R8
     - A 0.5 us preset left C1 at 38 % of 0.85 V, and nothing made vmid.
     - minor
     - Switches on vctrl and on the C1 plate, a 1 us preset, vmid from bias_beta below 1 kohm.
     - ``loop`` bench settling run prints ``preset_error_mv`` (row ``preset_settle``).
   * - R9
     - Runt pulses of the dying ring reached clk_out, and a switch to the reference with the ring
       stopped never completed.
     - minor
     - A hold input asserted before the ring stops, and an asynchronous clear of the ring-side
       enable.
     - ``clk_buf`` bench switching runs, own rows ``mux_runts`` and ``mux_ref_after_stop`` (no runt
       at tt, ss and ff in the whole sign-off run of 6e4fbb4, schematic).
   * - R10
     - The pfdcp bench needed an ideal current source, and never saw the lowest pump current.
     - minor
     - The bench includes v2i with its ring load, at P = 8 and 16 and five control voltages.
     - ``pfdcp`` bench.
   * - R11
     - The direct transistor loop does not fit CI.
     - minor
     - The two-run form at every corner, the direct run as a make target with its result recorded.
     - ``loop`` bench in CI, ``make direct`` recorded in the bench reference.
   * - R12
     - The crossover formula left out N/2 and C1/(C1+C2).
     - minor
     - Corrected; the model solves for the exact crossover.
     - ``tests/test_loop.py::test_crossover_closed_form`` compares the exact crossover with
       gamma (Rz/Rvi)(N/2) fref C1/(C1+C2) at N = 16 and 32, C1/C2 = 13 and 3; with N/2 or
       C1/(C1+C2) left out it fails.

Second review
-------------

A second reading of the plan gave five more cases. Each entry says whether the case held for the
plan and what the design does about it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A restart of the band search at ff puts untested trial bands, up to about 1 GHz, on the live
       fabric clock, because only the bypass bit selects the reference.
     - serious
     - The ring path of clk_mux is gated off without a glitch before every preset or search and
       released only when locked is set, and stays gated after cal_fail. Bypass to the reference
       stays available.
     - Logic bench: every case checks that hold is asserted whenever locked is clear and that
       band, p, preset and pd change only after hold; cases for bypass while locked and during the
       search, and hold kept after cal_fail.
   * - S2
     - A loop stuck 1 % off frequency still counts 16 edges in most 16-cycle windows, so locked
       can be set while the phase slips.
     - serious
     - Lock detect also requires every feedback edge within a few ns of its reference edge, and
       acquire applies the same test at its time-out. The logic bench gets a 1 % offset case.
     - Logic bench cases with a loop 1 % off frequency from reset (never locked, cal_fail) and
       after lock at tt, ss and ff (lost_lock within three windows), and feedback 0.3 ns late
       (locks) and 0.8 ns late (never locks).
   * - S3
     - clk_mux has no input that says the ring is off, so hold must serve both as a synchronous
       stop and as an asynchronous clear.
     - minor
     - hold clears the ring-side enable synchronously on the ring clock, and, retimed by two
       reference flip-flops, clears it asynchronously. A stopped or stranded ring is therefore
       released within two reference cycles, and a running ring has already stopped cleanly.
       The logic must assert hold at power-up and before it stops the ring.
     - ``clk_buf`` bench, own rows ``mux_runts``, ``mux_ref_after_stop``, ``mux_ref_after_clear``
       and ``mux_ref_at_power_up``. The power-up case starts the ring-side flip-flops set, with
       bypass and hold set and the ring never started, and the reference reaches the fabric clock.
       The logic asserts hold from reset, which the logic bench checks in every case.
   * - S4
     - Static phase error is measured on nominal devices only, while random mirror mismatch adds
       about 40 ps at ss.
     - minor
     - pfdcp runs fixed-seed mismatch samples at the worst control voltages of each corner and
       prints the largest absolute error.
     - Row ``static_phase_error_mismatch``: the ``pfdcp`` bench under 8 fixed-seed samples at
       ss, at P = 8, 0.50 V and 0.85 V, the points of least and greatest nominal error.
   * - S5
     - Equal band steps of 4 to 8 % force a high ring gain that breaks the jitter budget.
     - serious
     - Equal units on a fixed load of about six units give steps from 17 % at band 0 to 5 % at
       band 15, so the bank supplies most of the range. The measured gain is 539 MHz/V near
       800 MHz and 272 MHz/V near 400 MHz at tt (``tuning`` bench, schematic, a run before the
       whole sign-off run of 6e4fbb4). With it the first-cut filter
       gives a crossover near 0.65 MHz at N = 32 by hand. The model bench and the noise bench
       now recompute margin and jitter from the gain measured at each lock point.
     - ``tuning`` bench (``band_overlap``), model bench (``phase_margin``) and noise bench
       (``jitter``, missed, see F4).

Third review: the first loop
----------------------------

The first transistor loop was read as netlists, benches and waveforms, and each finding was
checked with a short run of its own. The jitter estimate of the plan is F4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - An off bank unit's bottom plate floats, swings below ground with the ring and charges up
       through its off switch, so the ring creeps faster at a fixed control voltage (+0.29 % in
       200 ns at tt, band 2, ring supply held at 1.29 V).
     - serious
     - A transmission gate gated by the unit's select ties every off plate, the dummy's too, to
       vmid, which ring_stage takes as a port. Its nfet (L = 4 um) and pfet (L = 0.5 um) pass
       equal mean current over the swing, so the plate's mean stays near vmid. A minimum pfet
       came first and left the trough 0.30 V below ground; a resistor hold gave a false
       operating point at tt (design failures).
     - Own row ``ring_drift`` (tuning bench, band 0 at 0.85 V, 400 ns, every corner, vmid from
       bias_beta), met at every corner since the gate (see H1). The tuning bench prints the off
       plates' lowest voltage, 0.16 V at ss.
   * - F2
     - Lock on transistors was judged by count alone, which passes a loop 3 % off frequency over
       16 cycles; at ss the cycles ended 1610 ps off with lock_count 0, and the spur came from
       them.
     - serious
     - Own rows ``lock_phase_end`` (the phase error left at the end, over the start offset) and
       ``lock_phase_slope`` (its slope over the last four cycles), and the spur from those
       cycles only when both are met.
     - Those rows at every corner, ``tests/test_lock_phase.py``, and ``make pump_fault``, which
       disables the pump on a copy and must miss both rows.
   * - F3
     - In power-down vctrl, the C1 plate and vmid float, and ring_buffer parks clk near 0.62 V.
     - serious
     - The logic asserts hold, then pd, then the preset, in that order. The transistor repair is
       part of the power-down work.
     - Logic bench case ``power_down_wake``. The transistor side is open
       (``ring_buffer_power_down``, ``power_down_nodes``).
   * - F4
     - A minimum-length ring of about 1 mW, high-passed at a 0.35 MHz crossover, was read at 12 to
       25 ps at N = 16, ss, against the 13 ps that the budget gives the ring.
     - serious
     - The noise bench runs before the drawing. It puts the ring alone inside its allocation, but
       the V/I converter, which the budget left out, above it, so the resize must take the V/I
       with the ring.
     - Row ``jitter`` (noise bench), met at every corner on the stage four times wider with the
       V/I's ring mirror at 512 : 2048 (9.52 ps at ss in the whole run of commit f58082f);
       ``tests/test_noise.py``.
   * - F5
     - The CI run took 81 to 93 minutes, nearly all of it the ff loop bench.
     - minor
     - One paused transistor run for alignment and cycles, ten cycles, ``save`` lines, the band
       search in one process, and the settling run beside the transistor chain.
     - The whole CI run's wall and CPU time, recorded in the CI time reference.
   * - F6
     - The V/I input device is in triode at the top of the window.
     - minor
     - None at first; the ring current still rose with vctrl. It took the margin at ss, 1.71 V,
       -40 °C with low passives (H8 of the review of commit 03b47ad), and the V/I mirror is lvt
       since commit f2b5853, which leaves the follower 0.40 V there at 1.20 V.
     - The range rows and the gain that the model bench measures at each lock point.

Review of the resized ring stage
--------------------------------

The stage four times wider, with the 512 : 2048 ring mirror, the unit select as a21oi and an
inverter, and a transmission gate on each off plate (commit c923ab9), was read as a netlist
against the requirements before any bench judged it, and each finding below was checked with
scratch decks of its own (schematic). The sel and selb polarity of every unit, the dummy at
position 7, the switching order through the decoder and the symmetry of the two banks were
checked by script and found as intended.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The gate's two devices balance only near tt. The plates' mean sits 63 mV (ss, 125 °C) and
       95 mV (ff, 125 °C) below vmid and 69 mV above it at ff, -40 °C, so the ring's start
       moves about 0.8 pC into vmid at the hot corners, and bias_beta alone swings from 0.80 to
       1.05 V and back to 0.73 V at ss, 125 °C.
     - moderate
     - None in the stage. In the product the preset holds C1 (about 120 pF) on vmid while the
       ring starts, which the tuning bench leaves out.
     - Own row ``ring_drift`` at tt, ss and ff (tuning bench, vmid from bias_beta), met at
       0.0003, 0.0032 and 0.0008 % in the whole run of commit f58082f; open item
       ``vmid_start_settling``.
   * - H2
     - The nfet of L = 4 um leaves 4.2 fF of charge per edge on the output from an off unit,
       against 3.7 fF with both devices at L = 2 um and 1.8 fF with the old minimum pfet, so band
       0 runs 5.9 % slower at tt than on the commit before (1170.8 against 1244.6 MHz at 1.20 V).
     - moderate
     - None needed for range: band 0 at ss, 125 °C runs at 926.9 MHz at 1.05 V.
     - Rows ``range_high`` and ``band_overlap`` (tuning bench, every corner): 1000.66 MHz and
       35.66 % at ss in the whole run of commit f58082f.
   * - H3
     - The ring still follows vmid, by 0.017 to 0.092 MHz/mV over the corners and crossings (a
       20 mV step on vmid), 5 to 25 times less than through the pfet hold.
     - minor
     - None. vmid's own noise reaches the ring through this path.
     - Open item ``ring_vmid_start``; the noise bench's stage decks take vmid from bias_beta.
   * - H4
     - The 512 : 2048 mirror lowers the V/I pole from 124 to 45 MHz (v2i alone, ss, 125 °C), about
       0.6 degrees more lag at the crossover.
     - minor
     - None.
     - Row ``phase_margin`` (model bench, every corner): 50.19 deg at ff in the whole run of
       commit f58082f, 0.36 deg less than before the resize.

Review of the plan for the rest of the specification
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - After the listed savings the ff loop bench alone stayed near 54 minutes, and new benches,
       samples and faults compete for the same cores.
     - serious
     - The settling run runs beside the transistor chain, the drift row sits in the tuning bench
       in a process of its own, and the pump-disabled case is a make target, not a fault.
     - The whole CI run's wall and CPU time, recorded in the CI time reference.
   * - G2
     - Every deck held pd low from t = 0, so the bias step, cold lock and wake-up were taken on
       trust.
     - serious
     - A start-up bench releases pd from a checked power-down operating point into bias_beta,
       v2i and the filter preset.
     - Own rows ``startup_settle``, ``startup_vmid`` and ``startup_ring_current`` at every
       corner; the fault ``startup_gate``. The bias first missed the 1 us step at ss (see the
       design failures) and meets it since its repair.
   * - G3
     - A mux row requiring no ring edge while hold is asserted would fail the correct clk_mux.
     - serious
     - No ring edge later than two ring cycles after hold rises.
     - Part of the power-down and bypass work, not built yet.
   * - G4
     - The crossings would not see the ring that ships.
     - serious
     - The ring's crossing benches run again on the extracted stage.
     - The tuning (with the drift row) and bank benches at the six crossings on the extracted
       stage, recorded with the crossings in the bench reference.
   * - G5
     - The stage could have been drawn outside Magic.
     - serious
     - The layout script is Magic Tcl with the kit's device generators and kit cells; KLayout
       only renders the plot.
     - ``layout/ring_stage.tcl``, judged by the DRC and LVS checks of ``signoff/ring_stage.toml``.
   * - B1
     - A band could merge with its neighbour under unit mismatch and a gradient across the array.
     - minor
     - Units switched in the gradient-cancelling order, one unit a band on a fixed load of about
       six units.
     - Row ``no_missing_band``: the bank bench under 20 fixed-seed samples at tt with a 2 %
       gradient along the unit positions, applied to a copy of the netlist.


Review of the logic, the model and the noise budget
---------------------------------------------------

The logic, the model, the loop equations and the noise budget were read, and the logic was run on
the loop model with cases of the review's own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The crossover follows N while the filter's zero and pole move with Rz·C1 over the passive
       corners; ss devices with low passives and ff devices with high passives gave 47.7 to
       49.3 deg in an estimate from the model bench's parameters.
     - serious
     - Rz in three settings decoded from p, so that the zero follows the ratio, and C1/C2 = 13
       with the loads on vctrl counted.
     - Row ``phase_margin`` at tt, ss and ff, each ratio with its own setting; the model bench
       at the four crossings (51.94 to 53.48 deg, commit 6c6ca4d); ``make model_bands`` for the
       filled-in ring gains (within 0.38 % at tt).
   * - H2
     - A loop that counted right but was still 0.62 ns out of phase at the acquire time-out set
       cal_fail (N = 18 and 20 at tt on the typed ring).
     - serious
     - cal_fail on a wrong count at the acquire time-out, and on the phase alone only from the
       26th window, which a cold start reaches 24.59 us after reset release.
     - Logic bench cases at every even N at tt, ss and ff, a phase-only miss that locks and one
       that never comes into phase; the model bench's cold start at every even N.
   * - H3
     - The phase test lagged the edge count by two feedback edges, so late last edges of a lock
       window set locked.
     - serious
     - A window is judged five reference cycles after it closes, against every miss since it
       opened.
     - Logic bench cases with the last edge and the last two edges 3 ns late.
   * - H4
     - A CTRL write of manual_band had no effect while the sequence ran.
     - minor
     - A CTRL write that changes manual_band restarts the sequence, as a BAND write does.
     - Logic bench case with BAND = 6 stored while locked in band 2.
   * - H5
     - The lock window is one kit delay cell, whose delay spreads with the corner, while the
       model bench used the typical delay.
     - minor
     - The model bench measures the cell at its corner and passes it to the cold-start runs;
       the datasheet gives the window at each corner.
     - Row ``cold_lock`` at every corner with that corner's window.
   * - H6
     - The noise budget left out vmid, took another loop than the margin's, and 20 kicks read the
       ring's share low.
     - minor
     - A vmid line from bias_beta's noise and the ring's gain to the plate hold, the loop from
       the model bench's filter, V/I pole and delay, 40 kicks, and one hold level.
     - Row ``jitter``, with the vmid share printed at each ratio.
   * - H7
     - The flow would remove or resize the window's delay cells and repair hold across the
       reference and feedback domains.
     - minor
     - Don't-touch delay cells and asynchronous clock domains in the flow script.
     - The flow's rows flow_setup, flow_hold and flow_violations (5.552 ns, 0.131 ns and 0, whole
       run of commit a868701), and the flow bench, which fails unless the
       window's three delay cells are in the routed netlist by name and type. The clock tree
       reconnects their inputs, for which the mark is lifted during that step (design failures).

Review of the whole run of commit 03b47ad
-----------------------------------------

``.ci/run`` was run on a clean clone of commit 03b47ad with an empty HOME; it ended in SIGNOFF OPEN
with 36 of 39 rows met (the three flow rows open) and 3 of 3 faults caught. The model bench was
then run at a crossing that the four crossings left out, and the logic in Icarus with the feedback
coming into phase late in a cold start.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H8
     - At ss devices, 1.71 V, -40 °C with low res and cap the margin was 47.38 deg, at N = 18 in
       band 11 at 1.191 V, where the V/I's follower ran in triode (its standard-Vt mirror diode
       took 1.23 V), the ring gain had fallen to 161 MHz/V and ωc·Rz·C1 to about 1.5.
     - serious
     - lvt devices in the V/I mirror; C2 from 7 to 5 units (C1/C2 from 13 to 17.7) with each Rz
       segment about 4.5 % longer, so the phase boost is broader and centred on the passives'
       spread; six crossings, each passive pairing at both temperatures; the model bench prints the ring
       gain at every lock point against its band's mid-window gain.
     - Row ``phase_margin`` at tt, ss and ff, 58.41, 58.50 and 57.07 deg (whole run of commit
       47b4150), and the model bench at the six crossings, 54.44 to 57.58 deg with cold lock at
       most 17.49 us (schematic, commit 348ff3e). With the lvt mirror alone the margin was
       51.19 deg at that crossing. The mirror's larger pump current showed that pump_amp could
       not hold the replica through a long pulse; it now carries three times its currents, and
       model_agreement at ss stays open (design failures). The fault ``pump_unit_doubled`` still
       misses the row, at 48.65 deg at ss (50.42 deg at tt; model bench, schematic, commit f2b5853
       with the patch), and the faults check caught it in the whole run of commit 379c794.
   * - H9
     - Good acquire windows from the 26th on still built the four that set locked, so with the
       phase coming in at the 23rd, 24th and 25th windows the logic locked 25.23, 25.87 and
       26.51 us after reset release (logic bench's late-phase cases on the sequencer of commit
       03b47ad).
     - serious
     - The 26th acquire window sets cal_fail unless it completes the lock, so no lock comes after
       24.59 us.
     - Logic bench cases ``phase_inside_from_window_22`` to ``_26``: the 22nd locks at 24.59 us,
       the 23rd to 26th end in cal_fail at 24.59 us (row ``logic_bench``, whole run of
       commit 47b4150).

Review of the drawn ring stage
------------------------------

The drawing of commit 17e2fd2 was read, script and floorplan, against the requirements by a
review with no part in it, which ran DRC, LVS and the extraction and compared every capacitance
of outp with its mirror on outn. Every select gate taps the nets that the schematic gives it, the
dummy sits at position 7, and every port is labelled on metal in the top cell. L1 was repaired in
the next drawing (commit 7ecf349); the others are recorded.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Each bottom plate carried 6.8 to 7.2 fF of wiring, 4.0 fF of it to nets other than its
       output, mostly where the plate's riser crossed the ten channel lines; an off unit then
       loads its output about four times as much as through its junction alone.
     - serious
     - The channel moved under the gate row, so the switch and hold devices sit beside the MIM
       and the riser crosses no line: 5.9 fF a plate, 3.1 fF of it away from the output.
     - Band 0 at 3 mA rose from 783 to 813.5 MHz (stage deck at tt, extractions of commits
       17e2fd2 and 7ecf349); rows ``range_high`` and ``stage_missing_band``.
   * - L2
     - The positions run along x within an array row and then step a row in y, so the switching
       order, built for one axis, leaves a gradient along x at a cumulative error of 1.47 of its
       end-to-end value (0.96 along y, 0.79 along the position numbering); at the 2 % gradient
       that is about 0.03 of a unit, far under the half step of a missing band.
     - minor
     - None in the drawing, because the order is the specification's; the bank bench applies the
       gradient along the position numbering alone.
     - Row ``no_missing_band`` (bank bench, 2 % gradient by position).
   * - L3
     - The mirrored banks sit 49.8 um apart, so a gradient across the stage makes every outn unit
       differ from its outp mirror (about 4 % at 2 % across one bank).
     - minor
     - None: the mirror is the floorplan's, so that both outputs see the same wiring.
     - Not simulated; no bench applies a gradient across the stage.
   * - L4
     - The keeper cross connections are not mirror images: outn reaches the outp keepers over the
       core's top and crosses ring_supply and both inputs, outp reaches the outn keepers under
       its bottom. outp carries 29.10 fF to vss and 9.89 fF to ring_supply, outn 28.58 and
       10.38 fF.
     - minor
     - None for the balance, since the totals agree within 0.2 %. The routes later moved into
       the gaps beside the keepers, which shortened both gate lines (commit 05e33e5).
     - The extraction's capacitance of each output.
   * - L5
     - The select, row, column and vmid lines couple at most 0.69 fF (selb) into each output,
       equal on both sides.
     - none
     - None.
     - The extraction.
   * - L6
     - Only 4 of the 16 units are surrounded by units; the edge units' plates carry up to 0.2 fF
       more towards their output.
     - minor
     - None; a dummy ring would cost a fifth more area.
     - The extraction.
   * - L7
     - The core's ground returned along a 0.6 um tray to a port at the stage's outer edge, and
       the extraction carries no resistance.
     - minor
     - The vss port sits at the foot of the axis strap, under the core.
     - LVS of ``signoff/ring_stage.toml``; wire resistance is not simulated (capacitance-only
       extraction).


Review of the drawn stage in the loop
-------------------------------------

The drawn stage in the loop (commit d429ed6), the phase-margin repair and the plan to move the
band selects out of the stage were read as netlists, layout script, benches and results, with the
loop worked by hand and by a small event model of the review's own (not a project run).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H10
     - At ss, N = 32 locks in band 0 at 1.01 V, 0.21 V above vmid, so the settling run from the
       preset is a frequency acquisition whose phase error peaks near 27 ns, about 18 times the
       1.5 ns step that both responses were divided by. A pump-charge error of 1 % then reads
       about 19 %, and the 59.32 % of the whole run of commit 5872b01 is about 3 % of the
       excursion. Taken about its own final value, each response also hides a model that slips
       a reference cycle more or less than the transistors.
     - serious
     - model_agreement compares a phase step from lock: a second settling run holds vctrl and C1
       at the fit's lock voltage until release with the same 1.5 ns error, and the model presets
       its filter there. The acquisition from the preset is compared in the own row
       model_acquisition, each response divided by its own peak excursion, and the comparison
       fails when the two end a reference period or more apart.
     - Rows ``model_agreement`` and ``model_acquisition`` at tt, ss and ff, and the loop bench at
       slow_cold (bench reference). ``tests/test_model.py`` holds the acquisition figure's known
       answer, both orders of two unequal responses, a response with no excursion, garbled
       inputs and a cycle slip of either sign.
   * - H11
     - At slow_cold band 0 reached 800 MHz only about 40 mV under the window's top (819.2 MHz at
       1.20 V, lock fitted at 1.160 V), so an acquisition from vmid ran to the top of the window,
       and no row read it.
     - serious
     - An off unit loads its output through the MIM in series with its plate's capacitance to
       ground, so the plate's 2.7 fF towards its own output hardly counts (1.4 fF of outp's
       207 fF in band 0 with it taken out). The largest part of the plate's capacitance was the
       gate channel of the L = 4 um hold nfet, which is on in an off unit (43 fF of outp's 211
       fF with it turned off). With the selects shared by all eight banks, that channel also
       lost the per-side gate's output resistance behind it, which added 4.5 fF. The hold is now
       nfet 0.42/2.5 um with pfet 0.42/0.34 um, which keeps the plate's mean where it was (0.3,
       -65.8, 50.7 and 72.1 mV from vmid at tt, ss, ff and slow_cold against -4.8, -65.1, 38.3
       and 68.1 mV) at about 0.6 of the old resistance. The first attempt, nfet 3 um with pfet
       0.4 um, gave 797.69 MHz at 1.10 V at slow_cold.
     - Own row ``band0_headroom`` (band 0 at 1.05 V, at least 800 MHz) at tt, ss and ff. Band 0
       at slow_cold gave 804.84 MHz at 1.10 V and 779.34 MHz at 1.05 V (tuning bench, crossings
       table of the bench reference). Small-signal figures from scratch decks of one extracted
       stage at 800 MHz, plate means from a scratch deck of one hold pair driven with the
       plate's swing.
   * - H12
     - Moving the selects was expected to leave about 4.6 CPU hours, past 120 minutes on two
       cores.
     - serious
     - The select gates moved to band_select (the ring's transistors went from 1672 to 776).
       Each bench's ngspice CPU and its share of 3.5 hours are in the CI time reference.
     - The whole ``.ci/run`` of commit 0c505b4 took 53.5 minutes and 6.66 CPU hours against 82.4
       and 10.07 for commit 1b16288 (57.0 and 7.15 for 4ae11d8 on the same decks), over 45
       minutes and 3.5 hours; the benches that hold the ring took 0.51 (pfdcp) to 0.78 (loop) of
       their CPU, not 0.45. With the later cuts (CI time reference) the run of commit a868701 took
       43.4 minutes and 5.31 CPU hours, within the 45 minutes; later runs took longer (CI time
       reference), and ``ci_time`` stays open for both.
   * - H13
     - The bank bench found the switching order from the select gates inside ring_stage, and the
       layout fault swapped a gate's inputs; neither exists once the gates move.
     - minor
     - The bank bench reads the order from band_select's gates in its netlist and checks that
       each plate's switch and holds are gated by its own position's lines, in the schematic or
       the extraction. The layout fault drops the sel lines of positions 9 and 10 on each
       other's channel line.
     - Row ``no_missing_band`` at tt with 20 samples; the fault ``ring_stage_sel_swapped`` fails
       LVS; ``tests/test_bank_deck.py`` holds a swapped gate, a plate on another position's line
       and a missing band_select.

Review of the stage without select gates
----------------------------------------

The drawing with the selects in band_select was read, script and floorplan, against the
requirements by a review with no part in it. It compared every capacitance of outp with its
mirror on outn in Magic's whole extraction, ran DRC, LVS and the layout fault, and ran scratch
ring decks for the lines' ripple, on the drawing with a hold nfet of 3 um and pfet of 0.4 um. Its
capacitance figures of S1 and S2, checked again on the 2.5 um hold, agree within 0.1 fF.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The keeper cross routes are not mirror images (outn over the core's top past the pfets,
       outp under its bottom past the nfets): outp carries 27.09 fF to vss and 9.77 fF to
       ring_supply, outn 26.42 and 10.42 fF. The totals agree within 2 aF, and every device and
       every other coupling matches under the mirror.
     - minor
     - None; a band 8 ring deck at tt gave a duty cycle of 0.50007 (0.16 ps in 2.355 ns).
     - The extraction.
   * - S2
     - Each select line couples 9 to 143 aF into each output (2.47 fF over all 32) and 0.28 and
       0.21 fF from its own sel and selb into each plate; the two sides differ by at most 15 aF
       on five lines near the cross routes, about 27 aC of differential charge for a 1.8 V step
       in the band search.
     - none
     - None.
     - The extraction.
   * - S3
     - The ring's swing couples back onto the shared lines, most through the hold nfet's gate
       channel on the lines of off units (2.2 mV peak to peak on selb4 in band 8 at tt). It is all
       at eight times the ring frequency: the sides cancel the odd harmonics and the four stages
       the even ones below the eighth.
     - none
     - None; the reduced extraction, which folds line-to-line coupling to ground, reads the ripple
       30 to 40 % low and the frequency the same.
     - The stage and tuning benches.
   * - S4
     - The stage's own configuration listed band_select for its bench, which signoff refused as a
       cell with no layout, so ``signoff run signoff/ring_stage.toml`` failed its spec check.
     - serious
     - The stage bench drives the 32 lines itself from sources through kit buffers and applies
       the switching order; ``signoff/ring_stage.toml`` holds only the drawn cell, and the order
       in band_select is checked by the bank bench.
     - Row ``stage_missing_band`` at tt, ss and ff; ``tests/test_stage.py``.
   * - S5
     - The shorter holds are stronger: 155, 166 and 100 kohm at vmid at tt, ss and ff against 251,
       293 and 160 kohm (DC sweep of one hold pair at vdd / 2); the 3 um hold was 17 to 28 %
       stronger at the plate's extremes (0.4 and 1.4 V).
     - minor
     - None; against 4.9 kohm for a unit at 800 MHz they stay well above the unit's impedance.
     - Rows ``jitter`` and ``ring_drift`` at every corner.
   * - S6
     - With the kit tap cells gone, the farthest n diffusion (the hold nfets) lies 6.4 um from a
       p tap; 36 p taps and 37 n taps in all.
     - none
     - None; no latch-up spacing rule was checked.
     - DRC.
   * - S7
     - The dummy at position 7 is held off only by its gate in band_select, whose inputs are on
       vss, at the cost of two ports and two spines a half.
     - none
     - None; the dummy then sees the same line and driver as every other position.
     - LVS and the bank bench's order check.
   * - S8
     - Each line carries 40 to 81 fF of wiring inside one stage, 160 to 323 fF over four, beyond
       band_select's 20 fF estimate, and no wire resistance is extracted (about 100 ohm to the
       farthest unit, 11 ohm in a plate route).
     - none
     - None; the lines are static, so this sets only how fast a band change settles.
     - The extraction.
   * - S9
     - With the switching order and a 2 % gradient the worst partial-sum error is 1.6 % of a unit
       along the position numbering, 1.9 % along a row and 2.9 % along a column (reversed on
       outn, since the banks are mirrored), against a missing band's 50 %.
     - none
     - None.
     - Row ``no_missing_band``.

Review of the lock detector's connection
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - pll_core's own path from ref_in to fb_out (0.30 to 0.54 ns) exceeded the lock window
       (0.27 to 0.375 ns), so every cold start ended in cal_fail.
     - serious
     - ref_clk from ref_out, matched to fb_out.
     - Rows ``cold_lock``, ``logic_lock``, ``lock_window_share``.

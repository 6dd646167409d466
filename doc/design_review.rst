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
     - Not built yet: logic bench and model (``pll:spec:logic_cases``, ``pll:spec:cold_lock``).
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
     - Not built yet: logic bench (``pll:spec:logic_bench``).
   * - R5
     - Phase margin fell to 49.9 degrees at ff, N = 16, once Rz and C1 move together.
     - serious
     - C1/C2 = 13, zero at 0.145 MHz, margin computed from filter values measured at the corner.
     - Not built yet: model bench (``pll:spec:phase_margin``).
   * - R6
     - The jitter budget was set at 800 MHz tt, but N = 16 at ss is worse (15.6 ps).
     - serious
     - Budget allocated at N = 16 ss, Rz near 10 kohm.
     - Not built yet: noise bench (``pll:spec:jitter``).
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
     - ``loop`` bench in CI, ``make direct`` recorded in the README.
   * - R12
     - The crossover formula left out N/2 and C1/(C1+C2).
     - minor
     - Corrected; the model solves for the exact crossover.
     - Not built yet: model and its equation tests (``pll:spec:phase_margin``).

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
     - Not built yet: logic (``fabric_gate_unlocked``).
   * - S2
     - A loop stuck 1 % off frequency still counts 16 edges in most 16-cycle windows, so locked
       can be set while the phase slips.
     - serious
     - Lock detect also requires every feedback edge within a few ns of its reference edge, and
       acquire applies the same test at its time-out. The logic bench gets a 1 % offset case.
     - Not built yet: logic (``lock_phase_check``).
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
       That hold is asserted from reset is a rule for the logic, which is not built yet.
   * - S4
     - Static phase error is measured on nominal devices only, while random mirror mismatch adds
       about 40 ps at ss.
     - minor
     - pfdcp runs fixed-seed mismatch samples at the worst control voltages of each corner and
       prints the largest absolute error.
     - Not built yet (``pfdcp_mismatch``). The nominal figure stands at tt, ss and ff.
   * - S5
     - Equal band steps of 4 to 8 % force a high ring gain that breaks the jitter budget.
     - serious
     - Equal units on a fixed load of about six units give steps from 17 % at band 0 to 5 % at
       band 15, so the bank supplies most of the range. The measured gain is 539 MHz/V near
       800 MHz and 272 MHz/V near 400 MHz at tt (``tuning`` bench, schematic, a run before the
       whole sign-off run of 6e4fbb4). With it the first-cut filter
       gives a crossover near 0.65 MHz at N = 32 by hand; the model and the noise bench, which
       recompute margin and jitter from it, are not built yet.
     - ``tuning`` bench (``band_overlap``). Jitter not built yet (``pll:spec:jitter``).

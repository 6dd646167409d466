CI time
=======

A whole run is ``.ci/run`` on a clean clone with an empty HOME. It installs the tools and Python
packages, netlists the cells, draws and extracts the ring stage, runs the tests, and then runs
``signoff run`` on ``signoff/pll.toml`` and ``signoff/ring_stage.toml`` side by side. The spec
check of pll runs every bench at tt, ss and ff, and its fault check reruns the planted faults on
patched copies after it. A run is held to 45 minutes of wall time on 8 cores and to 3.5 hours of
CPU (open item ``ci_time``), because CI stops a run after 120 minutes and a machine may have only
two cores. Every ngspice process takes one of the machine's slots (one a core), queued by class
and then by the time it asked; the loop bench, the longest chain, is served first.

Last whole run
--------------

The whole run of commit 8ba56d3 ran on a clean clone with an empty HOME on 8 cores. It took 4283 s
(71.4 minutes) of wall time and 8.94 hours of CPU (533.5 minutes of user and 2.8 of system time)
and exited 0: pll ended in SIGNOFF PASS (44 of 44 items, 3 of 3 faults caught), with its spec
check at 3741 s and its faults at 496 s, and ring_stage in SIGNOFF PASS. It is over both the 45
minutes and the 3.5 hours. The loop bench at ff is the longest chain, 47.8 minutes from its band
search to its last row; the other benches filled the cores until the spec check ended 14 minutes
later, and the pump fault's model bench at three corners took most of the fault check. The run
keeps the cores busy, so its ngspice CPU alone, 27836 s in the spec check and 3115 s in the
faults, needs 65 minutes on 8 cores.

The benches that no commit since a868701 changed took 1.29 to 1.56 times their CPU of that run in
the run of b2758d8 (bank 2214 against 1714 s, tuning 3554 against 2450, noise 3888 against 2490,
divider 961 against 662, clk_buf 594 against 399), and the transistor cycles' deck at ff, with the
netlist and pin loads of a868701 and with those of b2758d8, ran side by side from the same start to
150 ns in 625 and 620 s (scratch decks taken from that run). Most of that rise is therefore the
machine's; the lock detector's connection added the model bench's path deck and 56 more cycles to
the settling run from the preset, and the pump fault aimed at phase_margin again added about 2400 s
to the fault check.

.. list-table:: ngspice CPU of each bench and fault in the run of commit 8ba56d3, and its share of 3.5 hours
   :header-rows: 1

   * - Bench or fault
     - Runs
     - ngspice CPU (s)
     - Share of the spec check
     - Share of 3.5 hours (s)
   * - loop
     - tt, ss, ff
     - 10183
     - 36.6 %
     - 3219
   * - noise
     - tt, ss, ff
     - 4072
     - 14.6 %
     - 1287
   * - tuning
     - tt, ss, ff
     - 3588
     - 12.9 %
     - 1134
   * - bank
     - 20 samples at tt
     - 2663
     - 9.6 %
     - 842
   * - model
     - tt, ss, ff
     - 2660
     - 9.6 %
     - 841
   * - pfdcp
     - tt, ss, ff, 8 samples at ss
     - 2372
     - 8.5 %
     - 750
   * - divider
     - tt, ss, ff
     - 1186
     - 4.3 %
     - 375
   * - clk_buf
     - tt, ss, ff
     - 722
     - 2.6 %
     - 228
   * - startup
     - tt, ss, ff
     - 390
     - 1.4 %
     - 123
   * - fault pump_unit_doubled
     - model bench at tt, ss and ff on the patched copy
     - 2732
     - 
     - 
   * - fault startup_gate
     - start-up bench at tt, ss and ff on the patched copy
     - 383
     - 
     - 
   * - fault unreset_bypass
     - reset bench (Icarus and Yosys), no ngspice
     - 0
     - 
     - 
   * - fault ring_stage_sel_swapped
     - LVS of the patched stage, in ``signoff/ring_stage.toml``
     - 0 (7 s of wall time)
     - 
     - 
   * - flow
     - one OpenROAD run, no corner
     - about 570 s of wall time
     - 
     - 

Of the loop bench's 10183 s the transistor cycles took 4630 s, the fit 1636 s and the settling runs
1641 s. The share of 3.5 hours gives each bench the part of 12600 s that is left after about 3800 s
for the build, the tests and Python, the flow and the faults, in proportion to what it takes now:
every bench must come down to about 0.32 of its CPU on this machine, or the faults must take less.

Whole runs
----------

.. list-table::
   :header-rows: 1

   * - Commit (clean clone, 8 cores)
     - Wall (min)
     - CPU (h)
     - ngspice of the spec check (s)
     - Note
   * - 5872b01
     - 78.0
     - 9.17
     - 29441
     - first run on the drawn stage
   * - 084fe12
     - 65.2
     - 8.07
     - 25874
     - tuning bench without its plate run
   * - e16d6e8
     - 67.9
     - 8.32
     - 25833
     - slot queue, cut kit models
   * - c35224e
     - 71.2
     - 8.75
     - 27813
     - documents only after e16d6e8
   * - 1b16288
     - 82.4
     - 10.07
     - 31627
     - loop bench with the phase step from lock
   * - 0c505b4
     - 53.5
     - 6.66
     - 20899
     - select gates in band_select, 776 transistors in the ring
   * - 4ae11d8
     - 57.0
     - 7.15
     - 23101
     - the loop bench's decks served first; the same decks as 0c505b4
   * - 8307b88
     - 71.3, stopped
     - 5.62 when stopped
     - 
     - the loop bench at ss hung in its core deck's operating point (design failures)
   * - a868701
     - 43.4
     - 5.31
     - 17817
     - the flow bench, the logic in the settling run, bias nodesets for the transistor cycles
   * - d65374f
     - 63.5
     - 7.62
     - 25894
     - the logic on ref_out and fb_out, the model bench's path deck; benches the change left alone took up to 74 % more CPU
   * - b2758d8
     - 66.2
     - 8.09
     - 27220
     - records after d65374f; a fresh machine, as slow as the one before
   * - 8ba56d3
     - 71.4
     - 8.94
     - 27836
     - the pump fault on the model bench's phase_margin again (faults 496 s, 3115 s of ngspice)

Levers that worked
------------------

- The select gates moved out of the stage into one band_select for the ring (1672 transistors to
  776): the spec check's ngspice CPU fell from 31627 to 20899 s, the stage bench's deck from about
  107.3 to 31.8 s at tt (whole runs of 1b16288 and 0c505b4).
- Each deck's header cuts the kit's transistor models to the size bins that its devices use: a ring
  deck held 203 instead of 1207 MB, and eight at once ran a fifth faster (commit 516d13a).
- Couplings between quiet nets of the extraction are folded to ground (``layout/reduce.py``): 10 ns
  of the ring took 13.7 instead of 21.9 s of analysis (commit 7ecf349).
- The slot queue serves the oldest ticket, so the stage bench no longer waits out its time-out
  behind the pll run's decks (commit e16d6e8).
- The tuning bench pauses each point on a count of time points, runs the window's middle and the
  plate run only in ``make tuning_curves``: 59,272 instead of 72,645 time points at tt (commits
  a88b8f4, 6a1b189, 084fe12).
- The bank bench's operating points skip ngspice's direct Newton attempt, which failed at most
  codes: 7.4 % fewer time points (commit 526ca13).
- The loop bench's settling runs run beside its transistor cycles, so only the longer lies on the
  chain (commit 5d09861).
- The slot queue serves the loop bench's decks first: its chain at ss and ff took 1591 and 2460 s
  of wall time against 1924 and 2648 s, though the whole run, bound by its CPU, did not shorten
  (whole runs of 0c505b4 and 4ae11d8).
- The model bench's ring sweep takes 24 instead of 34 steps a cycle of its first band: 489 instead
  of 815 s of ngspice CPU at tt, the curves at most 0.29 % slower and the least phase margin
  58.23 instead of 58.24 deg (model bench at tt on commit 8b42273).
- The transistor cycles take vmid and the V/I's mirror gate as nodesets: their CPU at tt and ff
  fell from 1268 and 1809 s to 957 and 1406 s, and at ss the deck no longer hangs in its operating
  point (whole runs of 8307b88 and a868701).
- The loop bench's fit reads its four points from 20 to 40 instead of 55 ns: its CPU at tt and ff
  fell from 761 and 889 to 512 and 520 s, every row met (loop bench at tt and ff on commit
  8b42273 with the change, against the whole run of 4ae11d8).

Levers that did not
-------------------

- The pump fault aimed at the start-up bench's own row pump_unit_ratio instead of the model
  bench's phase_margin: its three corners took about 280 instead of about 2600 s of CPU (start-up
  and model benches of the run of 4ae11d8), but the specification asks that one circuit fault move
  a row of the model, so it is aimed at phase_margin again.
- Merging the extraction's parallel fingers into one device of nf fingers moved band 0 by 5.2 %.
- abstol 1e-10 and vntol 1e-5 left the iterations unchanged (913 against 916).
- Reading the bank's steps from ``.ac`` capacitance gave step ratios up to 0.041 off the oscillating
  bench's.
- The cut kit models saved nothing in a whole run that the spread between runs does not hide
  (e16d6e8 against 084fe12).
- A fault can't be aimed at one corner of a row: signoff's items are rows, so
  ``fails = "spec:ROW:CORNER"`` judges nothing.
- The pump fault as an own command on the model bench at ss alone: signoff runs the command on a
  clean copy before the patched one, so the two runs took 15 minutes against 7 for three corners at
  once (scratch run of the fault check on the tree after 0c505b4).
- Four counted cycles a tuning point instead of eight: 18 % fewer time points at tt, but band 0
  read 0.07 % faster, nearer its operating point, in the row of its headroom (bench run at tt).
- The transistor cycles at a 50 instead of a 25 ps step limit: 20 % less CPU a ns, but the held
  ring's frequency over 12 ns scattered more, lock control took 13 steps instead of 5 and the run
  took as long, and the spur read -44.8 instead of -63.1 dBc (loop bench at tt).
- The noise bench's kicks at 48 instead of 64 steps a period: 32 % less CPU at tt, but the kick
  fit's residual rose from 20.4 to 47.9 fs at N = 16 and the two halves of the kicks read the
  ring's share 4.52 and 3.59 ps apart instead of 3.94 and 3.74 ps (noise bench at tt).
- The tuning bench's drift run at 26 instead of 52 steps a cycle: the drift read 0.0497 % against
  0.0039 % at ss, a miss of ring_drift, so the row needs the fine step (tuning bench at ss).
- Two counted cycles a bank code instead of four: 29 % fewer time points, but a sample's CPU did
  not fall beside the run's load, since its netlist and 16 operating points take most of it, and
  the steps moved by up to 0.28 % (three samples at tt).

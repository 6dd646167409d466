CI time
=======

Every whole run in this record is ``.ci/run`` on a clean clone of a commit with an empty HOME.
The run installs the tools and Python packages, netlists the cells, draws and extracts the ring
stage, runs the tests and then ``signoff run`` on every configuration (``signoff/pll.toml``, and
``signoff/ring_stage.toml`` beside it once the stage was drawn). The spec check of pll runs every
bench at tt, ss and ff, and its fault check reruns the rows of the three planted faults on patched
copies. The run ends with its wall
time and the ``times`` line, which gives the user and system CPU time of every process that the
run waited for. A whole run is measured against 45 minutes of wall time and 3.5 hours of CPU (open
item ``ci_time``), and CI stops a run after 120 minutes. Every deck of the runs before the drawn
stage is on the schematic; from then on every deck that holds the ring takes the stage's extraction.

Whole runs
----------

The first whole run on the drawn stage, of commit 5872b01, ran on a clean clone with an empty HOME
on the 8 cores of the machine that ran 379c794 and a1dfac3, with ``signoff/pll.toml`` and
``signoff/ring_stage.toml`` side by side. It took 4681 s (78.0 minutes) of wall time and 9.17
hours of CPU (545.8 minutes of user and 4.2 of system time) and exited 0: pll ended in SIGNOFF OPEN
(35 of 39 items, the flow rows and model_agreement at ss open, 3 of 3 faults caught), with its spec
check at 4127 s and its faults at 533 s, and ring_stage in SIGNOFF PASS. Its ngspice CPU seconds
were loop 9463, tuning 6355, noise 4463, bank 3214, model 2529, pfdcp 2048, divider 596, clk_buf
352 and startup 421, in all 29441, 2.3 times those of a1dfac3. Every deck that holds the ring
costs 2.5 to 3 times as much: the loop bench's transistor cycles took the same 109586 iterations
and 23312 time points at tt as in the run of 379c794, but 985 s of matrix load against 382 s, and
the loop bench took 2514, 2347 and 2909 s of wall time at tt, ss and ff. The run misses both the
45 minutes and the 3.5 hours, so ``ci_time`` stays open. Folding the quiet couplings to ground
(design failures) is already in this run; merging the extraction's parallel fingers into one
device of nf fingers was tried and dropped, because band 0 at 3 mA then ran 5.2 % faster than on
the extraction itself (scratch deck, commit 05e33e5). On the idle machine after the run, 10 ns of
the four-stage ring at 3 mA took 8.31 s of ngspice analysis on the folded extraction of 05e33e5
against 6.24 s on the schematic (1958 and 2042 iterations), and 35.0 against 31.7 s in all, so
the extraction alone costs about 1.1 to 1.3 times the schematic. The 2.5 to 3 times of the whole
run, where eight to twelve ngspice processes share the cores, points to the load, which these two
decks alone do not prove; the divider and clk_buf benches, which hold no ring, cost what they did
in the run of a1dfac3.

The whole run of commit 084fe12, which leaves the tuning bench's plate run at 1.20 V to ``make
tuning_curves`` (see below), ran on a clean clone with an empty HOME on the 8 cores of a later
machine of this kind. It took 3909 s (65.2 minutes) of wall time and 8.07 hours of CPU (479.7
minutes of user and 4.2 of system time) and exited 0: pll ended in SIGNOFF OPEN with the same 35 of
39 items (the flow rows and model_agreement at ss open) and 3 of 3 faults caught, with its spec
check at 3385 s and its faults at 506 s, and ring_stage in SIGNOFF PASS. Its ngspice CPU seconds
were loop 7895, tuning 4715, noise 4331, bank 3193, model 2482, pfdcp 2070, divider 531, clk_buf
317 and startup 340, in all 25874. It still misses the 45 minutes and the 3.5 hours, so
``ci_time`` stays open.

A whole run of commit 249b66d (the circuits and benches of 084fe12) on another machine of this
kind failed after 3276 s: ring_stage's stage bench at ss had not finished after its 20-minute
time-out, because its decks waited for slots behind the pll run's (design failures). The pll run
itself ended in SIGNOFF OPEN with 3 of 3 faults caught, 405.9 minutes of user CPU and faults at
438 s. The whole run of commit e16d6e8, with the slot queue, the stage bench's 45-minute time-out
and the cut transistor models (below), ran on a clean clone with an empty HOME on the 8 cores of
the machine that ran 084fe12. It took 4075 s (67.9 minutes) of wall time and 8.32 hours of CPU
(496.4 minutes of user and 2.6 of system time) and exited 0: pll ended in SIGNOFF OPEN with the
same 35 of 39 items and 3 of 3 faults caught, with its spec check at 3437 s and its faults at 615
s, and ring_stage in SIGNOFF PASS with its spec check at 112 s against 539 s in the run of 084fe12.
Every figure of the pll rows came out as in the run of 084fe12. Its ngspice CPU seconds were loop
7576, tuning 4117, noise 4407, bank 3484, model 2462, pfdcp 2390, divider 588, clk_buf 380 and
startup 429, in all 25833 against 25874, so in a whole run the cut models saved no time that the
spread between runs does not hide. The whole run of commit c35224e, which changes only
documents and a comment after e16d6e8, took 4273 s (71.2 minutes) and 8.75 hours of CPU (522.3
minutes of user and 2.6 of system time) on the same machine right after it, with the same verdicts
and figures (pll spec check 3717 s, faults 530 s; ring_stage spec check 155 s). Its ngspice CPU
seconds were loop 8856, tuning 5548, noise 4294, bank 3076, model 2919, pfdcp 1964, divider 534,
clk_buf 314 and startup 308, in all 27813. It misses the 45 minutes and the 3.5 hours, and ``ci_time`` stays open.

Where the drawn stage's time goes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Bench runs at tt on commit e83c0ef, two at a time on an otherwise idle machine, compared the
extraction with a scratch copy of ``signoff/pll.toml`` that leaves out the stage's layout key (the
schematic, which has no wire loads since the stage was drawn, so its ring runs faster). The loop
bench took 2489 s of ngspice CPU on the extraction (search 224, fit 1004, settling run 116,
transistor cycles 976, model decks 169) against 1311 s on the schematic (119, 431, 110, 563, 89).
Its transistor cycles took 109586 against 109486 iterations and 23312 against 23321 time points,
with 969 against 558 s of analysis, so every iteration cost 1.74 times as much on the extraction.
The tuning bench took 1706 s of analysis over 206k iterations on the extraction against 887 s over
241k on the schematic, 2.3 times as much an iteration. Both decks were run as signoff gives them,
with its start-up file (``ngbehavior=hsa``).

The kit's transistor is a subcircuit that holds 48 binned model cards, and one of their parameters
(``rsh``) is an expression of the instance's width and finger count, so ngspice gives every
transistor instance a copy of all 48 cards. A scratch deck of the four-stage ring at 3 mA held
1.24 GB of memory on the extraction and 1.06 GB on the schematic, which comes to about 0.7 MB a
transistor, and the load of each time point walks through that memory. The extraction has 418
transistors a stage against about 360 in the schematic, 256 of them in the select gates, so the
deck's memory traffic, not its count of devices alone, sets the cost; this is also the likely
reason why a ring deck slows more than other decks when the cores are full (not measured
directly). In 10 ns scratch decks of the ring alone the extraction cost 1.0 to 1.6 times the
schematic, and two runs of one deck differed by up to two times on this machine. Raising abstol
to 1e-10 and vntol to 1e-5 left the iterations (913 against 916) and the period unchanged, so the
tolerances are not a lever. The levers left are the count of transistor instances in the ring and
the time points that no row needs. The tuning bench's 100 ns plate run at 1.20 V, which no row
reads, held 5446 of its 47173 time points at tt, and moved to ``make tuning_curves``.

Since commit 516d13a every deck's header takes a copy of the kit's transistor models cut to the
size bins of the deck's own devices (bench reference), so an instance copies a few cards instead
of 48. Eight copies at once of the stage bench's deck at ss on the 8 cores (scratch runs on commit
249b66d, extraction, four of each kind) took 95.5 to 101.7 s of analysis with the whole file and
75.0 to 84.3 s with the cut one, and held 1207 against 203 MB; eight copies at once of a bank
sample's deck took 190.7 to 205.4 s of CPU against 161.9 to 170.6 s, and held 1.30 against 0.40
GB. Both gave identical waves. Alone on the idle machine the stage deck took 81.2 and 81.0 s of
analysis, so the cut saves time only where the decks share the cores, as in a whole run. Bench
runs at tt with the cut models, loop, tuning, noise and model at once (commit 516d13a), took
2260, 1348, 1249 and 867 s of ngspice CPU against 2464, 1389, 1344 and 759 s in the whole run of
084fe12, with every figure as before; those two sets ran on different days and under different
loads, so they bound the saving only loosely.

What the select gates cost was measured on a scratch copy of the stage bench's deck at ss (commit
516d13a, extraction, cut models, 24 ns of band 0 at a fixed 45 ps step, two copies of each deck at
once). In the copy, the 256 transistors of each stage's select gates and the capacitors on their
inner nodes were taken out, and each stage's 32 select and 32 inverted select nets were tied to
the levels that band 0 gives them. The ring then took 5.8 and 6.4 s of analysis against 14.9 and
14.5 s with the gates, over 2201 against 2253 iterations and 4102 against 9222 equations, and its
period changed by 0.05 % (the gates' load). So the select gates, 1024 of the ring's 1672
transistors, take about three fifths of a ring deck's time. One gate shared by the two mirrored
units of each position would halve them; that changes the stage, its drawing and its review, and
is the next step for ``ci_time``.

Three whole runs were started on one machine of this kind for the margin at the window's top. The
run of commit 9376e2e (lvt V/I mirror, C2 at 5 units) took 2229 s (37.1 minutes) of wall time and
4.63 hours of CPU (275.2 minutes of user and 2.7 of system time); its spec check took 1952 s and
its faults 261 s, and it ended in SIGNOFF FAIL on model_agreement at ff (23.96 %). The run of
commit 47b4150 (pump_amp at three times its currents) took 2270 s (37.8 minutes) and 4.75 hours
(282.2 and 2.8 minutes); spec check 2008 s, faults 243 s, SIGNOFF FAIL on model_agreement at ss
(23.95 %). A run of commit 952f6a9, the same circuits and benches with that row on the open list,
was cut off when the machine shut down: it had printed its spec check as OPEN, 35 of 39 items
passed after 1744 s, and its faults were still running; its log was lost with the machine. The
ngspice CPU seconds of the spec check (the figure ``ngspice_cpu_s`` of each bench, all corners and
samples) were, for 9376e2e and 47b4150: loop 4994 and 5484, tuning 2227 and 2835, noise 2005 and
2128, bank 1876 and 1435, model 1267 and 1301, pfdcp 1289 and 1245, divider 665 and 624, clk_buf
410 and 351, startup 229 and 199, in all 14962 and 15602. The loop bench took 1609, 1512 and 2363 s
at tt, ss and ff against 1426, 1396 and 2172 s, and the tuning and bank benches moved by 20 to 30 %
between two runs whose tuning and bank decks are the same, which is the machine's spread. Every run
misses the 3.5 hours, so ``ci_time`` stays open.

The next machine of this kind ran commit 379c794, the circuits and benches of 47b4150 and 952f6a9
with documents, on a clean clone with an empty HOME. It took 1743 s (29.1 minutes) of wall time and
3.53 hours of CPU (208.9 minutes of user and 2.6 of system time); its spec check took 1469 s and
its faults 260 s, and it ended in SIGNOFF OPEN with the flow rows and model_agreement at ss open.
Every figure of the README's results table came out as in the run of 47b4150. Its ngspice CPU
seconds were loop 3727, tuning 1742, noise 1510, bank 1262, model 919, pfdcp 997, divider 589,
clk_buf 351 and startup 182, in all 11279, 28 % under those of 47b4150 for the same decks, and the
loop bench took 864, 891 and 1178 s at tt, ss and ff. So one machine of this kind ran the same run
1.3 to 1.4 times faster than another, within the 2 times that machines of one kind may differ. The
3.53 hours still miss the 3.5, so ``ci_time`` stays open.

The same machine then ran commit a1dfac3, which changes only documents and the text of a schematic
comment after 379c794, on a clean clone with an empty HOME. It took 1965 s (32.8 minutes) and 4.05
hours of CPU (240.3 minutes of user and 2.5 of system time); spec check 1688 s, faults 264 s,
SIGNOFF OPEN as before, and every figure of the spec check equal to that of 379c794. Its ngspice
CPU seconds were loop 4507, tuning 2087, noise 1715, bank 1411, model 991, pfdcp 1131, divider 618,
clk_buf 382 and startup 213, in all 13055, 16 % over the run before on the same decks and the same
machine, so one machine alone spreads the CPU time by about that much between two runs.

The whole run of commit 5706fbe, with the ratio-switched filter, took 2331 s (38.9 minutes) of
wall time and 4.82 hours of CPU (289.0 minutes of user and system time) on the 8 cores of this
machine. Its spec check took 2002 s and its faults 308 s, and it ended in SIGNOFF OPEN with only
the flow rows open and the three faults caught. The same machine then ran commit e119a05, whose
circuits and benches took 3.78 hours as commit dbafed2 on an earlier machine of the same kind. It
took 2592 s and 5.47 hours (328.4 minutes). The last run, of commit cc09d53 (the circuits and
benches of 5706fbe with documents only added), took 1975 s (32.9 minutes) and 4.11 hours (246.3
minutes), with every figure as in the run of 5706fbe. This machine therefore takes 10 to 45 % more
CPU time than the earlier one for the same work, and the same work moved by 15 % between two of
its runs (see Where the time goes). Every run on this machine misses the 3.5 hours, so
``ci_time`` stays open.

The whole run of commit 6a1b189 (with a copy of the shared documents beside the clone, on the 8
cores of the earlier machine with nothing else running) took 1750 s (29.2 minutes) of wall time
and 3.52 hours of CPU. Its ``times`` line gave 208 min 59.8 s of user and 2 min 5.1 s of system
time. Its spec check took 1510 s and its faults 228 s, and it ended in SIGNOFF OPEN with only the
flow rows open and the three faults caught. Every figure of the results table came out as in the
run of commit ea5e3fa. The wall time meets the 45 minutes, and the CPU time is 0.02 hours over
the 3.5 hours, so ``ci_time`` stayed open.

Every whole run is listed below with the ngspice processes that it allowed at once.

.. list-table::
   :header-rows: 1

   * - Run (clean clone, 8 cores)
     - Wall (min)
     - CPU (h)
     - Spec check (s)
     - Faults (s)
     - Processes
   * - 0f3b393, on another machine of this kind
     - 152
     - 16.7
     - 8296
     - 798
     - up to 2 a bench
   * - f58082f
     - 68.9
     - 7.1
     - 3757
     - 359
     - up to 2 a bench
   * - 5d09861
     - 45.8
     - 4.47
     - 1890
     - 846
     - 1 a bench; the loop's settling run beside its transistor run
   * - ea5e3fa
     - 44.6
     - 5.58
     - 2366
     - 294
     - 1 a bench; the loop's fit 4, the model bench 5
   * - dbc3ec8
     - stopped at 33
     -
     -
     -
     - 1 a bench; the loop's fit 2, the model bench 2
   * - 6a1b189
     - 29.2
     - 3.52
     - 1510
     - 228
     - at most 8 (one a core), up to 3 a bench, the model bench 5
   * - dbafed2, with the noise bench's 40 kicks and vmid line and the cold start at every ratio
     - 30.1
     - 3.78
     - 1588
     - 203
     - as 6a1b189
   * - 5706fbe, ratio-switched filter, tuning nodesets, on this machine
     - 38.9
     - 4.82
     - 2002
     - 308
     - as 6a1b189
   * - e119a05 (the circuits and benches of dbafed2), on the same machine after it
     - 43.2
     - 5.47
     - 2339
     - 232
     - as 6a1b189
   * - cc09d53 (5706fbe with documents), on the same machine after it
     - 32.9
     - 4.11
     - 1745
     - 212
     - as 6a1b189
   * - 9376e2e, lvt V/I mirror and C2 at 5 units, on another machine of this kind
     - 37.1
     - 4.63
     - 1952
     - 261
     - as 6a1b189
   * - 47b4150, pump_amp at three times its currents, on the same machine after it
     - 37.8
     - 4.75
     - 2008
     - 243
     - as 6a1b189
   * - 379c794, the circuits and benches of 47b4150, on another machine of this kind
     - 29.1
     - 3.53
     - 1469
     - 260
     - as 6a1b189
   * - a1dfac3, 379c794 with documents, on the same machine after it
     - 32.8
     - 4.05
     - 1688
     - 264
     - as 6a1b189
   * - 5872b01, the first on the drawn stage, on the same machine after it
     - 78.0
     - 9.17
     - 4127
     - 533
     - as 6a1b189, two configurations side by side
   * - 084fe12, without the tuning bench's plate run, on a later machine of this kind
     - 65.2
     - 8.07
     - 3385
     - 506
     - as 5872b01
   * - e16d6e8, with the slot queue and the cut models, on the same machine after it
     - 67.9
     - 8.32
     - 3437
     - 615
     - as 5872b01, slots served in the order asked
   * - c35224e, the same circuits and benches with documents, on the same machine after it
     - 71.2
     - 8.75
     - 3717
     - 530
     - as e16d6e8
   * - 1b16288, with the loop bench's phase step from lock, on a later machine of this kind
     - 82.4
     - 10.07
     - 4197
     - 721
     - as e16d6e8; ngspice CPU s loop 9536 (433 of it the three steps from lock), tuning 5421, noise 5011, bank 4267, model 2865, pfdcp 2855, divider 723, startup 527, clk_buf 422, in all 31627

The run of commit dbc3ec8 was stopped after 33 minutes, before its record had to be written,
because its bank samples had started at 30 minutes against 27.6 minutes in the run of commit
ea5e3fa. The run of commit 5d09861 had four scratch decks of about 25 s running beside its fault
check.

Process slots
-------------

Every ngspice process of a run takes one of ``OPAL_SLOTS`` slots (the machine's cores unless
set). The slots are lock files in the system's temporary folder that every bench shares, so the
processes never outnumber the cores. A process that finds no free slot waits in a queue: it holds
a locked ticket named by the time it came, and only the oldest living ticket takes the next free
slot, so the processes of both configurations are served in the order they asked. The loop bench,
the longest chain, looks for its turn more often than the others. A session that waits for other
decks gives its slot back meanwhile. Before the queue, whichever waiting process asked first
after a slot came free took it; in a whole run of commit 249b66d on another machine of this kind,
the stage bench's ss run waited behind the pll run's decks until its 20-minute time-out (design
failures), so its time-out is now 45 minutes. With the slots, ``.ci/run`` lets a bench run three decks at once
(``OPAL_JOBS=3``) and the model bench five.

Before the slots, the run held 12 to 15 processes on the 8 cores for its first 15 minutes, and an
overfull machine costs CPU. A bank sample took 52 to 65 s of CPU with 8 copies at once on the 8
cores and 77 to 86 s with 16 (scratch runs of one sample's deck, commit 27f6895). The same sample
had taken 121 s inside the run of commit ea5e3fa and took 60 s alone.

Where the time goes
-------------------

The table below gives the ngspice CPU minutes of each bench in the run of commit 6a1b189 (the
figure ``ngspice_cpu_s`` that each bench prints), with the minute at which each corner's run
started and its wall time. The logic and reset benches run no ngspice and took seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Started (min)
     - Wall a run (min)
   * - loop
     - 21.3
     - 20.2
     - 29.1
     - 0.0
     - 17.2 to 20.4
   * - tuning
     - 9.3
     - 8.3
     - 13.9
     - 0.0
     - 3.3 to 13.1
   * - noise
     - 3.9
     - 3.8
     - 5.6
     - 0.0 to 3.3
     - 13.3 to 18.8
   * - model
     - 4.9
     - 5.2
     - 7.1
     - 3.8 to 13.1
     - 3.9 to 8.6
   * - pfdcp, nominal; 8 samples at ss
     - 3.0
     - 2.2; 5.7
     - 3.6
     - 13.3 to 18.8
     - 1.9 to 4.0
   * - bank, 20 samples at tt
     - 21.4 (20 samples)
     -
     -
     - 18.8 to 21.3
     - at most 1.4
   * - divider
     - 3.2
     - 2.8
     - 3.7
     - 21.7 to 22.2
     - 1.7 to 2.2
   * - clk_buf
     - 1.9
     - 2.0
     - 2.2
     - 22.3 to 22.6
     - 1.7 to 2.6
   * - startup
     - 0.8
     - 0.7
     - 1.2
     - 22.6 to 23.4
     - 1.2 to 1.6
   * - logic, reset
     - no ngspice
     -
     -
     -
     - under 1

In the run of commit 6a1b189 the spec check's ngspice processes took 3.12 hours and the faults'
0.35 hours, so Python, the build and the tests took under 2 minutes. The longest chain is the loop
bench at ff, with its band search at 135 s, its fit at 203 s and its transistor run at 884 s of
wall time, 20.4 minutes in all. The settling run and the model comparison run beside the
transistor run. Of the loop bench's CPU at tt, ss and ff the fit took 438, 345 and 554 s and the
transistor cycles 575, 582 and 837 s. The faults rerun their rows' benches at every corner of the
row on a patched copy. ``unreset_bypass`` reruns the logic's reset test (seconds),
``startup_gate`` the start-up bench (203 s of CPU in all) and ``pump_unit_doubled`` the model
bench (1144 s), which sets the faults' wall time. A machine with two cores would need about 106
minutes for this run, which is under the 120 minutes after which CI stops a run, but with little
room.

The three runs on this machine are compared below in ngspice CPU seconds of each bench, with all
corners and samples together, for the spec check alone without the faults.

.. list-table::
   :header-rows: 1

   * - Bench
     - e119a05
     - 5706fbe
     - cc09d53
   * - loop
     - 6161
     - 5282
     - 4764
   * - tuning
     - 3530
     - 2417
     - 2123
   * - noise
     - 2406
     - 2147
     - 1828
   * - model
     - 1559
     - 1267
     - 1108
   * - pfdcp, with 8 samples at ss
     - 1127
     - 1317
     - 1090
   * - bank, 20 samples
     - 1723
     - 1452
     - 1452
   * - divider
     - 845
     - 702
     - 542
   * - clk_buf
     - 473
     - 447
     - 322
   * - startup
     - 257
     - 248
     - 161
   * - all
     - 18081
     - 15279
     - 13390

The changes between the circuits and benches of the two runs are smaller than the difference. The
filter's two added AC points cost about 15 s in each small-signal deck, and the tuning nodesets
save about 25 s a corner at tt and ss. The difference also shows in benches that neither change
touches (divider 845 against 702 s).

A profile of the benches at tt (commit 4760e41, from ngspice's own counts, which every session now
writes to its log on closing) puts the rest of the time in the transients as well. The loop's
transistor cycles took 103,780 Newton iterations over 22,180 time points for 493 ns, so their
25 ps step sets the count, and their operating point is 1.2 % of the iterations. A fit deck took
17,002 iterations over 4,023 time points and 701 rejected ones, and 4.4 s of its 65 s went into
reading and expanding the netlist. Only the bank (14 % of a sample's iterations), the search
(14 %) and the tuning bench (4.9 %) spend a noticeable share on operating points. On the tuning
deck an iteration of gmin stepping cost about 3.9 ms against 2.7 ms for a transient one. The
tuning bench's nodesets therefore save about 25 s at tt and at ss, and the bank's, which would
save about 6 s a sample, move its step figures. The noise bench's stage decks, 16 ``.noise``
operating points of about 280 iterations each in 10.6 s of CPU, are the one other place where
nodesets would count. The largest single item that no bench lever reaches is the
``pump_unit_doubled`` fault, which reruns the model bench at every corner (1144 s of the run of
commit 6a1b189).

Levers
------

Each lever below was measured on one bench at one corner against the bench before it, and kept
only where its figures agreed (frequencies within 0.1 %, times within 1 %, or within the bench's
own repeatability, which is named where it was the measure). CPU seconds taken on a shared machine
moved by up to 40 % between identical runs, so time points or decks are given beside them. All
runs are on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Lever
     - Measured
     - Kept
   * - tuning
     - each point pauses, on a count of time points, at the last edge it needs; 3 settling cycles instead of 5; the four sequences share ``OPAL_JOBS`` sessions
     - tt: 72,645 to 59,272 time points, 883 to 693 s; every frequency within 0.065 % (tt) and 0.071 % (ff), drift and plates unchanged (commits aa37af9 and a88b8f4)
     - yes
   * - tuning
     - one transient a control voltage, the band code stepped every 20 cycles
     - a transient keeps band 0's step, so the later bands ran at up to 3.2 times their steps: 38,217 time points at 1.20 V against 14,455, and up to 0.158 % high
     - no
   * - tuning
     - pauses on a simulated time
     - one edge moved by 0.1 ps, and ring_drift read 0.0016 % instead of 0.0003 %
     - no
   * - bank
     - each code's run stops half a period after its last counted edge; ``noopiter`` at its operating points
     - 7.4 % fewer time points, about 10 % less CPU, every band figure of samples 1 to 3 unchanged (commit 526ca13)
     - yes
   * - bank
     - each stage's capacitance by ``.ac`` instead of oscillation
     - 16 to 25 s a sample against about 74 s, but step ratios off by up to 0.041
     - no
   * - bank
     - two counted cycles instead of four
     - band 0 moved by 0.17 to 0.72 %
     - no
   * - divider
     - the runs that only count edges take their clock from an expression without breakpoints
     - 115,071 to 73,414 time points, 231 to 178 s at tt, every figure unchanged (commit ab4a8c6)
     - yes
   * - divider
     - the same clock for the delay and power runs
     - divider power 0.156 to 0.253 mW
     - no
   * - noise
     - every ring run of a process in one ngspice session, the start supply held by a switch through the operating point; short runs stop past their last edge
     - decks 15 to 6, 306 to 237 s at tt; jitter 8.76 to 8.80 ps, within the 8.67 to 8.80 ps that a 0.1 mV change of the start supply gives the old bench (commit ece583c)
     - yes
   * - noise
     - short runs paused by ``stop when``
     - a pause moved a frequency by 1.5e-4
     - no
   * - pfdcp
     - runs end 0.5 ns after the last window instead of 2 ns
     - 1.5 % fewer time points, every figure unchanged
     - yes
   * - pfdcp
     - a 40 ps step on the ring transient
     - more time points (3,214 against 3,048)
     - no
   * - model
     - each band read at the first period that settles; the probe at 20 steps a cycle; several control voltages a process; ``noopiter`` in the small-signal deck
     - 10 % fewer ring time points, 17 % fewer small-signal iterations; frequencies within 0.011 % (tt) and 0.036 % (ff), phase_margin within 0.011 deg (commits 0db6e0c to 7e60401)
     - yes
   * - model
     - the PFD deck at a 30 or 40 ps step
     - static error moved 0.9 ps, the up delay 0.64 and 1.3 %
     - no
   * - loop
     - the model comparison runs the ring in the band in use alone
     - 238 to 144 s in a scratch run at tt; model_error_pct 10.51/5.71/13.72 to 10.56/5.67/12.43 % at tt/ss/ff, because band 3 at ff is now read after its own start rather than after band 0
     - replaced by the fit's ring below
   * - loop
     - band search trials at reltol 1e-3
     - 24 to 38 % less search CPU, the same bands, search frequencies within 0.056 % (commit 8f95ccd)
     - yes
   * - loop
     - fit runs stopped at 40 ns
     - 27 % fewer fit time points, fit within 0.09 %; at ss lock_phase_end 0.236 to 0.205, lock 138 to 151 cycles, start_error 1680 to 1600 ps
     - no
   * - loop
     - the fit in one session; search trials that continue from the last; a closer first hold voltage; the settling run at a 1 ns step
     - saved 14 s of 363; moved a trial by 2.5 %; the hold is set by vmid's ringing, not the guess; start_error 1640.7 to 1549.3 ps
     - no
   * - all
     - ``.options bypass=1`` (band 0 at 1.20 V, 20 ns, tt, scratch deck)
     - 11 % less CPU, frequency 0.06 to 0.14 % low; with reltol 1e-4, 26 % less than reltol 1e-4 alone but 24 % more than the default
     - no
   * - all
     - abstol 1e-9 or 1e-10, vntol 1e-5
     - the same Newton iterations
     - no
   * - tuning
     - the drift run at 26, 35, 40 or 44 steps a cycle instead of 52 (drift sequence alone, each corner)
     - at 35 the drift stayed within its noise and the plates within 1.4 mV, but ff took 507 s against 365 s (8 to 11 times more rejected steps at -40 degC), so the three corners cost 1009 s against 979 s; at 26 ring_drift read 0.016 % (tt) and 0.035 % (ss)
     - no
   * - loop
     - the fit's four decks at once, whatever ``OPAL_JOBS`` allows
     - the same decks and figures; the fit's wall at ff fell from 710 to 181 s in a bench run (commit e35b7b3), and in the whole run of ea5e3fa, with the model bench at five, the machine held 12 to 15 processes in its first 15 minutes
     - yes
   * - loop, model
     - the fit and the model bench two decks at a time (run of commit dbc3ec8)
     - its bank samples started at 30 minutes against 27.6, and the run was stopped at 33 minutes
     - no
   * - loop
     - the model comparison takes the ring of the band in use and the divider delay from the loop's own fit, and runs only the small-signal and PFD decks
     - model stage 224/241/285 s to 123/132/154 s of CPU in the whole runs of 5d09861 and ea5e3fa; model_error_pct 10.95/5.60/14.31 % against 10.56/5.67/12.43 %, every other loop figure unchanged
     - yes
   * - model
     - one process a ring control voltage, and every deck in one pool of ``OPAL_MODEL_JOBS``
     - figures identical at pool sizes 1, 2 and 3 (commit 563768f)
     - yes
   * - model
     - ring sweeps at 34 steps a cycle of band 0 instead of 40
     - 14 % fewer ring time points; band 0's top 0.07 % lower, phase_margin unchanged at tt and 50.19 to 50.18 deg at ff, lock_time unchanged (commit 0c7bfef)
     - yes
   * - model
     - ring sweeps at 30 steps a cycle
     - band 0's top 0.14 % lower
     - no
   * - model
     - the PFD deck at reltol 1e-3, at 3e-4, or at a 25 ps step
     - down delay 1.04 % and 0.86 % longer, static error 2.7 % larger
     - no
   * - all
     - every ngspice process takes a slot of the machine's cores, and a bench runs up to three decks at once
     - whole run of 6a1b189 against ea5e3fa: 3.52 against 5.58 hours and 29.2 against 44.6 minutes, every figure the same; a bank sample's deck 52 to 65 s of CPU with 8 copies on 8 cores, 77 to 86 s with 16
     - yes
   * - loop
     - the fit's four decks at reltol 1e-3 instead of 1e-4
     - fit frequencies within 0.003 to 0.068 %, fit CPU 438 to 286 s (tt) and 345 to 280 s (ss); but start_error 1640.7 to 1571.2 ps (tt) and 1680.0 to 1611.7 ps (ss), locked_cycles 117 to 120 and 138 to 142, model_error_pct 10.95 to 11.23 and 5.60 to 4.69 % (loop bench at tt and ss on commit f132516 against the whole run of 6a1b189)
     - no
   * - tuning
     - the rows' sweep at the window's ends (0.50 and 1.20 V); the middle chain in ``make tuning_curves``
     - every printed figure at tt unchanged; 464 s of CPU for the bench at tt with three processes on an otherwise idle machine (commit 6a1b189)
     - yes
   * - tuning
     - every operating point starts from ``.nodeset`` lines of the bias_beta and v2i levels, which a deck of those two cells alone gives at the session's control voltage (0.3 s of CPU a corner); first on all 36 of their nodes
     - tt: 220,513 to 210,947 Newton iterations (the operating points' 10,813 to 1,247), the same 209,700 transient iterations and 49,859 time points, every printed figure and tuning.csv unchanged; but 16 operating points of the deck took 12.2 against 16.8 s at tt and 33.6 against 23.8 s at ff, where they still fall back to gmin stepping, because every nodeset adds device evaluation time to each iteration (commit 4760e41, scratch decks side by side)
     - replaced by the next
   * - tuning
     - the same on vmid and the v2i's mirror gate alone
     - tt: 210,967 iterations, the same transient iterations and time points, every printed figure and tuning.csv unchanged; 16 operating points 7.0 against 18.8 s at tt and 24.1 against 22.2 s at ff; at ss every band tried converged directly (30 to 35 iterations against 175 to 209), at ff none; about 25 s less at tt and at ss and 4 s more at ff (commit 2fbf04a)
     - yes
   * - bank
     - the same two nodesets in place of ``noopiter``
     - sample 1 at tt: 24,028 to 21,090 iterations, 65.4 against 71.9 s of CPU side by side; but in sample 2 band 3 moved by 0.096 %, smallest_step_mhz from 13.619 to 13.684 and least_step_ratio_band from 15 to 11, where gmin stepping in 20 steps, the same operating point reached another way, moved sample 2 by under 0.001 % and sample 1 by 0.03 %; the 36 nodesets moved them the same way (bench at tt, 2 samples, on commit 2fbf04a)
     - no
   * - loop
     - the same nodesets in the oscillator decks
     - the search deck's operating point still falls back to gmin stepping (1,098 to 1,100 iterations against 1,094), with the two nodesets, with the divider, multiplexer and buffer nodes added, and even with all 492 nodes set from the deck's own operating point, so no nodeset can make it converge directly; the operating points are 14 % of the search's iterations and 3 % of a fit deck's (scratch decks of the search at tt, commit 2fbf04a)
     - no
   * - divider, clk_buf
     - a ``.save`` line of the vectors that each run writes
     - the same waveforms; at tt the clock buffer's switching deck took 55.8 against 59.1 s and the divider's counted chain 91.5 against 92.4 s, side by side (commit c9f162e)
     - yes
   * - divider
     - the sweep stopped at its first miscount
     - at tt the first miscount is at 3500 MHz, the sweep's last point, so nothing would be saved
     - not made

Attempts
--------

Five attempts at the run's time are recorded.

#. The first (commits 71b70eb to f58082f) split the tuning bench into four decks, ran the pfdcp
   bench as one deck of the V/I alone with three ring points, shortened the divider bench and ran
   the loop's transistor cycles as one paused run. The run took 82 and then 68.9 minutes, and 7.1
   hours of CPU.
#. The second is the first block of rows in the table of levers, with one process a bench (run of
   commit 5d09861, 45.8 minutes and 4.47 hours).
#. The third adds the loop comparison from the fit, the model bench's steps and pool and the
   processes of the fit and the model bench (run of commit ea5e3fa, 44.6 minutes and 5.58 hours).
#. The fourth holds the whole run's ngspice processes to the machine's cores and drops the tuning
   bench's middle chain (run of commit 6a1b189, 29.2 minutes and 3.52 hours).
#. The fifth (commits 4760e41 to 2caf897) gave the tuning bench's operating points a first guess
   and the divider and clock buffer benches save lines, measured in the table of levers, which
   save an estimated 70 s of a run. The runs of 5706fbe, e119a05 and cc09d53 on this machine are
   the record of that attempt.

Before the fourth attempt, the CPU time of the same work moved with the load on the machine by
half or more. The noise bench at tt cost 288 s of CPU in the run of commit 5d09861, 366 s in that
of ea5e3fa, 515 s in that of dbc3ec8 and 235 s in that of 6a1b189, with the same decks. What
remains is mostly the cost of a time point. A tuning point at tt spends about 75 % of its time
evaluating devices, at about four Newton iterations a time point (ngspice's own count), and the
ten transistor cycles, the 200-cycle settling run, the 20 bank samples and the drift run's 400 ns
are set by the specification.

opal-weave fabric clock generator
=================================

Description
-----------

opal-weave is an integer-N charge-pump PLL on SKY130 that multiplies a 25 MHz reference by
N = 16, 18, ... 32 to give a 400 to 800 MHz fabric clock in 50 MHz steps. It runs from a single
1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. The ring oscillator covers its range in 16
capacitor bands selected by a band code, and the control voltage tunes within a band. The pump
current is programmed with the divide ratio and tracks the ring current, so the loop bandwidth
is set by N and by resistor ratios.

The ring's delay stage is drawn in Magic, and every simulation of the ring takes its extraction
in all four stages. The other analog blocks are transistor schematics with estimated wire loads.
The control logic is synthesisable SystemVerilog on the reference clock, and a real-number model
of the loop closes the logic's loops in simulation. The transistor benches drive the band code,
divide ratio and preset from their own sources; the logic acts on the model only.

Ports of pll_core
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ref_in
     - input
     - 25 MHz reference
   * - clk_out
     - output
     - fabric clock, drives 1 pF
   * - ref_out
     - output
     - the phase detector's reference through one kit buffer (buf_2); drives pll_ctrl's ref_clk
   * - fb_out
     - output
     - the phase detector's feedback through a matched kit buffer (buf_2); drives pll_ctrl's fb
   * - band3..band0
     - input
     - band code B, 0 is the fastest band
   * - p4..p0
     - input
     - P = N/2 in binary, 8 to 16; sets both the divider and the pump current
   * - preset
     - input
     - holds vctrl and the C1 plate at vmid and holds the phase detector in reset
   * - pd
     - input
     - power-down of the bias and the V-to-I converter
   * - bypass
     - input
     - selects the reference onto clk_out
   * - hold
     - input
     - stops the ring side of the clock multiplexer before the ring is stopped, and clears it
       through two reference flip-flops once the ring is off; asserted from reset, so that the
       reference reaches clk_out in bypass before the ring has ever run

Every logic input reaches the analog blocks through a kit buffer. ref_out and fb_out are the
phase detector's own two inputs, each through one buf_2, so at lock they lie as close in phase as
the phase detector's inputs, and the delay of the reference input's buffer does not reach the lock
detector. The logic must take its reference from ref_out and not from the net that drives ref_in,
because at lock fb_out lags that net by pll_core's own buffers (see Control logic).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - bias_beta
     - beta multiplier with a start-up injector that pulls pbias low until the multiplier conducts,
       pump floor current, vmid amplifier with a four-unit tail and three pull-up devices, so that
       vmid charges the 120 pF of the preset within the bias step (vmid 0.845 V and 21 to 28 ohm
       at tt, short runs of the start-up deck, schematic, commit 97550bf)
   * - pfd
     - two kit flip-flops, reset through a NAND and a kit delay cell, held in reset by hold
   * - pump_amp
     - folded-cascode follower with a native input pair, holds the pump's dummy branch at vctrl;
       its fold sources carry 30 bias units, so that it takes the whole pump current while a long
       pulse steers one side off the dummy branch (about 0.1 V of replica error in a 16 ns pulse at
       ff, against 0.4 V with 10 units; scratch settling decks, schematic)
   * - pump
     - current steering, binary bank of 1 to 16 units, unit = iunit + ifloor
   * - loop_filter
     - Rz in three res_high_po segments, two of them shorted by lvt transmission gates (nfet
       16/0.15 um, pfet 32/0.35 um) that two static gates decode from p4..p0; C1 = 98 and
       C2 = 5 cap_mim_m3_1 units; NMOS preset switches
   * - v2i
     - source follower on an lvt device into Rvi (eight repeated res_high_po strips, because the
       kit's resistor ignores mult), lvt PMOS mirror 512 : 2048 to ring_supply and 1 unit to iunit,
       so the ring's share of the diode's noise stays that of a 1:1 mirror
   * - band_decoder
     - kit cells, band code to 4 rows and 4 columns of thermometer code; the two constant lines
       come from kit buffers with their inputs on the rails, not from the tie cell, whose
       resistors can be drawn negative under the kit's mismatch
   * - band_select
     - kit cells, one a21oi and one inverter for each bank position, which turn the rows and
       columns into a select line and its complement (sel15..sel0, selb15..selb0) shared by all
       eight banks of the ring; the gate of the dummy position has its inputs on vss; each line
       carries an estimated 20 fF of wire outside the stages
   * - ring_stage
     - pseudo-differential inverters on ring_supply (32/16 um in 8 and 4 fingers) with
       cross-coupled keepers (12/6 um), 16 switched MIM units of 4.35 um a side on each output,
       switched by the position's select line; a transmission gate (nfet 0.42/2.5 um, pfet
       0.42/0.34 um) on the select pair ties the bottom plate of an off unit to vmid (port vmid),
       so that the plate's mean stays at vmid while the ring runs; drawn (see Layout)
   * - ring_buffer
     - AC-coupled self-biased converter from the ring swing to a full-swing clock
   * - div2_tspc, div23_cell
     - TSPC prescaler and extended-range 2/3 cells; the divider counts N = 2P
   * - clk_mux
     - glitch-free multiplexer of kit cells with falling-edge synchronisers and hold
   * - clk_buf
     - four tapered inverters into the 1 pF fabric load

Layout
------

.. image:: layout.png
   :width: 100%

The ring stage is the one drawn block. ``layout/ring_stage.tcl`` draws it in Magic from the kit's
device generators (``make layout``; ``make layout_plot`` renders the plot above). It measures
129.8 by 85.5 um, 11088 um2 (``ring_stage.area_um2`` of ``signoff run signoff/ring_stage.toml``
in the whole run of commit 0c505b4), so the ring's four stages take 0.044 mm2. The outp bank lies on
the left and its mirror image, the outn bank, on the right, each a 4 by 4 array of units numbered
by position along its rows, with the delay and keeper devices and the ring_supply and ground strap
in the middle. Each array row has a channel with the select line and complement of its four
positions, vmid and ground, and 35 spines on the outer side carry the lines down to a tray under
the stage, where the two halves join. Each unit holds its switch and plate hold and its MIM, under
whose bottom plate nothing is drawn. The top plates are strapped on met5.

The select gates are not in the stage. band_select holds one gate and its complement for each
position, once for the whole ring beside band_decoder, and applies the switching order: unit k
is at position [12, 5, 9, 14, 3, 0, 2, 8, 13, 4, 1, 11, 15, 6, 10, 7][k], and the dummy at
position 7 is never on.

.. list-table:: Transistors of the ring (four stages with their banks and selects, ring_buffer aside)
   :header-rows: 1

   * - Drawing
     - In the stages
     - In the select gates
     - Ring
   * - First drawing (select gates in every unit)
     - 648
     - 1024
     - 1672
   * - This drawing (band_select)
     - 648
     - 128
     - 776

The counts are the extraction's transistor instances, one for each finger (162 a stage), and the
kit cells' transistors of band_select's schematic.

.. list-table:: Ports of the drawn stage
   :header-rows: 1

   * - Port
     - Layer and place
   * - inp, inn
     - met3, the gate lines at the top of the core
   * - outp, outn
     - met5, the output spines beside the core
   * - ring_supply
     - met3, top of the axis strap
   * - vss
     - met3, foot of the axis strap
   * - vdd, vmid, sel15..sel0, selb15..selb0
     - met2, the tray under the stage, outp side

The DRC check of the kit's KLayout deck and of Magic's full rules finds nothing, and LVS matches
the schematic's 136 devices and 40 ports (``signoff run signoff/ring_stage.toml``,
whole run of commit 0c505b4).
Antenna and density rules are not run. The simulated netlist is Magic's capacitance-only
extraction with the couplings between quiet nets folded to ground; each output carries 90.5 fF of
wiring and each bottom plate 5.6 to 5.9 fF (Magic's whole extraction of commit 0c505b4). Wire
resistance is not extracted.

Control logic
-------------

The control logic (``rtl/``, top module ``pll_ctrl``) runs on the 25 MHz reference. It starts the
loop, searches the band, acquires, detects lock and loss of lock, gates the fabric clock and holds
four registers. It drives the mode and code pins of pll_core and reads the divided clock.

.. list-table:: Ports of pll_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - input
     - 1
     - 25 MHz reference from pll_core's ref_out, the clock of the sequencer, the registers and the
       lock window
   * - reset_n
     - input
     - 1
     - asynchronous reset, active low, released through two flip-flops
   * - fb
     - input
     - 1
     - divided ring clock from pll_core's fb_out, routed as a pair with ref_clk (see below)
   * - write, address, write_data
     - input
     - 1, 2, 8
     - register write, sampled on the rising reference edge
   * - read_data
     - output
     - 8
     - contents of the addressed register
   * - band, p
     - output
     - 4, 5
     - band code and P = N/2 to pll_core
   * - preset, pd, bypass, hold
     - output
     - 1 each
     - mode pins of pll_core
   * - locked
     - output
     - 1
     - copy of STATUS.locked

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Meaning
   * - 0
     - CTRL
     - 0 enable, 1 bypass, 2 power_down, 3 manual_band, 4 restart
     - 1, 0, 0, 0, 0
     - run the sequence; reference onto clk_out; power-down (clearing it wakes the loop); use BAND
       and leave out the search; restart from the preset (reads 0)
   * - 1
     - DIV
     - 5:0
     - 32
     - divide ratio N, even values 16 to 32; other values are refused and set bad_write
   * - 2
     - BAND
     - 3:0
     - 0
     - band code used when manual_band is set
   * - 3
     - STATUS
     - 0 locked, 1 lost_lock, 2 cal_fail, 3 bad_write, 7:4 band
     - 0, 0, 0, 0, 8
     - read only; lost_lock and bad_write are sticky and cleared by writing 1

A write takes effect at the next rising reference edge. Registers ignore writes for two reference
cycles after reset release. A DIV or BAND write while the sequence runs restarts it from the
preset, as does the restart bit; the new ratio reaches p only after hold has been asserted.

.. list-table:: Sequence
   :header-rows: 1

   * - Step
     - Length
     - pd, preset, hold
     - Action
   * - bias
     - 25 cycles (1.0 us)
     - 0, 1, 1
     - bias_beta starts; vmid charges the filter through the preset
   * - preset
     - 25 cycles (1.0 us)
     - 0, 1, 1
     - vctrl and the C1 plate held at vmid, ring running
   * - search
     - 4 trials of 3 + 32 cycles (5.6 us)
     - 0, 1, 1
     - binary search from band 8; a trial counting 32 or more feedback edges keeps its bit
   * - acquire
     - 15 windows of 16 cycles (9.6 us) to count right, 26 windows (16.6 us) to lock
     - 0, 0, 1
     - pump on; an end band (0 or 15) acquires like any other
   * - locked
     - windows of 16 cycles
     - 0, 0, 0
     - fabric gate open; any bad window sets lost_lock and restarts from the preset
   * - cal_fail
     - until restart, a write or power-down
     - 0, 0, 1
     - a wrong count in or after the 15th window, or no lock by the 26th; band kept, lock never claimed

A window is good when it counts exactly 16 feedback edges and every edge lies within one kit delay
cell of its reference edge. A window is judged five reference cycles after it closes, once the
phase checks of its own last edges have passed the two synchronising flip-flops, and it is judged
against every miss since it opened, so a late edge next to it also makes it bad. Four good windows
in a row set locked. The 26th acquire window is the last that can complete the four. If it does
not, cal_fail is set even when that window itself is good, so no lock comes after it. In a cold
start the 26th acquire window is judged 24.59 us after reset release, which is the time of the last
possible lock (logic bench, cases phase_inside_from_window_22 to 26). A sequence started again by
power-down, enable, a restart, a write or lost lock runs no more steps than a cold start, so its
last possible lock also comes within 25 us of that start. The window's half-width is the delay
cell's:

.. list-table::
   :header-rows: 1

   * - Corner
     - Kit netlist in ngspice (ns)
     - Liberty, smallest load (ns)
   * - tt
     - 0.375
     - 0.50 (tt_025C_1v80)
   * - ss
     - 0.295
     - 0.97 (ss_100C_1v60)
   * - ff
     - 0.271
     - 0.35 (ff_n40C_1v95)

Every bench that runs the logic takes the ngspice figure of its corner. The model bench and the
loop bench measure it with their window deck (the cell driven by a kit buffer and loaded by a second
cell, on the kit's netlist of the cell), and the logic bench takes the figures above from that deck
(scratch runs of commit 671b6e2, which the model bench of commit cceed8f repeats). The Liberty
figures include the cell's layout parasitics and give the wider windows that a placed cell will
have, up to 0.97 ns at a slow and hot corner. The feedback count crosses into the reference domain
in Gray code, the windows open and close on the falling reference edge, and the window's sampling
flip-flops and the Gray-code crossings are asynchronous paths for timing. Power-down asserts hold, sets pd three cycles
later and the preset one and a half cycles after pd, because the preset changes on the falling
reference edge, half a period from the phase detector's edges; clearing power_down runs the whole sequence. A write of
BAND or DIV, and a CTRL write that changes manual_band, restarts the sequence from the preset. If
the feedback stops while locked, lost_lock is set within two windows and the search runs again;
with no feedback every trial counts zero, so it ends in cal_fail on band 0 at the count time-out
and stays there until a restart. bypass comes
straight from CTRL in every state.

The lock window compares the phase at the logic's own pins, so ref_clk must come from pll_core's
ref_out and fb from its fb_out. Both are the phase detector's inputs through matched buf_2 cells,
and at lock they differ only by the loop's static phase error and the two buffers' difference.
The net that drives ref_in must not clock the logic: at lock it leads fb_out by the reference
buffer and fb_out's own buffer, 325, 449 and 234 ps at tt, ss and ff (the first and third rows of
the table below), 0.87, 1.52 and 0.86 of the window's half-width before the static phase error.
Route ref_out and fb_out as a pair:

.. list-table:: Connection of pll_ctrl to pll_core
   :header-rows: 1

   * - Net
     - Drives
     - Load
   * - ref_out
     - ref_clk
     - at most 40 fF of route and the logic's clock input
   * - fb_out
     - fb
     - at most 40 fF of route and the logic's input; within 10 fF of ref_out's load
   * - both
     - 
     - skew between the two pins, route and load difference together, at most 100 ps

Each buffer's delay rises by about 4.4 ps per fF at ss (path deck of the model bench at ss with
0, 5, 20 and 40 fF of route on both nets, scratch run, schematic), so 10 fF of difference is about
45 ps. With 20 fF and one kit buffer input on each net, as every bench loads them, the paths and
the phase at the pins are (model and loop benches at commit cceed8f, schematic with the drawn
stage's extraction):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ref_in to the phase detector's reference (ps)
     - 164.3
     - 238.1
     - 100.4
   * - ref_in to ref_out (ps)
     - 310.3
     - 428.3
     - 224.2
   * - fb to fb_out (ps)
     - 161.1
     - 210.6
     - 133.4
   * - difference of the two buffers (ps)
     - 15.1
     - 20.4
     - 9.6
   * - fb against ref_clk at the pins, last ten cycles of the settling run (ps)
     - 30.8
     - 67.1
     - 24.0
   * - window half-width (ps)
     - 374.7
     - 294.8
     - 271.0

At the six crossings of process, supply, temperature and passives the model bench's cold start
locked within 17.49 us, with the buffers' difference at most 28.6 ps and the static phase error at
most 70.7 ps, against a window of at least 242 ps at slow_cold and slow_low_rc_cold (model bench at
each crossing on commit cceed8f, ``make crossings``, without mismatch samples). The loop bench was
not run at the crossings. With 100 and 150 ps of extra skew either way on the model bench's parameters of each corner, every
even N still locked from cold within 18.13 us (the cold-start runs of the model with the paths
above and the skew added to fb, scratch runs, model).

The logic goes through the kit's stock OpenROAD flow on sky130hd (``flow/``). It holds 1226 cells,
275 of them tap cells, with 10636 um2 of cells on a 21220 um2 core, and it meets timing at the
ss_100C_1v60 and ff_n40C_1v95 Liberty corners with a 5 % derate, with 5.552 ns of setup and
0.131 ns of hold slack, and routes with no violation (flow bench of the whole run of commit a868701,
extracted parasitics of the routed block). The window's three delay cells stay in the routed block with their
kit cell type.

Loop dynamics
-------------

The pump current is P units of a copy of the ring current, so the crossover follows the divide
ratio, about ωc ≈ γ·(Rz/Rvi)·(N/2)·fref·C1/(C1+C2), and is free of process and temperature to
first order. The filter's zero, 1/(Rz·C1), moves with the passives instead, by 0.73 to 1.36 times
over the kit's res and cap corners and temperature. The phase boost of the zero and pole peaks
where ωc·Rz·C1 = sqrt(1 + C1/C2), 4.3 for C1/C2 = 17.7, and from there the margin falls on either
side. With one Rz of 10 kohm, ωc·Rz·C1 spanned 2:1 over N and about 1.7:1 over the passives. The
margin came to 50.18 deg at ff (N = 16) in the whole run of commit dbafed2, and the passive
pairings that the sign-off corners leave out to 48.75 and 49.22 deg in an estimate (the loop
equations on that run's model bench parameters at ss and ff, each rescaled to the other passive
corner).

Because ωc rises with Rz and the zero falls with it, ωc·Rz·C1 goes as N·Rz², and an Rz that
follows 1/sqrt(N) holds it over the ratios. The filter decodes three settings from p and shorts
resistor segments as the ratio rises. The model bench reads one code of each setting (P = 8, 12
and 16) and takes the thresholds P = 11 and 14 as given; an operating point of the cell at every
P from 8 to 16 showed its two selects switching exactly there (scratch run at tt on commit
a5354a6, schematic). At tt (model bench, schematic, commit f2b5853; ωc·Rz·C1 at the worst band of
each N):

.. list-table::
   :header-rows: 1

   * - N
     - P
     - Rz
     - ωc·Rz·C1
   * - 16 to 20
     - 8 to 10
     - 11.76 kohm
     - 3.3 to 4.6
   * - 22 to 26
     - 11 to 13
     - 10.44 kohm
     - 4.0 to 4.7
   * - 28 to 32
     - 14 to 16
     - 9.14 kohm
     - 3.9 to 4.4

In the same estimate one Rz gave at best 49.7 deg over the corners and pairings, two settings
52.3 deg and three 52.7 deg, because N = 16 wants about 1.25 times and N = 32 about 0.88 times
the old 10 kohm. The switches see vctrl at their channels, so lvt pairs are used, at 55 to 280 ohm
from 0.3 to 1.5 V at tt, ss and ff (scratch operating points), which is part of each setting's
measured Rz. The reference's sampling lag (T/2 = 20 ns) is most of the loop's lag and
is set by fref. C1 is 98 units and C2 5, so that C1/C2 is 17.7 with the pump, amplifier and V/I
loads on vctrl counted in C2.

At the top of the window. At ss devices, 1.71 V and -40 °C with low res and cap (the crossing
slow_low_rc_cold) the filter of commit 03b47ad (C2 = 7 units, C1/C2 = 13) gave 47.38 deg at
N = 18 in band 11 at 1.191 V. Two things took the margin there:

- The V/I's mirror diode, then a standard-Vt pfet, took 1.23 V of the 1.71 V supply at 1.20 V on
  vctrl, and left the follower 38 mV of drain-source voltage, so the follower ran in triode at
  the top of the window and the ring gain and the V/I pole fell (161 MHz/V against a band mean of
  about 300 MHz/V, and 12.5 MHz against 22.0 MHz at 0.85 V). The mirror is now lvt: its diode
  takes 0.82 V and leaves the follower 0.40 V (scratch operating point of v2i at that crossing,
  ring_supply held at 1.0 V, schematic), and the V/I pole there is 32.2 MHz at 1.20 V against
  34.4 MHz at 0.85 V (model bench at that crossing, schematic).
- The ring's own frequency against current flattens at the top of each band, so the gain still
  falls there. The model bench prints the gain at every lock point against its band's gain at
  the window's middle: the least is 0.67 at slow_low_rc_cold (N = 26, band 6, 1.170 V), 0.69 at
  slow_low_rc, and 0.83 to 0.87 at tt, ss and ff. With the low passives this put ωc·Rz·C1 near 2,
  low on the boost's flank. With the lvt mirror alone the margin was 51.19 deg at slow_low_rc_cold
  and 51.15 deg at slow_low_rc.

The repair broadens the phase boost rather than narrowing the window. C2 went from 7 to 5 units, so
C1/C2 rose from 13 to 17.7 and the boost's peak from 60 to 64 deg, wider on both sides, and each Rz
segment is about 4.5 % longer, which centres the peak between the low passives (ωc·Rz·C1 from 2.2
at slow_low_rc_cold) and the high (up to 5.5 at ss). The Rz settings alone trade one passive
pairing against the other: on the lock points of the lvt mirror's model bench runs, Rz 4 % higher
gave 52.0 deg at slow_low_rc_cold but 51.0 deg at fast_high_rc (loop equations, estimate). A lower
window top was not taken: the gain falls gradually on both sides of the window's middle (to 0.90 of
it at 1.0 V and 0.74 at 0.51 V at slow_low_rc_cold, model bench, schematic), so a lower top would
narrow every band and its overlap and still leave most of the fall. The filter's third pole, (C1 +
C2)/(Rz·C1·C2) from the filter's measured Rz, C1 and C2 at tt (model bench, schematic, whole runs
of 5706fbe and 47b4150), rises from 2.1 to 2.7 MHz at P = 16 and from 1.6 to 2.1 MHz at P = 8,
about 2 dB less filtering of the reference at 25 MHz; the reference_spur and jitter rows judge it
(results table in the README).

The model bench measures each setting's Rz, C1 and C2, and the margin at each lock point takes its
ratio's setting:

.. list-table:: Phase margin and cold lock (model bench)
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Worst lock point (N, band, vctrl)
     - Least gain ratio
     - Cold lock (us)
   * - tt
     - 58.24
     - 32, band 1, 0.864 V
     - 0.86
     - 14.93
   * - ss (high res and cap, 125 C)
     - 58.28
     - 26, band 1, 0.813 V
     - 0.84
     - 16.85
   * - ff (low res and cap, -40 C)
     - 57.37
     - 28, band 3, 0.620 V
     - 0.81
     - 14.29
   * - slow_cold (ss, 1.71 V, -40 C, high res and cap)
     - 56.43
     - 26, band 0, 0.814 V
     - 0.72
     - 17.49
   * - fast_hot_low (ff, 1.71 V, 125 C, low res and cap)
     - 57.31
     - 28, band 2, 0.503 V
     - 0.81
     - 14.29
   * - slow_low_rc (ss, 1.71 V, 125 C, low res and cap)
     - 54.47
     - 16, band 15, 1.165 V
     - 0.72
     - 14.29
   * - fast_high_rc (ff, 1.89 V, -40 C, high res and cap)
     - 55.49
     - 26, band 3, 0.946 V
     - 0.85
     - 16.85
   * - slow_low_rc_cold (ss, 1.71 V, -40 C, low res and cap)
     - 54.02
     - 16, band 13, 1.191 V
     - 0.65
     - 14.29
   * - fast_high_rc_hot (ff, 1.89 V, 125 C, high res and cap)
     - 56.96
     - 26, band 4, 0.986 V
     - 0.91
     - 17.49

The gain ratio is the ring gain at a lock point over its band's gain at the window's middle, the
least of every lock point at that corner. The corner rows come from the model bench in the whole
sign-off run of commit 0c505b4, on the drawn stage's extraction, and the crossings from the same
bench run once with ``crossings/pll.crossings.toml`` on commit 0c505b4 (the stage without select
gates, extracted), without mismatch samples as ``make crossings`` runs them. The worst lock point
of the six crossings is at N = 16 in band 13 at slow_low_rc_cold, 9 mV under the window's top.
``make model_bands`` measures every band. At tt the gains that the five usual bands fill in are
within 0.40 % of each band's own at every lock point, and the margin is 58.42 deg from every band
measured against 58.43 deg filled in; at slow_low_rc_cold they are within 0.54 % (N = 28, band 5)
and the margin 54.43 against 54.48 deg (model bench with every band, commit f2b5853, schematic).

Loop model
----------

The loop model (``model/``) is a set of SystemVerilog real-number blocks run in Icarus, with the
same ports as the pins that pll_ctrl drives and reads. Its parameters are measured at each corner
by the model bench and the loop bench.

.. list-table::
   :header-rows: 1

   * - Block
     - Model
     - Parameters
   * - PFD
     - a reference edge sets up and a feedback edge sets dn after the clock-to-output delay; both
       clear a reset delay after both are set
     - PFD delay and reset width
   * - pump
     - I_up = P I_unit(v)(1 + m(v)/2), I_dn = P I_unit(v)(1 - m(v)/2), taken again every 1 ns
       while a pulse lasts; the source stops above 1.55 V and the sink below 0.25 V (assumed)
     - unit current and mismatch against the control voltage
   * - filter
     - Rz in series with C1, C2 across; the state is advanced exactly between events
     - Rz, C1, C2 at the corner
   * - V/I and ring
     - one pole from vctrl to the V/I output, then a cubic frequency curve per band; the ring is
       carried as a phase and starts after the measured bias time
     - ring frequency per band at four control voltages, V/I pole, bias start-up time
   * - divider
     - fb rises a divider delay after N = 2P ring cycles
     - divider delay

The loop equations (``opal/loop.py``) give the open-loop gain of the third-order loop with the
reference's sampling lag (T/2), the loop delay and the V/I pole, its exact crossover and phase
margin, and the closed-loop transfers of each noise source to the output phase.

The loop bench compares the model with the transistor front end, on the ring and divider fitted
at the same corner, in two settling runs: a 1.5 ns phase step from the fit's lock voltage, scored
as a share of the step (row model_agreement), and the acquisition from the filter's preset at
vmid, scored as a share of its own peak excursion (row model_acquisition). Their figures are in
the results table of the README.

Characteristics
---------------

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.71 to 1.89 V
   * - temperature
     - -40 to 125 C
   * - reference
     - 25 MHz, entered through 50 ohm with 1 ns edges in every bench
   * - output
     - 400 to 800 MHz in 50 MHz steps (N = 16 to 32, even), 1 pF load
   * - control window
     - 0.50 to 1.20 V at every corner, at the temperature of the band search; a temperature
       change after the search can move the lock point outside it, and a restart (CTRL.restart)
       repeats the search

The measured figures are given once, in the results table of the README, each with its corner,
its source (extracted layout, schematic or model) and the bench run that made it. In the whole
sign-off run of commit 0c505b4 (tuning bench, the drawn stage's extraction in all four stages) the
ring reaches 244.2 to 1088.9 MHz over all bands at tt, 193.4 to 910.9 MHz at ss and 327.6 to
1348.5 MHz at ff, with at least 31.8 % overlap between adjacent bands, and band 0 gives 1011.7,
851.2 and 1249.3 MHz at 1.05 V. At the worst lock points of the model bench in the same run the
ring gain is 503.4 MHz/V at tt (N = 32, band 1, 0.864 V), 401.7 MHz/V at ss (N = 26, band 1,
0.813 V) and 486.9 MHz/V at ff (N = 28, band 3, 0.620 V), the pump current 30.3, 19.7 and 26.9
uA, and the phase margin at least 57.37 deg (loop equations on the blocks measured at each
corner). The filter measures 11.76, 10.44 and 9.14 kohm in its three
settings at tt, 13.68, 12.23 and 10.71 kohm at ss and 10.10, 8.94 and 7.82 kohm at ff, with C1
120.4, 135.3 and 106.4 pF and C2 with its loads 6.82, 7.57 and 6.12 pF.

Open items
----------

Every row of the specification that is not met, and every part not built, is listed with its
reason in the project's list of open items (``signoff/pending``). The main ones are power-down and
bypass on transistors and the CPU time of the whole sign-off run.

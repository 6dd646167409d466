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

This release is a first cut at schematic level. Every block is a transistor circuit with
estimated wire loads. No block is drawn, and the logic and the loop model are not built, so the
band code, divide ratio and preset are driven from outside in every bench.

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
   * - fb_out
     - output
     - divided feedback, buffered for observation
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

Every logic input reaches the analog blocks through a kit buffer.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - bias_beta
     - beta multiplier with start-up, pump floor current, vmid buffer (0.842 V, 55 ohm at tt; pfdcp bench, schematic, whole sign-off run of 6e4fbb4)
   * - pfd
     - two kit flip-flops, reset through a NAND and a kit delay cell, held in reset by hold
   * - pump_amp
     - folded-cascode follower with a native input pair, holds the pump's dummy branch at vctrl
   * - pump
     - current steering, binary bank of 1 to 16 units, unit = iunit + ifloor
   * - loop_filter
     - Rz = 10 kohm (res_high_po), C1 = 111.5 pF and C2 = 8.6 pF (cap_mim_m3_1), NMOS preset switches
   * - v2i
     - source follower on an lvt device into Rvi, PMOS mirror 1 : 64 : 512 to ring_supply and iunit
   * - band_decoder
     - kit cells, band code to 4 rows and 4 columns of thermometer code
   * - ring_stage
     - pseudo-differential inverters on ring_supply with cross-coupled keepers, 16 switched MIM units a side
   * - ring_buffer
     - AC-coupled self-biased converter from the ring swing to a full-swing clock
   * - div2_tspc, div23_cell
     - TSPC prescaler and extended-range 2/3 cells; the divider counts N = 2P
   * - clk_mux
     - glitch-free multiplexer of kit cells with falling-edge synchronisers and hold
   * - clk_buf
     - four tapered inverters into the 1 pF fabric load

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
     - 0.50 to 1.20 V at every corner

The measured figures are given once, in the results table of the README, each with its corner,
its source (schematic) and the bench run that made it. The ring reaches 225.6 to 1340.3 MHz over
all bands at tt (tuning bench, schematic, the whole sign-off run of commit 6e4fbb4). Its gain is
539 MHz/V near 800 MHz (band 2) and 272 MHz/V near 400 MHz (band 10) at tt (tuning bench,
schematic, an earlier run), and 572.5 MHz/V at the lock voltage of band 2 (loop bench, lock
control runs, the same whole run). The pump current at P = 16 is 18.4 to 32.5 uA over the control
window at tt (pfdcp bench, schematic, the same whole run).

Open items
----------

Every row of the specification that is not met, and every part not built, is listed with its
reason in the project's list of open items (``signoff/pending``). The main ones are the logic, the
loop model (cold-start lock, phase margin, model agreement), the noise bench (jitter), the bank
bench under mismatch, the drawn ring stage and the four planted faults.

.. ----------------------------------------------------------------------------
.. datasheet.rst            Wickfin receiver slice datasheet
.. ----------------------------------------------------------------------------

==========================
Wickfin Receiver Slice
==========================

1. Description
==============

Wickfin is a 12.5 Gb/s NRZ receive lane on ASAP7 low-threshold FinFETs at
0.70 V, for the host-facing side of a four-lane optical-module retimer. The
data path is half rate. A tapped common-gate termination carries the pad
current into a Gilbert-style steering quad, which sets the gain without moving
any operating point, so the input resistance holds across gain codes. Two
source-degenerated CTLE stages with switched capacitors follow. Each clock
phase has a current summer with a one-tap direct DFE, whose tap is switched by
the other phase's data latch, a data and an error StrongARM slicer, SR latches
and a 1:4 transistor demultiplexer. The slice delivers 8 data and 8 error bits
at 1.5625 GHz. The design is pre-layout, every figure below comes from
schematic netlists with 0.15 fF on every local net and the stated long-net
loads.

2. Ports
========

The slice ports of rx_slice are listed below. Buses are scalar pins, most
significant bit first (for example vga_code4 to vga_code0).

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - port
     - dir
     - function
   * - inp, inn
     - in
     - differential data from the channel, AC-coupled on the module side
   * - ck0, ck180
     - in
     - 6.25 GHz half-rate clocks, rail to rail, 0 and 180 degrees
   * - iref
     - in
     - 50 uA reference current
   * - rst_n
     - in
     - asynchronous reset of clk_div, active low
   * - vga_code[4:0]
     - in
     - front-end gain, 0 is mute, 31 is the top gain
   * - ctle_code[3:0]
     - in
     - boost of both CTLE stages, 15 is the most boost
   * - tap[5:0], tap_sign
     - in
     - DFE tap magnitude (about 2 mV per step at tt) and sign (1 subtracts)
   * - trim_d0, trim_d1, trim_e0, trim_e1 [6:0]
     - in
     - signed slicer thresholds, about 2 mV per step, data and error slicers of
       each phase
   * - data0[3:0], data1[3:0]
     - out
     - data bits of phase 0 and phase 1, index 0 earliest
   * - err0[3:0], err1[3:0]
     - out
     - error-slicer bits of the same UIs
   * - clk_word
     - out
     - 1.5625 GHz word clock, outputs are stable at its rising edge
   * - vdd, vss
     - supply
     - 0.70 V +-5 %

Each clk_word beat carries 8 UI in the order data0[0], data1[0], data0[1],
data1[1], data0[2], data1[2], data0[3], data1[3], earliest first.

3. Conditions
=============

Every figure is taken at one of the three corners below. Resistors and
capacitors are ideal elements scaled by rscale and cscale.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - vdd (V)
     - temperature (C)
     - rscale
     - cscale
   * - tt
     - TT
     - 0.700
     - 25
     - 1.0
     - 1.0
   * - ss
     - SS
     - 0.665
     - 85
     - 1.2
     - 1.1
   * - ff
     - FF
     - 0.735
     - -5
     - 0.8
     - 0.9

The bench drives 0.8 Vppd into 100 ohm with 20 ps edges from 50 ohm per leg,
through the project's own coupled channel (16.25 dB at 6.25 GHz, FEXT of
-34.3 dB and -34.7 dB from the two aggressors), 100 nF of coupling per leg and
200 fF of pad per side. Both aggressors carry PRBS7 at other start states, at
+100 and -100 ppm, starting at 0.37 and 0.71 UI. No standard's compliance is
claimed for the channel.

4. Results
==========

The table below holds the specification's rows. Every figure comes from
transistor-level simulation of the schematic netlists in ngspice, except the
two channel rows, which are an ngspice AC analysis of the passive channel
subcircuit. Block figures come from the blocks bench (``make blocks
CORNER=C``, which runs the same decks as ``signoff sim signoff/wickfin.toml
blocks``). Lane figures come from the lane bench (``make lane CORNER=C``).
All runs are at wscale = 1.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - row
     - limit
     - tt
     - ss
     - ff
     - source
   * - PRBS7 errors, aggressors on
     - 0
     - 0 of 160 bits
     - 0 of 152 bits
     - 0 of 160 bits
     - transistors, lane
   * - inner eye height, data slicer input
     - >= 35 mV at ss
     - 81.9 mV
     - 86.1 mV
     - 88.5 mV
     - transistors, lane
   * - inner eye width
     - >= 0.30 UI
     - 0.80 UI
     - 0.84 UI
     - 0.80 UI
     - transistors, lane
   * - energy per bit, clock buffers included
     - <= 1.5 pJ/b at tt
     - 0.70 pJ/b
     - 0.55 pJ/b
     - 0.89 pJ/b
     - transistors, lane
   * - input resistance, lowest
     - >= 75 ohm
     - 98.4 ohm
     - 121.1 ohm
     - 77.6 ohm
     - transistors, blocks
   * - input resistance, highest
     - <= 125 ohm
     - 98.8 ohm
     - 121.7 ohm
     - 77.8 ohm
     - transistors, blocks
   * - input resistance spread over codes
     - <= 5 %
     - 0.32 %
     - 0.45 %
     - 0.23 %
     - transistors, blocks
   * - gain range of that spread
     - >= 12 dB
     - 22.2 dB
     - 22.5 dB
     - 23.0 dB
     - transistors, blocks
   * - return loss to 6.25 GHz, minimum gain
     - <= -8 dB
     - -13.9 dB
     - -11.7 dB
     - -13.8 dB
     - transistors, blocks
   * - return loss to 6.25 GHz, maximum gain
     - <= -8 dB
     - -13.9 dB
     - -11.7 dB
     - -13.8 dB
     - transistors, blocks
   * - CTLE boost at 6.25 GHz, top code
     - >= 10 dB at ss
     - 18.1 dB
     - 14.6 dB
     - 18.0 dB
     - transistors, blocks
   * - channel loss at 6.25 GHz
     - >= 16 dB
     - 16.25 dB
     - 16.25 dB
     - 16.25 dB
     - ngspice AC, blocks
   * - weaker aggressor FEXT at 6.25 GHz
     - >= -35 dB
     - -34.68 dB
     - -34.68 dB
     - -34.68 dB
     - ngspice AC, blocks

The slicer offset after trim, the link model, its error-rate estimate and
adaptation time, and the IBIS-AMI agreement are not built yet, so they have no
figure. The lane compares 152 to 160 PRBS7 bits, and a transistor run of that
length proves no error rate.

5. Lane
=======

The lane runs the whole transistor slice with the channel, pads and both
aggressors for 220 UI. Its codes come from a short search on the
transistors' own AC transfer from the driver to the summer output. The CTLE
code with the widest worst-case eye after one tap is taken first. Then the
VGA code is chosen that brings the main cursor nearest 75 mV without passing
it, and the tap is set to cancel the first post-cursor. Each aggressor then
starts at the phase that puts its most equalised crosstalk on the data
sampling instant, found from its own AC transfer swept over 1 UI. The bench
clock is placed at the searched eye centre less the clock-to-sample delay
measured at that corner. The logic will replace this search once it exists.

The table below lists what the search chose and what the lane measured beside
the rows.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - VGA, CTLE, tap codes (tap_sign 0)
     - 3, 15, 9
     - 3, 15, 4
     - 6, 15, 14
   * - searched main cursor at the summer
     - 59.0 mV
     - 66.2 mV
     - 65.7 mV
   * - aggressor start phases
     - 0.475, 0.475 UI
     - 0.503, 0.503 UI
     - 0.481, 0.481 UI
   * - searched crosstalk peak, aggressor 1 / 2
     - 10.2 / 9.9 mV
     - 9.5 / 9.1 mV
     - 12.1 / 11.6 mV
   * - clock-to-sample delay
     - 18.9 ps
     - 23.7 ps
     - 15.3 ps
   * - sampling instant less transistor eye centre
     - -0.025 UI
     - -0.014 UI
     - +0.015 UI
   * - mean differential pad voltage, one PRBS7 period
     - 1.5 mV
     - 1.6 mV
     - 1.3 mV

6. Block Margins
================

The figures below come from the block decks on transistors (``make blocks
CORNER=C``). Setup and hold are the worst over every demux flop and both
divider start phases, with 10 mV and 200 mV slicer inputs.

.. list-table::
   :header-rows: 1

   * - figure
     - plan
     - tt
     - ss
     - ff
   * - demux setup / hold margin
     - >= 25 ps
     - 79.5 / 63.9 ps
     - 78.2 / 59.2 ps
     - 80.8 / 66.1 ps
   * - one-hot UI map errors
     - 0
     - 0
     - 0
     - 0
   * - slicer decision, 10 mV input
     - <= 30 ps at ss
     - 19.4 ps
     - 25.7 ps
     - 15.1 ps
   * - SR latch delay
     - <= 12 ps at ss
     - 7.7 ps
     - 9.8 ps
     - 6.1 ps
   * - DFE tap settling to 90 %
     - <= 18 ps at ss
     - 7.2 ps
     - 8.7 ps
     - 6.5 ps
   * - DFE tap full scale
     - 120 mV
     - 125.5 mV
     - 136.1 mV
     - 101.6 mV
   * - slicer trim range
     - +-120 mV
     - +141 / -143 mV
     - +160 / -163 mV
     - +124 / -125 mV
   * - clock edge at the slicers (20-80 %)
     - 15 ps
     - 7.1 ps
     - 9.3 ps
     - 5.8 ps
   * - clock duty cycle
     - 48 to 52 %
     - 50.4 %
     - 50.4 %
     - 50.4 %
   * - vdd less vbcg
     - >= 0.1 V at ss
     - 0.199 V
     - 0.159 V
     - 0.235 V
   * - common-gate current on a 7-bit run
     - 50 to 150 %
     - 32 to 180 %
     - 31 to 184 %
     - 37 to 172 %
   * - front-end compression at the staging code
     - < 5 %
     - 7.7 %
     - 8.7 %
     - 6.9 %

The last two rows and the tap full scale at ff miss the plan's budgets. They
are not rows of the specification, and the design notes give their causes.

7. Doubled Wire Loads
=====================

Nothing analog is drawn, so every wire load is doubled in place of a layout
(``make wires2`` for the blocks, ``make lane CORNER=C`` with ``--at wscale=2``
through benches/lane.py for the lane). The table below gives each margin at
1x and 2x.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 1x / 2x
     - ss 1x / 2x
     - ff 1x / 2x
   * - return loss, maximum gain
     - -13.9 / -13.5 dB
     - -11.7 / -11.4 dB
     - -13.8 / -13.5 dB
   * - input resistance, lowest / highest
     - 98.4 / 98.8 ohm, unchanged
     - 121.1 / 121.7 ohm, unchanged
     - 77.6 / 77.8 ohm, unchanged
   * - CTLE boost, top code
     - 18.1 / 18.0 dB
     - 14.6 / 14.4 dB
     - 18.0 / 17.9 dB
   * - summer bandwidth
     - 64.6 / 41.3 GHz
     - 51.7 / 33.2 GHz
     - 83.4 / 53.3 GHz
   * - DFE tap settling
     - 7.2 / 9.4 ps
     - 8.7 / 12.7 ps
     - 6.5 / 8.7 ps
   * - slicer decision, 10 mV
     - 19.4 / 22.1 ps
     - 25.7 / 29.5 ps
     - 15.1 / 17.1 ps
   * - SR latch delay
     - 7.7 / 9.8 ps
     - 9.8 / 13.1 ps
     - 6.1 / 7.6 ps
   * - slicer trim range
     - +141 / +119 mV
     - +160 / +135 mV
     - +124 / +104 mV
   * - clock-to-sample delay
     - 18.9 / 19.4 ps
     - 23.7 / 25.4 ps
     - 15.3 / 15.1 ps
   * - demux setup / hold margin
     - 79.5 / 80.8, 63.9 / 57.4 ps
     - 78.2 / 80.4, 59.2 / 49.8 ps
     - 80.8 / 81.4, 66.1 / 61.8 ps
   * - clock edge at the slicers
     - 7.1 / 10.0 ps
     - 9.3 / 13.6 ps
     - 5.8 / 8.0 ps
   * - lane PRBS7 errors
     - 0 of 160 / 0 of 152 bits
     - 0 of 152 / 0 of 152 bits
     - 0 of 160 / 0 of 152 bits
   * - lane inner eye height
     - 81.9 / 81.6 mV
     - 86.1 / 85.4 mV
     - 88.5 / 90.2 mV
   * - lane inner eye width
     - 0.80 / 0.76 UI
     - 0.84 / 0.86 UI
     - 0.80 / 0.80 UI
   * - lane energy per bit
     - 0.70 / 0.72 pJ/b
     - 0.55 / 0.57 pJ/b
     - 0.89 / 0.91 pJ/b

The margins that move most are the summer bandwidth, the SR latch delay at ss
(13.1 ps, over the plan's 12 ps) and the slicer trim range at ff (104 mV, under
the plan's 120 mV). The lane keeps its eye within 2 mV at every corner, because
the search picks codes and the clock phase again at the doubled load.

8. Open Items
=============

The specification's parts below are not built yet, and signoff/pending lists
them with every row that they leave unmet: the slicer offset bench over
mismatch seeds, the SystemVerilog logic with its cocotb bench, reset test and
OpenROAD flow, the bit-by-bit link model with its statistical eye, the
IBIS-AMI view, and the four planted faults. The lane's codes come from the
search of section 5 until the logic finds them on the model.

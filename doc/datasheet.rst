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

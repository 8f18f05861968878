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
any operating point, so the input resistance holds across gain codes. The tap
sees 0.11 of the pad swing, and a bleed at the common gate's drain keeps the
quad and its loads at their level, so every front-end device stays saturated
on a 7-bit run. Two
source-degenerated CTLE stages with switched capacitors follow. Each clock
phase has a current summer with a one-tap direct DFE, whose tap is switched by
the other phase's data latch and whose output common mode is held by a servoed
replica, a data and an error StrongARM slicer, SR latches
and a 1:4 transistor demultiplexer. The slice delivers 8 data and 8 error bits
at 1.5625 GHz. The analog slice is pre-layout, so every analog figure below
comes from schematic netlists with junction areas on every device, 0.15 fF on
every local net and the stated long-net loads. The front-end gain steps by
0.9 dB over 24 dB or more. A bit-by-bit link model
built from the blocks' own simulations at each corner gives the error-rate
estimate, and the SystemVerilog logic, trained beat by beat on that model,
finds the codes that the transistor lane runs with. The logic is routed by the
kit's stock OpenROAD flow, and board teams get an IBIS-AMI view held against
the transistor lane's eye at tt.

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
     - front-end gain, 0 is mute, codes 1 to 31 step by 0.9 dB to the top gain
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

Every device carries the junction area and perimeter of its source and drain
(BSIM-CMG's asej, adej, psej and pdej), written by the two device symbols from
its fins and fingers. The active width is the fin count times the fin pitch,
and each diffusion region is as long as the gate pitch less the gate length.
A device of nf fingers has nf + 1 regions, shared between neighbouring
fingers, with full regions at both ends, so the drain has floor((nf + 1) / 2)
of them and the source floor(nf / 2) + 1. The perimeter of each region counts
all four edges, the gate edges included, because the model card gives the gate
edge no capacitance of its own. The pitches come from the ASAP7 design rule
manual, sections 3.3 (FIN design rules) and 3.4 (GATE design rules).

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - fin pitch
     - 27 nm
     - FIN.S.1
   * - gate pitch, gate length
     - 54 nm, 20 nm
     - GATE.S.1, GATE.W.1
   * - region length
     - 34 nm
     - gate pitch less gate length
   * - region area, per fin
     - 918 nm\ :sup:`2`
     - 27 nm x 34 nm
   * - region perimeter
     - 54 nm per fin + 68 nm
     - 2 x (width + length)
   * - area and sidewall capacitance at zero bias
     - 0.5 fF/um\ :sup:`2`, 0.5 fF/um
     - CJS and CJSWS, BSIM-CMG defaults (the ASAP7 cards set neither)

A 1-fin, 1-finger device thus has 0.061 fF on each junction at zero bias, and
a 16-fin one 0.47 fF.

The bench drives 0.8 Vppd into 100 ohm with 20 ps edges from 50 ohm per leg,
through the project's own coupled channel (16.25 dB at 6.25 GHz, FEXT of
-34.3 dB and -34.7 dB from the two aggressors), 100 nF of coupling per leg and
200 fF of pad per side. Both aggressors carry PRBS7 at other start states, at
+100 and -100 ppm, each starting at the phase that the link model finds worst
at that corner (section 5). No standard's compliance is claimed for the
channel.

4. Results
==========

The table below holds the specification's rows. Every figure comes from the
``signoff run signoff/wickfin.toml`` that ``.ci/run`` made on a clean clone of
3d49577 (the CI run of section 14), at wscale = 1.
Rows marked transistors are ngspice simulations of the schematic netlists, the
channel rows are an ngspice AC analysis of the passive channel subcircuit, and
rows marked model come from the link model built from that corner's own block
simulations. The same figures come from ``make blocks``, ``make lane`` and
``make slicer`` with ``CORNER=C``.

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
     - 0 of 184 bits
     - 0 of 184 bits
     - 0 of 192 bits
     - transistors, lane
   * - inner eye height at the sampling instant (tallest)
     - >= 35 mV at ss
     - 67.0 mV (67.0 mV)
     - 64.5 mV (65.0 mV)
     - 57.5 mV (60.0 mV)
     - transistors, lane
   * - inner eye width
     - >= 0.30 UI
     - 0.83 UI
     - 0.87 UI
     - 0.85 UI
     - transistors, lane
   * - sampling instant less the eye centre
     - within +-0.05 UI
     - 0.001 UI
     - 0.005 UI
     - 0.007 UI
     - transistors, lane
   * - energy per bit, clock buffers included
     - <= 1.5 pJ/b at tt
     - 0.78 pJ/b
     - 0.65 pJ/b
     - 1.05 pJ/b
     - transistors, lane
   * - model against transistors, eye height at the sampling instant
     - <= 20 %
     - 3.6 %
     - 4.7 %
     - 3.4 %
     - model and transistors, lane
   * - input resistance, lowest
     - >= 75 ohm
     - 97.7 ohm
     - 117.6 ohm
     - 77.9 ohm
     - transistors, blocks
   * - input resistance, highest
     - <= 125 ohm
     - 97.7 ohm
     - 117.8 ohm
     - 78.0 ohm
     - transistors, blocks
   * - input resistance at +-0.4 V, lowest
     - >= 75 ohm
     - 97.7 ohm
     - 117.6 ohm
     - 78.0 ohm
     - transistors, blocks
   * - input resistance at +-0.4 V, highest
     - <= 125 ohm
     - 97.8 ohm
     - 117.8 ohm
     - 78.0 ohm
     - transistors, blocks
   * - input resistance spread over the gain range
     - <= 5 %
     - 0.07 %
     - 0.15 %
     - 0.06 %
     - transistors, blocks
   * - gain range of that spread
     - >= 12 dB
     - 24.6 dB
     - 25.3 dB
     - 24.5 dB
     - transistors, blocks
   * - return loss to 6.25 GHz, minimum gain
     - <= -8 dB
     - -14.0 dB
     - -12.0 dB
     - -13.9 dB
     - transistors, blocks
   * - return loss to 6.25 GHz, maximum gain
     - <= -8 dB
     - -13.9 dB
     - -12.0 dB
     - -13.9 dB
     - transistors, blocks
   * - CTLE boost at 6.25 GHz, top code
     - >= 10 dB at ss
     - 18.9 dB
     - 18.6 dB
     - 17.1 dB
     - transistors, blocks
   * - slicer offset after trim, 20 mismatch seeds
     - <= 8 mV
     - 0.83 mV
     - 0.98 mV
     - 0.70 mV
     - transistors, slicer
   * - mismatch seeds
     - >= 20
     - 20
     - 20
     - 20
     - slicer
   * - estimated BER at the sampling instant, aggressors on (stretch)
     - <= 1e-12
     - 1e-18.9
     - 1e-23.3
     - 1e-17.1
     - model, blocks
   * - DFE and gain settled after the CTLE sweep (stretch)
     - <= 10 us
     - 0.33 us
     - 0.82 us
     - 1.07 us
     - model and logic, blocks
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
   * - failed checks of the logic bench
     - 0
     - 1 (reach_beyond, open)
     -
     -
     - logic on the model at tt, logic
   * - logic bench cases
     - >= 4
     - 15
     -
     -
     - logic
   * - outputs unknown after reset, Icarus
     - 0
     - 0
     -
     -
     - logic
   * - IBIS-AMI against transistors, eye height at the sampling instant
     - <= 20 % at tt
     - 1.8 %
     -
     -
     - AMI view and transistors, lane
   * - routing violations of the logic
     - 0
     - 0
     -
     -
     - stock OpenROAD flow, flow
   * - worst setup slack, slow / fast corner, 5 % derate
     - >= 0 ns
     - 0.263 / 0.403 ns
     -
     -
     - OpenSTA on the routed logic, flow
   * - worst hold slack, slow / fast corner, 5 % derate
     - >= 0 ns
     - 0.025 / 0.024 ns
     -
     -
     - OpenSTA on the routed logic, flow

The lane compares 184 to 192 PRBS7 bits, and a transistor run of that length
proves no error rate. The error rate is an estimate of the link model at the
stated noise and jitter of section 6, at the codes that the logic found. The
settling time is counted in model bits, from the end of the CTLE sweep to the
end of ADAPT, in the blocks bench's training at each corner. The logic rows
have no process corner and are listed under tt, where the logic's model is
measured. The IBIS-AMI view is built from the blocks at tt, so its row has
tt alone. The flow's rows have no slice corner, since the flow times its own
slow and fast libraries (section 8).

The design's own rows below are held in CI beside the specification's. The
gain-code settling row is from the frontend deck run alone at each corner
(``python3 benches/blocks.py --only frontend``) after its step was fixed at
codes 16 and 26, since the CI run stepped to the staging code.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - row
     - limit
     - tt
     - ss
     - ff
     - source
   * - largest gain step over the dB-linear span
     - <= 1 dB
     - 0.89 dB
     - 0.89 dB
     - 0.89 dB
     - transistors, frontend
   * - dB-linear gain span ending at code 31
     - >= 24 dB
     - 24.6 dB
     - 25.3 dB
     - 24.5 dB
     - transistors, frontend
   * - common gate above saturation on a 7-bit run
     - >= 0 V
     - 0.092 V
     - 0.031 V
     - 0.137 V
     - transistors, frontend
   * - quad above saturation on a 7-bit run
     - >= 0 V
     - 0.024 V
     - 0.009 V
     - 0.052 V
     - transistors, frontend
   * - common-gate current over bias, lowest
     - >= 0.5
     - 0.64
     - 0.67
     - 0.67
     - transistors, frontend
   * - common-gate current over bias, highest
     - <= 1.5
     - 1.43
     - 1.39
     - 1.39
     - transistors, frontend
   * - front-end compression, staging code
     - <= 5 %
     - 4.6 %
     - 3.9 %
     - 3.6 %
     - transistors, frontend
   * - quad gate settling after a gain-code step
     - <= 3.4 ns
     - 2.20 ns
     - 2.66 ns
     - 1.62 ns
     - transistors, frontend
   * - CTLE1 tail above saturation
     - >= 0.05 V at ss
     - 0.103 V
     - 0.097 V
     - 0.105 V
     - transistors, ctle
   * - CTLE2 tail above saturation
     - >= 0.05 V at ss
     - 0.099 V
     - 0.064 V
     - 0.127 V
     - transistors, ctle
   * - summer tail above saturation
     - >= 0.05 V at ss
     - 0.095 V
     - 0.068 V
     - 0.115 V
     - transistors, blocks
   * - tap DAC above saturation, worst code
     - >= 0.05 V at ss
     - 0.125 V
     - 0.066 V
     - 0.168 V
     - transistors, blocks
   * - summer output common mode, lowest
     - >= 0.47 V
     - 0.500 V
     - 0.477 V
     - 0.521 V
     - transistors, blocks
   * - summer output common mode, highest
     - <= 0.53 V
     - 0.504 V
     - 0.481 V
     - 0.524 V
     - transistors, blocks
   * - DFE loop from the sampling instant
     - <= 80 ps
     - 39.1 ps
     - 50.8 ps
     - 30.4 ps
     - transistors, blocks
   * - largest trim step, doubled wire loads
     - <= 6 mV
     - 3.79 mV
     - 3.65 mV
     - 3.87 mV
     - transistors, slicer
   * - trim step, in the direction the logic's calibration takes
     - >= 0.2 mV
     - 1.58 mV
     - 1.75 mV, first decision (section 10)
     - 1.39 mV
     - transistors, trim
   * - gain above / below the code found
     - >= 6 dB each
     - 11.5 / 13.1 dB
     - 8.7 / 16.6 dB
     - 12.2 / 12.3 dB
     - transistors measured for the model, lane
   * - demux setup / hold margin, both divider start phases, 10 and 200 mV
     - >= 25 ps each
     - 74.4 / 61.9 ps
     - 72.8 / 54.6 ps
     - 76.4 / 65.3 ps
     - transistors, blocks
   * - demux one-hot UI map errors / beats read
     - 0 / >= 18
     - 0 / 18
     - 0 / 18
     - 0 / 18
     - transistors, blocks
   * - summer pulse, largest difference of the model over the transistor peak
     - <= 10 %
     - 3.7 %
     - 3.0 %
     - 3.4 %
     - model and transistors, lane
   * - smallest step over codes 0 to 15
     - >= 0.3 ps at tt
     - 1.10 ps
     -
     -
     - transistors, pi_codes
   * - failed checks of the logic bench but reach_beyond
     - 0
     - 0 of 15 cases
     -
     -
     - logic on the model at tt, logic

5. Lane
=======

The lane runs the whole transistor slice with the channel, pads and both
aggressors for 220 UI, with the time step held at 2 ps or less, on the KLU
solver. The victim sends PRBS7 (x^7 + x^6 + 1) from state 0x7F. The first
aggressor sends PRBS9 (x^9 + x^5 + 1) from 0x0A5 at +100 ppm and the second
PRBS11 (x^11 + x^9 + 1) from 0x59B at -100 ppm, so neither follows the victim
or the other. Before the transient the lane measures every block for the link
model at that corner and trains the logic on that model in Icarus (the logic
bench's case train_at_corner, with no slicer offset), until the logic is
READY. The lane applies every code that the logic holds then: gain, CTLE, tap
and its sign, and the four trims. The bench clock is placed at the centre of
the model's one-tap eye at those codes, less the clock-to-sample delay
measured at that corner with the lane's 15 ps clock edges. Each aggressor
starts at the phase, of 64 in one UI, that puts the most crosstalk on that
sampling instant.

The received words are compared bit for bit with the sent bits. Each clk_word
edge takes the word whose last bit was sampled 6.7 UI earlier, within half a
UI (6.48 to 6.85 UI over the corners in the CI run), and every whole word of
sent bits that the run captures is compared at that offset. A better match at
another offset is printed as a slip and counts as errors. The eye is measured
on both phases' summer outputs, each UI taken from the phase that samples it,
over the bits after the first 12. Its height is taken at the instant the
slicers sample, the clock edge plus the clock-to-sample delay, with the
tallest height over the UI and the peak of the eye printed beside it. The
peak is the phase halfway between the first and the last phase within 5 % of
the tallest height, because the slicers' kickback (section 6) cuts a dip into
the top of the eye and leaves two humps of nearly equal height.

Beside the lane transient, a pulse check runs the same slice with the clocks
held and the tap at 0, sending one isolated one in a stream of zeros. Its
summer output is compared point by point with the model's pulse. After the
transient the model runs the same bits, aggressors and UIs with noise off,
and its eye is measured as the transistor eye is.

The table below lists what the logic found and what the lane measured, from
the CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - gain, CTLE, tap codes (tap_sign 0), logic on the model
     - 16, 13, 5
     - 20, 9, 1
     - 15, 15, 5
   * - trims d0, d1, e0, e1, logic on the model
     - 0, 1, 36, 37
     - 1, 1, 37, 37
     - 0, 0, 36, 36
   * - model bits until READY
     - 150,048
     - 156,384
     - 159,232
   * - main cursor / first post-cursor at the summer, model
     - 51.2 / -12.1 mV
     - 51.0 / -4.6 mV
     - 44.9 / -10.2 mV
   * - aggressor start phases, model
     - 0.531, 0.531 UI
     - 0.484, 0.484 UI
     - 0.516, 0.516 UI
   * - crosstalk peak, aggressor 1 / 2, model
     - 7.9 / 7.6 mV
     - 6.8 / 6.5 mV
     - 7.2 / 6.9 mV
   * - clock-to-sample delay, transistors
     - 26.0 ps
     - 32.3 ps
     - 21.3 ps
   * - bits compared / word latency, transistors
     - 184 / 6.62 UI
     - 184 / 6.85 UI
     - 192 / 6.48 UI
   * - sampling instant less transistor eye centre
     - +0.001 UI
     - +0.005 UI
     - +0.007 UI
   * - mean differential pad voltage, one PRBS7 period
     - 1.5 mV
     - 1.6 mV
     - 1.3 mV
   * - eye height at the sampling instant / tallest, transistors
     - 67.0 / 67.0 mV
     - 64.5 / 65.0 mV
     - 57.5 / 60.0 mV
   * - eye height at the sampling instant / tallest, model
     - 64.5 / 65.0 mV
     - 67.5 / 68.5 mV
     - 59.4 / 61.4 mV
   * - peak of the eye, transistors / model
     - 0.520 / 0.471 UI
     - 0.469 / 0.482 UI
     - 0.500 / 0.502 UI
   * - model eye with both aggressors worst aligned
     - 39.3 mV
     - 37.7 mV
     - 39.2 mV
   * - pulse check, largest difference over the transistor peak
     - 3.7 %
     - 3.0 %
     - 3.4 %

The gain loop holds the median of the decided ones at the error slicers'
target, 36 trim steps above their zero (52 and 49 mV at tt and ff, with the
trim step taken at the summer's own common mode), so the main cursor follows
the trim step of the corner. At ss the trim step in steady clocking is smaller
than the first-decision figure in section 10, so a slice trains its main
cursor below the model's, and the ss codes, eye and error-rate estimate on the
logic's codes are optimistic. The tap is the loop's
last code at READY, within 5 steps of the first post-cursor in every nominal
case of the logic bench.

The eye at ss is shown in doc/eye_model_ss.png, the model's eye (blue) over the
transistor eye (grey) on the same 184 UIs, from the lane run at ss in CI.

6. Link Model
=============

The link model (model/) is built at each corner from that corner's block
simulations and holds no hand-set gain, pole, noise or step. The channel
enters as its coupled RLGC chain, loaded by the measured input impedance at
each gain code. The front end, CTLE1, CTLE2 and the summer enter as their AC
transfers measured with the next stage as load, each followed by its own
measured DC transfer (a Wiener stage), so compression is carried at the
level each block sees. The tap enters with its measured step, delay and
settling, the slicer with its measured trim transfer, and the sampling instant
with the measured clock-to-sample delay.

When the slicer clock rises, the input pairs of the data and error slicers
draw charge from the summer output in proportion to its level, so the output
dips for about 10 ps about the sampling instant. The summer deck measures the
dip on the real summer, slicers and clock buffer at +-79 mV of output, and the
model scales each phase's summer output by it at that phase's sampling
instants, deepening linearly from its onset to its deepest point and then
recovering with the measured time constant. The table below gives the dip at
each corner, timed from the sampling instant, from the blocks bench of the CI
run (transistors).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - depth, fraction of the summer output
     - 9.0 %
     - 6.7 %
     - 11.9 %
   * - onset / deepest / 37 % left, from the sampling instant
     - -9.5 / -6.7 / +3.0 ps
     - -12.0 / -8.2 / +2.6 ps
     - -7.6 / -5.1 / +2.5 ps

The error-rate estimate is taken at the codes that the logic found on the
model at that corner (section 7), at the sampling instant, with the kickback
scaling the signal, ISI and crosstalk there. It convolves the ISI left after the tap, both
aggressors' crosstalk at their worst phase, Gaussian noise and Gaussian jitter
into a statistical eye. The table below gives what it assumes at each corner.
The circuit noise is the output noise of every block at its code, cascaded
through the blocks after it; slicer noise and jitter are the specification's
stated figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - circuit noise at the summer output, rms
     - 2.85 mV
     - 2.38 mV
     - 3.04 mV
   * - total noise with 1 mV rms slicer noise
     - 3.02 mV
     - 2.58 mV
     - 3.20 mV
   * - jitter, tx_rj 0.5 ps and clk_rj 0.3 ps rms
     - 0.58 ps
     - 0.58 ps
     - 0.58 ps
   * - slicer offset, half a trim step
     - 0.72 mV
     - 0.74 mV
     - 0.68 mV
   * - estimated log10 BER at the sampling instant, codes of the logic
     - -18.9
     - -23.3
     - -17.1

The bathtub at ss is shown in doc/bathtub_ss.png. The logic bench finds the
model's reach at its corner: the host trace is lengthened until the model's
estimated error rate, at the codes its own search finds with the main cursor
at the logic's target of 36 trim steps, rises above 1e-12 with the codes
clear of their ends, and the edge is found to 0.1 dB by bisection. The table
below gives the reach at each corner, at tt from the logic bench of the CI run
and at ss and ff from ``make reach-edge`` on the receivers of that run.

.. list-table::
   :header-rows: 1

   * - corner
     - model reach at 1e-12, loss at 6.25 GHz
     - 1 dB inside, logic
     - 1 dB beyond, logic
   * - tt
     - 25.46 dB
     - READY at gain, CTLE and tap 22, 13, 4 (model estimate 1e-10.8 at those codes)
     - READY at 22, 15, 4 (1e-9.4), missed
   * - ss
     - 26.82 dB
     - READY at 28, 11, 6 (1e-13.7)
     - time-out in ADAPT at gain code 28, as required
   * - ff
     - 22.58 dB
     - READY at 20, 15, 1 (1e-12.8)
     - READY at 21, 15, 3 (1e-9.3), missed

The logic judges reach only by its gain ceiling at code 28 (section 7), so a
channel 1 dB beyond the model's reach still trains to READY at tt and ff.
This is open (section 15). At tt the logic's own codes 1 dB inside the reach
give an estimate of 1e-10.8, so the logic's training, not the equaliser's
range, sets the lane's reach there.

7. Logic
========

The logic (rtl/, top wickfin_logic) receives the slice's 8 data and 8 error
bits per clk_word beat, brings the lane up and keeps it adapted. Its input
rank and the 8:32 gearbox run on clk_word. A register divides clk_word by 4
into clk_div4 (390.625 MHz), which clocks everything else and is brought out
as clk_logic for the register bus. rst_n resets the slice's clk_div directly.
The logic asserts its reset at once and releases it through two flops on
clk_word, and every register is reset, so every output is known from the
assertion of rst_n on, while clk_word is stopped. Word bit n is UI n of four
beats, earliest first, through the beat map of section 2.

Bring-up runs through the states below. Each waiting state ends in FAILED
with timeout set and timeout_state naming it when its limit runs out, or at
once when its own check fails. READY holds, with the LMS and the checker
running, until reset or a restart.

.. list-table::
   :header-rows: 1
   :widths: 5 14 53 28

   * - state
     - name
     - action
     - ends
   * - 0
     - RESET
     - codes at reset, front end muted
     - after 16 cycles
   * - 1
     - OFFSET_CAL
     - gain code 0 (mute) and tap 0; each of the four slicers is trimmed for
       an even split of ones and zeros by successive approximation over the
       signed code, 256 samples a trial after 2 words of settling, and the
       final code is compared with the code above it; the error slicers are
       trimmed at their own zero
     - done, or a slicer ending at code 63 or at -64 reading zeros
       (cal_fail), or 1,024 cycles
   * - 2
     - CTLE_SWEEP
     - for each CTLE code 0 to 15: sign-sign LMS for 12 decisions (48 at
       code 0), then with the LMS frozen the error slicers scan the level at
       which half the decided ones lie above (main) and the highest level
       with every decided one above (inner), 4 words a trial; score =
       256 inner / main; the scores are smoothed over neighbouring codes
       (1, 2, 1) and the highest code within 8 of the best smoothed score
       wins; an inner trial passes with one of its ones below the level, so
       that one noisy sample does not set a code's score
     - done, or a best score under 90 (no code opens the eye), or 3,840
       cycles
   * - 3
     - ADAPT
     - LMS from gain 16 and tap 0 at the chosen code
     - both codes quiet over two windows of 8 decisions (each spanning at
       most 2 codes, neither at an end), the gain at code 28 or lower since
       ADAPT began, or 2,048 cycles
   * - 4
     - CHECK
     - the PRBS checker seeds itself from the received bits (never from an
       all-zero seed), locks after 64 clean bits, and must then see 2,048
       clean words (65,536 bits); an error re-seeds it and restarts the count
     - READY, or 2,560 cycles
   * - 5
     - READY
     - LMS and checker running; ready is set
     - reset or restart
   * - 6
     - FAILED
     - timeout set, timeout_state names the state that ended
     - reset or restart

The LMS uses only samples decided as ones. The error slicers sit at the
target level, 36 trim steps above their zero code (about 52 mV at tt). A sample
above it votes the gain down, and votes the tap towards more correction when
the previous decision was a one and less when it was a zero. Votes of whole
words add up until 64 or more samples, then the gain steps by one against
the sign of its sum and the tap by one with the sign of its sum. The tap is kept signed, -63 to 63, and the slice gets
its magnitude and tap_sign = 1 for a positive weight. A gain that needs more
than code 28 leaves under 2.5 dB for drift, so ADAPT then waits for its
time-out: this is the logic's only judgement of reach (section 6).

The ports of wickfin_logic are listed below. The codes go to the slice pins of
the same names.

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - port
     - dir
     - function
   * - clk_word
     - in
     - 1.5625 GHz word clock from the slice
   * - rst_n
     - in
     - asynchronous reset, active low, the slice pin
   * - data0, data1, err0, err1 [3:0]
     - in
     - the slice's data and error bits of one beat
   * - clk_logic
     - out
     - clk_div4, 390.625 MHz, for the register bus
   * - vga_code [4:0], ctle_code [3:0], tap [5:0], tap_sign
     - out
     - front-end gain, CTLE code, DFE tap and its sign
   * - trim_d0, trim_d1, trim_e0, trim_e1 [6:0]
     - out
     - slicer trims, two's complement
   * - word [31:0], word_valid
     - out
     - received data word, bit 0 earliest
   * - reg_write, reg_addr [2:0], reg_wdata [31:0]
     - in
     - register write, sampled on the rising edge of clk_logic
   * - reg_rdata [31:0]
     - out
     - the register at reg_addr, one clk_logic cycle later
   * - ready, timeout, state [2:0]
     - out
     - status

The registers are listed below (word addresses, reset values in brackets).

.. list-table::
   :header-rows: 1
   :widths: 6 12 8 74

   * - addr
     - name
     - access
     - fields
   * - 0
     - CTRL
     - RW
     - [0] PRBS31 checker (0: PRBS7), [1] restart (write 1, reads 0),
       [14:8] target level in trim steps above the error slicers' zero (36)
   * - 1
     - OVERRIDE
     - RW
     - [0] gain, [1] CTLE, [2] tap, [3] trims (0); [12:8] gain code,
       [19:16] CTLE code, [30:24] signed tap; an overridden gain or tap holds
       its LMS loop, a CTLE override skips the sweep, a trim override skips
       calibration
   * - 2
     - CODES
     - RO
     - [4:0] gain, [11:8] CTLE, [21:16] tap, [24] tap_sign, as applied
   * - 3
     - TRIMS
     - RW
     - read: applied trims d0 [6:0], d1 [14:8], e0 [22:16], e1 [30:24];
       write: calibration codes used with OVERRIDE[3], the error slicers
       still at their level above them
   * - 4
     - STATUS
     - RO
     - [2:0] state, [3] ready, [4] timeout, [7:5] timeout_state, [8]
       cal_fail, [9] LMS settled, [10] checker locked, [15:12] chosen CTLE
       code, [23:16] best score, [27:24] failed slicers d0, d1, e0, e1
   * - 5
     - ERRORS
     - RO
     - bit errors since the checker last locked, saturating
   * - 6
     - BITS
     - RO
     - bits compared since the checker last locked, saturating
   * - 7
     - LIMITS
     - RW
     - time-outs in units of 64 clk_logic cycles: [7:0] OFFSET_CAL (16),
       [15:8] CTLE_SWEEP (60), [23:16] ADAPT (32), [31:24] CHECK (40)

The logic bench (``signoff sim signoff/wickfin.toml logic`` or ``make
logic``) measures the blocks at tt itself, builds the link model from them
and drives wickfin_logic in Icarus through cocotb, one beat of the model per
clk_word, every loop closed through the model's slicers, tap and codes. The
bench top makes clk_word from a behavioural divide-by-4 of ck0 that stops
while rst_n is low, as the slice's clk_div does. Each training runs at most
200,000 model bits from its reset, with fixed seeds, and the reset case runs
two. The table below gives every case and its
outcome in the CI run. Slicer offsets are each slicer's own threshold offset
(d0, d1, e0, e1).

.. list-table::
   :header-rows: 1
   :widths: 20 38 20 22

   * - case
     - conditions
     - required end
     - outcome, model bits
   * - nominal
     - 16.25 dB channel, PRBS7, offsets +12, -18, +7, -25 mV
     - READY, zero errors, CTLE eye within 10 % of the best, tap within 5 steps of h1
     - READY, 158,208 bits; gain 17, CTLE 12 (97 % of the best model eye), tap 6
   * - nominal_seed2
     - as nominal, offsets -21, +9, +16, -4 mV, other noise seed
     - as nominal
     - READY, 158,208 bits; gain 18, CTLE 11 (100 % of the best model eye), tap 5
   * - nominal_seed3
     - as nominal, offsets +3, +24, -13, +19 mV, other noise seed
     - as nominal
     - READY, 158,208 bits; gain 16, CTLE 13 (94 % of the best model eye), tap 5
   * - prbs31
     - PRBS31 sent and checked
     - READY, zero errors
     - READY, 155,072 bits; 16, 12, 5
   * - offset_beyond_trim
     - error slicer e1 offset +180 mV, beyond the trim range
     - time-out in OFFSET_CAL naming e1
     - FAILED in OFFSET_CAL, 6,272 bits
   * - beyond_reach
     - host trace 0.60 m, 34.1 dB
     - time-out, never READY
     - FAILED in ADAPT, 145,248 bits
   * - far_beyond_reach
     - host trace 1.00 m, 55.2 dB
     - time-out, never READY
     - FAILED in CTLE_SWEEP, 65,120 bits
   * - reach_inside
     - host trace 0.413 m, 24.46 dB, 1 dB inside the model's 1e-12 reach of 25.46 dB at tt
     - READY, as nominal
     - READY, 150,144 bits; gain 22, CTLE 13 (100 % of the best model eye), tap 4; model estimate 1e-10.8 at these codes
   * - reach_beyond
     - host trace 0.452 m, 26.46 dB, 1 dB beyond the model's reach
     - time-out, never READY
     - missed: READY, 154,496 bits; gain 22, CTLE 15, tap 4; model estimate 1e-9.4 at these codes
   * - driver_stuck
     - driver stuck at zero from the start
     - time-out in CTLE_SWEEP
     - FAILED in CTLE_SWEEP, 129,184 bits
   * - stuck_at_zero
     - slice outputs stuck at zero from CHECK on
     - time-out in CHECK
     - FAILED in CHECK, 164,320 bits
   * - prbs_mismatch
     - PRBS31 sent, PRBS7 checked
     - time-out in CHECK
     - FAILED in CHECK, 166,432 bits
   * - reset_mid_adaptation
     - rst_n low for 20 ns during the CTLE sweep
     - all outputs known and at reset in reset, then READY
     - READY, 160,896 bits
   * - register_override
     - CTLE code 11 written to OVERRIDE before training, then gain held at
       READY
     - sweep skipped, READY with code 11, codes and trims read back
     - READY, 87,424 bits
   * - reset_unknowns
     - rst_n low with clk_word stopped, then 256 clk_word cycles
     - no X or Z on any output, OFFSET_CAL reached
     - 0 unknown bits in 264 samples, OFFSET_CAL reached

The nominal case's codes over time are shown in doc/training_tt.png, from the
logic bench of the CI run: calibration, the sweep of the 16 CTLE codes with
the error slicers' threshold scans, ADAPT and CHECK. The gain rails at code 31
at the lowest CTLE codes, whose DC gain is lowest, and the tap crosses from
positive to negative as the CTLE boost rises. The settling time of the stretch
row is counted in the blocks bench, on the training at each corner: 0.33,
0.82 and 1.07 us at tt, ss and ff (model, bits of the model).

The two reach cases run at ss and ff outside CI (``make reach-edge``, on the
receivers of the CI run); their outcomes are in section 6. The other cases
were last run on the ss and ff models of the release before the repairs, and
at doubled wire loads one nominal seed then missed (section 12).

The logic's unit benches (tests/test_rtl.py and tests/test_rtl_loops.py, run
by ``make test``) check the gearbox bit by bit against the beat map, the PRBS
checker counting exactly the errors put into a known stream and refusing an
all-zero seed, calibration, the LMS signs and convergence, the sweep's
choice and ties, each time-out of the sequencer with short limits, the
register map, lint by Verilator and synthesis by Yosys.

8. Logic Layout
===============

The logic is placed and routed by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform asap7) from one script, flow/run.sh, with
the configuration and constraints beside it in flow/. Synthesis maps to the
slow (SS) library, and placement, the clock trees, timing repair and routing
see the flow's slow and fast corners together. The routed design is then timed
one corner at a time, each in an OpenSTA session of its own with that corner's
NLDM libraries, the routed parasitics and a 5 % derate on cells and nets
(0.95 early, 1.05 late). The bench ``flow`` (``make flow``) prints the router's
violations and the four worst slacks.

8.1 Clocks and Constraints
--------------------------

clk_word (640 ps) enters from the slice's divider. clk_div4 is its divide by
four from the gearbox's counter, and it is declared on a kit buffer after the
counter register, because the flow's tree builder stops on a generated clock
rooted at a register output. That buffer is instantiated only in synthesis
(rtl/clock_buffer.sv stands for it in RTL, flow/clock_buffer.v in the flow).
The flow's own buffer on the clk_logic port is removed before the trees are
built, so that the tree builder does not take it for a finished tree.

clk_logic is a generated clock of clk_div4 on its output port, so the
register bus and the code outputs are timed against the clock as an outside
master sees it leave the port, not as it reaches the registers about 420 ps
into the tree. It is declared once the tree is built, because the tree
builder takes a second clock on clk_div4's root net for an overlap. Before
the tree both clocks are ideal and equal. The flow's repair sessions, which
hold both corners at once, count the same budgets from clk_div4 as it reaches
the clk_logic port, because such a session takes a generated clock's source
delay across the two corners. The sign-off timing, one corner a session,
declares clk_logic, and the flow bench fails on any warning of OpenSTA's
check_setup (an unconstrained endpoint or a port without a delay).

The table below gives the port budgets. The slice inputs count from the mean
arrival of clk_word at its registers, the rest from clk_logic at its port.

.. list-table::
   :header-rows: 1

   * - ports
     - clock
     - input or output delay, max / min
   * - data0, data1, err0, err1
     - clk_word
     - 200 / 40 ps
   * - reg_write, reg_addr, reg_wdata
     - clk_logic
     - 768 / 20 ps
   * - codes, trims, word, word_valid, reg_rdata, ready, timeout, state
     - clk_logic
     - 768 / 0 ps
   * - rst_n
     - clk_logic
     - 0 ps, at most 640 ps to the reset synchroniser, no removal check

The word holding registers load two clk_word edges before clk_div4 rises and
hold for four, and the reset synchroniser releases two edges before the
divider's first rise. Paths from them into clk_div4 therefore carry a
multicycle exception of two word periods for setup, with the hold check two
word periods after the capturing edge.

8.2 Results
-----------

The figures below come from the flow bench of the CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
   * - routing violations
     - 0
     - 0
   * - worst setup slack, slow corner, 5 % derate
     - >= 0 ns
     - 0.263 ns
   * - worst hold slack, slow corner, 5 % derate
     - >= 0 ns
     - 0.025 ns
   * - worst setup slack, fast corner, 5 % derate
     - >= 0 ns
     - 0.403 ns
   * - worst hold slack, fast corner, 5 % derate
     - >= 0 ns
     - 0.024 ns
   * - standard cells, fill excluded
     -
     - 9,285
   * - cell area
     -
     - 1,135 um2
   * - core utilisation
     -
     - 49.4 %

The hold slacks, 24 and 25 ps, are on input ports and on register bus paths
that the flow's repair padded, with the bus timed from clk_logic at its port.
The flow took 13.2 minutes and 35.6 CPU minutes under sign-off in the CI run,
beside the transistor benches. The synthesis and path details of the release
before clk_logic became a clock
(7,920 cells after synthesis, 910 of them flip-flops, the gearbox's load enable
the worst setup path at the slow corner) were not read again. The kit's full-adder cells come in one weak drive
that the resizer cannot change, so the adders are left to ABC, which cleared
166 ps on the error counter for 17 % more cells. doc/layout_logic.png shows
the routed logic, from the flow's routing image of the CI run (flow/run.sh
writes it, ``make layout-png`` copies it).

The flow's ``make lvs`` fails as installed, so the routed netlist is not
compared with the layout by LVS here.

9. IBIS-AMI Model
=================

The receiver is delivered to board and package teams as an IBIS-AMI view in
ami/. ``make ami`` builds it with g++ (C++17, -O2) into build/ami, which then
holds the whole kit: wickfin_rx.ibs, wickfin_rx.ami and the shared library
wickfin_rx_x86_64.so. The library exports AMI_Init, AMI_GetWave and AMI_Close,
and pyibisami 10.1.0 loads, initialises and runs it in the project's tests.

9.1 Pin Model
-------------

The .ibs file describes rxp and rxn as one Input model with a differential
pin pair. It is written by ``make ibis`` (benches/ibis.py) from ngspice
sweeps of the transistor slice with its pads, at tt (typ), ss (min) and ff
(max). Each pin ends in the common-gate termination, so the GND and POWER
clamp tables hold the termination's own DC current from -0.735 V to 1.47 V,
split at the supply so that their sum is the measured current. Behind the
channel's coupling capacitors each pin rests where that current is zero.
C_comp is fitted to the imaginary part of the pin admittance from 1 to
6.25 GHz, with the pad's 200 fF included. No package is modelled, because the
channel model runs to the die pads.

The pin figures below are transistor figures from the ``make ibis`` run that
wrote the committed file.

.. list-table::
   :header-rows: 1

   * - figure
     - tt (typ)
     - ss (min)
     - ff (max)
   * - C_comp
     - 210.8 fF
     - 231.0 fF
     - 190.8 fF
   * - C_comp spread over 1 to 6.25 GHz
     - 0.08 %
     - 0.08 %
     - 0.04 %
   * - termination per leg, slope of the tables at rest
     - 48.9 ohm
     - 58.8 ohm
     - 39.0 ohm
   * - rest voltage
     - 0.027 V
     - 0.030 V
     - 0.027 V

The C_comp line lists its min and max by value, as IBIS requires, so ff's
capacitance stands in the min column. A C Comp Corner line gives each corner's
own value. C_comp moves by 0.013 % and the termination by 0.059 % from gain
code 1 to 31 at tt, and the generator refuses to write the file past 5 %. The
termination's slope at typ stays between 48.9 ohm at rest and 50.7 ohm up to
0.735 V, which the tables hold at DC only. The legs are modelled apart, so the
small coupling between them is not in the view.

The lane at tt compares the committed pin model with its own front end over
every gain code (the resistance at 100 MHz and the capacitance fitted from 1
to 6.25 GHz) and fails when they differ by more than 0.5 %. The file written
before the front end's repair differed by 0.79 % and the committed one by
0.09 % (lane at tt, transistors).

9.2 Receiver Model
------------------

The model is the link model's receiver in C++. Each block (front end, CTLE1,
CTLE2, summer) is its measured transfer at tt followed by its measured DC
curve, and the summer output carries the one-tap DFE with the tap's measured
step, delay and settling. The tables in ami/wickfin_rx_tables.h and the .ami
file are written by ``make ami-tables`` (ami/gen_tables.py) from the blocks
measured at tt and the logic's codes. The lane at tt writes them again from
its own blocks, builds the library from them in its run folder and compares
that library, and it fails when the committed tables differ from its own by
more than 1 %.

AMI_Init is linear. It scales a copy of the impulse it is given so that the
copy's step response peaks at half of tx_swing, the transmitter's swing
(0.8 V peak-to-peak differential into 100 ohm by default, as the lane's driver
sends it, with the channel's DC loss left out), takes each block's gain as the
chord of its DC curve at the level of that copy, and applies those gains to
the given impulse and its aggressors. With adapt true, Init chooses the codes
for the channel it is given by the logic's own criteria: the gain code that
brings the main cursor nearest the logic's target of 36 trim steps, the
highest CTLE code whose inner eye over main cursor lies within 1 % of the
best, as the link model's search does, and the tap that cancels h1. It
reports them as Out parameters. Init places the sampling clock at the centre
of the one-tap eye, as the link model does, and returns the equalised impulse
with the settled tap added as one UI of level one UI after the main cursor, so
h1 is cancelled at the sampling instant. AMI_GetWave runs the whole cascade
with the DC curves, so compression is there alone, and the DFE on its own
decisions, and returns the slicer input and the clock times. Each block's
filter keeps 1 ns of its response ahead of its centre, because the measured
transfers ring ahead of t = 0, so GetWave's output lags its input by 4 ns
(50 UI), which the model returns as the parameter latency.

The model's parameters are listed in the table below.

.. list-table::
   :header-rows: 1

   * - parameter
     - usage
     - range
     - default
     - meaning
   * - adapt
     - In
     - True, False
     - True
     - Init chooses the codes for the channel; False uses the codes below
   * - tx_swing
     - In
     - 0.05 to 2.0 V
     - 0.8 V
     - transmitter swing, peak-to-peak differential into 100 ohm
   * - vga_code
     - In
     - 0 to 31
     - 16
     - front-end gain code with adapt False, 0 mutes the front end
   * - ctle_code
     - In
     - 0 to 15
     - 13
     - code of both CTLE stages with adapt False
   * - tap_code
     - In
     - 0 to 63
     - 5
     - DFE tap with adapt False
   * - tap_sign
     - In
     - 0 or 1
     - 0
     - 0 moves the summer towards the last decision
   * - corner
     - Info
     -
     - tt
     - corner of the block simulations behind the tables
   * - latency
     - Out
     -
     -
     - delay of the GetWave output, s
   * - chosen_vga_code, chosen_ctle_code, chosen_tap_code, chosen_tap_sign
     - Out
     -
     -
     - codes that Init used
   * - Rx_GaussianNoise
     - Info
     -
     - 0.001
     - slicer input noise, V rms, which the model does not add
   * - Ignore_Bits
     - Info
     -
     - 200
     - bits that cover the latency, the channel and the DFE's settling

9.3 Agreement with the Transistors
----------------------------------

The lane bench at tt runs the AMI view, built from its own blocks, on its own
channel and bits. The channel from model/channel.py is loaded at the pads by
the .ibs pin at typ, both aggressors drive it at the lane's phases, and
AMI_GetWave runs at the logic's codes of that run. The AMI eye is measured as
the transistor eye is, on the same UIs, at the AMI model's own sampling
instant (its clock times), which lies within 0.02 UI of the lane's.

The table below compares the three views at tt, from the CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - transistors
     - model
     - AMI
   * - inner eye height at the sampling instant
     - 67.0 mV
     - 64.5 mV
     - 68.2 mV
   * - tallest inner eye height
     - 67.0 mV
     - 65.0 mV
     - 69.8 mV
   * - eye height error against transistors (limit 20 %)
     -
     - 3.6 %
     - 1.8 %
   * - committed tables against this run's blocks (limit 1 %)
     -
     -
     - 0.00 %
   * - committed pin model against this run's front end (limit 0.5 %)
     -
     -
     - 0.09 %

The AMI view has no slicer kickback, which the link model carries (section 6),
so its height at the sampling instant stands above the transistors'. Driven
through pyibis-ami with adapt true, Init chooses gain, CTLE and tap codes of
16, 12 and 5 on the nominal channel from the committed tables, where the link
model's own search on the same receiver chooses 16, 13 and 6 and the logic
trains to 16, 13 and 5 (section 5). The optimum is flat: the model scores
CTLE codes 10 to 13 within 0.7 % of each other, Init scores the linear
cascade at chord gains and sets its levels from tx_swing without the
channel's DC loss (5.2 % high), so code 13 falls 1.14 % below 12 in Init and
0.68 % in the model. At Init's codes the model's eye is 71.5 mV against
75.5 mV at its own (5.3 % lower). test_ami.py holds Init's codes within one
code of the model's choice, its model score within 1 % and its model eye
within 6 % (model and AMI view, no transistor run). On the 8 dB
channel its codes are 11, 11 and 13 and its eye lies within 0.3 % of the link
model's (test_ami.py).

10. Block Margins
=================

The figures below come from the block decks on transistors in the blocks
bench of the CI run (``make blocks CORNER=C`` gives the same). Setup and hold
are the worst over every demux flop and both divider start phases, with 10 mV
and 200 mV slicer inputs. Each latch drives the other phase's summer and its
demux, and each summer drives its real slicers.

.. list-table::
   :header-rows: 1

   * - figure
     - plan
     - tt
     - ss
     - ff
   * - demux setup / hold margin
     - >= 25 ps
     - 74.4 / 61.9 ps
     - 72.8 / 54.6 ps
     - 76.4 / 65.3 ps
   * - one-hot UI map errors
     - 0
     - 0
     - 0
     - 0
   * - slicer decision, 10 mV input, slower polarity, 0.47 V
     - <= 30 ps at ss
     - 28.3 ps
     - 36.5 ps
     - 22.0 ps
   * - SR latch delay, slower polarity, real loads
     - <= 12 ps at ss
     - 11.5 ps
     - 15.3 ps
     - 8.9 ps
   * - DFE tap settling to 90 %
     - <= 18 ps at ss
     - 9.7 ps
     - 12.2 ps
     - 7.7 ps
   * - DFE loop from the sampling instant
     - <= 80 ps (1 UI)
     - 39.1 ps
     - 50.8 ps
     - 30.4 ps
   * - DFE tap full scale / step
     - 120 mV / 2 mV
     - 129.1 / 2.05 mV
     - 129.3 / 2.05 mV
     - 126.8 / 2.01 mV
   * - slicer trim range at 0.47 V / 0.53 V
     - +-120 mV
     - +83 -86 / +101 -105 mV
     - +93 -96 / +112 -116 mV
     - +73 -76 / +89 -92 mV
   * - slicer trim step at 0.47 V / 0.53 V
     - 2 mV
     - 1.30 / 1.58 mV
     - 1.44 / 1.75 mV
     - 1.15 / 1.39 mV
   * - untrimmed slicer offset, worst of 20 seeds
     -
     - 22.1 mV
     - 23.8 mV
     - 21.3 mV
   * - CTLE two-stage DC gain / output common mode
     -
     - -3.9 dB / 0.496 V
     - -4.3 dB / 0.470 V
     - -3.6 dB / 0.520 V
   * - CTLE1 / CTLE2 tail above saturation
     - >= 50 mV at ss
     - 0.103 / 0.099 V
     - 0.097 / 0.064 V
     - 0.105 / 0.127 V
   * - summer output common mode over tap codes
     - 0.47 to 0.53 V
     - 0.500 to 0.504 V
     - 0.477 to 0.481 V
     - 0.521 to 0.524 V
   * - summer tail / tap DAC above saturation
     - >= 50 mV at ss
     - 0.095 / 0.125 V
     - 0.068 / 0.066 V
     - 0.115 / 0.168 V
   * - summer gain / bandwidth
     -
     - 0.54 dB / 50.1 GHz
     - -0.31 dB / 42.3 GHz
     - 0.91 dB / 60.8 GHz
   * - front-end top gain / code 1
     - about -2.5 dB
     - -2.48 / -27.1 dB
     - -3.24 / -28.5 dB
     - -2.00 / -26.5 dB
   * - clock edge at the slicers
     - 15 ps
     - 7.3 ps
     - 9.9 ps
     - 6.0 ps
   * - clock duty cycle
     - 48 to 52 %
     - 50.4 %
     - 50.5 %
     - 50.4 %
   * - vdd less vbcg
     - >= 0.1 V at ss
     - 0.369 V
     - 0.328 V
     - 0.402 V
   * - common-gate current on a 7-bit run
     - 50 to 150 %
     - 0.64 to 1.43
     - 0.67 to 1.39
     - 0.67 to 1.39
   * - front-end compression at the staging code
     - < 5 %
     - 4.6 %
     - 3.9 %
     - 3.6 %
   * - common gate / quad above saturation on the run
     - > 0
     - 0.092 / 0.024 V
     - 0.031 / 0.009 V
     - 0.137 / 0.052 V
   * - common-gate / replica drain voltage
     - equal
     - 0.242 / 0.237 V
     - 0.202 / 0.198 V
     - 0.278 / 0.271 V
   * - quad gate settling after a gain-code step
     - <= 3.4 ns
     - 2.20 ns
     - 2.66 ns
     - 1.62 ns

The untrimmed offset comes from the slicer bench (``make slicer``), whose
mismatch draws delvtrand for every StrongARM device with 30 mV divided by the
square root of its fin count times fingers. The gain-code settling row is from
the frontend deck run alone after its step was fixed at codes 16 and 26. The
slicer decision and the SR
latch delay at ss miss the plan's budgets of 30 ps and 12 ps, now that the
latch drives the other phase's real tap pair and demux and every device has
its junctions. They are not rows of the specification, and the DFE loop that
they belong to keeps its margin in the row dfe_loop. The slicer's trim range
falls short of +-120 mV at 0.47 V of input common mode. The design notes give
the causes. The trim step and range are read on the first decision after the
operating point, and at ss the step in steady clocking is smaller.

A step of 2 interpolator codes, the largest the clock recovery will make, moves
one slicer clock edge by 2.5 ps, so the DFE loop must close within 77.5 ps in
that half period. At ss the loop takes 50.8 ps in the CI run and 62.0 ps with
doubled wire loads (section 12, from the release run), which leaves 26.7 ps
and 15.5 ps. Both figures come from the bench's clock source, because the
lane is not yet clocked through the interpolator.

11. Crossed Corners
===================

Each block deck was run once outside CI at the crossings that the
specification's ranges allow: slow devices cold (ss at -5 C), fast devices hot
at the lowest supply (ff at 0.665 V and 85 C), and the passives against the
devices (ss with rscale 0.8 and cscale 0.9, ff with rscale 1.2 and cscale 1.1).
Two rows failed there on an earlier cut of the design and were mended: the
gain range (0 dB at the fast hot crossing and at slow devices with low
resistors, because the top gain codes left saturation) and the CTLE boost
(9.1 dB at slow devices with low resistors, because the CTLE tails fell into
triode). Both cases stay in CI as rows on short benches. The figures below come
from that CI run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - crossing
     - figure
   * - gain range, every step <= 1 dB
     - >= 12 dB
     - ff, 0.665 V, 85 C
     - 25.5 dB (largest step 0.89 dB)
   * - gain range, every step <= 1 dB
     - >= 12 dB
     - ss, rscale 0.8, cscale 0.9
     - 26.3 dB (largest step 0.98 dB)
   * - CTLE boost, top code
     - >= 10 dB
     - ss, rscale 0.8, cscale 0.9
     - 13.3 dB

The other crossings were not run again after the junction areas and the
repairs of the front end, the CTLE, the summer and the slicer load. The block
decks were run once at the two crossings that once failed, outside CI, while
those blocks were repaired (``python3 benches/blocks.py --only frontend`` and
``--only ctle`` with ``--at``). At the fast hot crossing every front-end
device stays saturated on the 7-bit run. With slow devices and low resistors
the common gate keeps 3 mV above its saturation voltage on the run, and
CTLE2's tail keeps 22 mV in the CI run, under the 50 mV that the tails hold at
ss itself.

12. Doubled Wire Loads
======================

Nothing analog is drawn, so every wire load is doubled in place of a layout.
``make -j4 wires2`` reruns the blocks bench (with the logic trained on each
corner's model), the slicer bench with all 20 seeds, the lane and the logic
bench at wscale = 2. The table below gives each margin at 1x, from the CI
run, and at 2x, from ``make wires2``, as 1x / 2x, both from the release before
the eye was taken at the sampling instant, the model carried the slicers'
kickback and the clock-to-sample deck took the lane's clock edges. They were
not run again for this release, so the eye figures here are tallest heights
and the lane and logic rows carry the older aggressors and codes. The blocks bench at ff and
2x ran again (``python3 benches/blocks.py --corner ff --at wscale=2``) after
the slicer's trim search gained its fallback (design notes). Every figure is
from transistors unless it names the model or the logic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 1x / 2x
     - ss 1x / 2x
     - ff 1x / 2x
   * - return loss, maximum gain
     - -13.9 dB / -13.6 dB
     - -12.0 dB / -11.7 dB
     - -13.9 dB / -13.6 dB
   * - input resistance, lowest / highest
     - 97.7 / 97.7 ohm, unchanged
     - 117.6 / 117.8 ohm, unchanged
     - 77.9 / 78.0 ohm, unchanged
   * - input resistance at +-0.4 V, lowest / highest
     - 97.7 / 97.8 ohm, unchanged
     - 117.6 / 117.8 ohm, unchanged
     - 78.0 / 78.0 ohm, unchanged
   * - input resistance spread
     - 0.07 %, unchanged
     - 0.15 %, unchanged
     - 0.06 %, unchanged
   * - gain range, largest gain step
     - 24.6 dB, 0.89 dB, unchanged
     - 25.3 dB, 0.89 dB, unchanged
     - 24.5 dB, 0.89 dB, unchanged
   * - CTLE boost, top code
     - 18.9 dB / 18.7 dB
     - 18.6 dB / 18.4 dB
     - 17.1 dB / 17.0 dB
   * - summer bandwidth
     - 50.1 GHz / 35.2 GHz
     - 42.3 GHz / 29.6 GHz
     - 60.8 GHz / 43.1 GHz
   * - DFE tap settling
     - 9.6 ps / 12.0 ps
     - 12.2 ps / 15.3 ps
     - 7.7 ps / 9.4 ps
   * - slicer decision, 10 mV, slower polarity and end
     - 28.3 ps / 29.6 ps
     - 36.5 ps / 37.7 ps
     - 22.0 ps / 23.1 ps
   * - SR latch delay, slower polarity
     - 11.5 ps / 15.6 ps
     - 15.3 ps / 21.2 ps
     - 8.9 ps / 11.8 ps
   * - clock-to-q / clock-to-sample
     - 53.7 / 24.3 ps / 62.0 / 26.8 ps
     - 68.8 / 30.2 ps / 80.4 / 33.8 ps
     - 42.4 / 19.7 ps / 48.4 / 21.5 ps
   * - DFE loop from the sampling instant
     - 39.0 ps / 47.2 ps
     - 50.8 ps / 62.0 ps
     - 30.4 ps / 36.4 ps
   * - slicer trim range (model's end)
     - +101 -105 mV / +84 -87 mV
     - +112 -116 mV / +93 -96 mV
     - +89 -92 mV / +73 -76 mV
   * - slicer trim step, mean (model's end)
     - 1.58 mV / 1.34 mV
     - 1.75 mV / 1.48 mV, first decision (section 10)
     - 1.39 mV / 1.18 mV
   * - slicer offset after trim, 20 seeds
     - 0.83 mV / 0.89 mV
     - 0.98 mV / 1.36 mV
     - 0.70 mV / 1.05 mV
   * - demux setup / hold margin
     - 74.4, 61.9 ps / 77.2, 55.1 ps
     - 72.8, 54.6 ps / 77.2, 44.7 ps
     - 76.4, 65.3 ps / 78.4, 60.6 ps
   * - clock edge at the slicers
     - 7.3 ps / 10.4 ps
     - 9.9 ps / 14.2 ps
     - 6.0 ps / 8.3 ps
   * - summer output common mode, lowest / highest
     - 0.500 / 0.504 V, unchanged
     - 0.477 / 0.481 V, unchanged
     - 0.521 / 0.524 V, unchanged
   * - logic's codes, gain, CTLE, tap (sign 0)
     - 18, 11, 3 / 17, 10, 1
     - 22, 8, 0 / 21, 7, 1
     - 16, 15, 5 / 15, 15, 2
   * - logic's trims d0, d1, e0, e1
     - 0, 1, 36, 37 / 0, 0, 36, 36
     - 1, 1, 37, 37 / 0, 0, 36, 36
     - 0, 0, 36, 36 / 0, 0, 35, 36
   * - settling after the CTLE sweep, blocks, model
     - 0.50 us / 0.25 us
     - 0.25 us, unchanged
     - 0.74 us / 0.50 us
   * - lane PRBS7 errors
     - 0 of 152, unchanged
     - 0 of 152, unchanged
     - 0 of 160 / 0 of 152
   * - lane inner eye height
     - 78.6 mV / 64.5 mV
     - 76.6 mV / 62.5 mV
     - 72.3 mV / 63.5 mV
   * - lane inner eye width
     - 0.88 UI / 0.89 UI
     - 0.88 UI, unchanged
     - 0.85 UI / 0.90 UI
   * - lane energy per bit
     - 0.78 pJ/b / 0.80 pJ/b
     - 0.65 pJ/b / 0.66 pJ/b
     - 1.05 pJ/b / 1.07 pJ/b
   * - model against transistors, eye height
     - 1.2 % / 1.6 %
     - 5.8 % / 7.5 %
     - 2.0 % / 1.1 %
   * - pulse check
     - 3.6 % / 3.4 %
     - 2.8 % / 3.0 %
     - 3.4 % / 3.3 %
   * - main cursor at the summer, model
     - 54.6 mV / 45.4 mV
     - 56.4 mV / 46.2 mV
     - 49.5 mV / 44.4 mV
   * - gain above / below the code found
     - 9.8, 14.9 dB / 10.6, 14.0 dB
     - 7.0, 18.2 dB / 7.9, 17.4 dB
     - 11.3, 13.2 dB / 12.2, 12.3 dB
   * - estimated log10 BER, model
     - -25.4 / -22.4
     - -33.4 / -29.9
     - -21.1 / -15.7

The lane stays error-free at every corner at 2x, because the model measures
the blocks again at the doubled load and the logic trains on it. The DFE loop
from the sampling instant takes 62.0 ps of the 80 ps UI at ss with doubled
wires, so 18 ps remain. The margins that move most are the summer bandwidth
and tap settling, the SR latch delay and the demux hold margin at ss. The
logic bench at 2x (tt model, all 13 cases, ``make wires2-logic``) ends with
one failed check and no unknown output. In case nominal_seed2 the CTLE sweep
chose code 8, whose model eye of 54.2 mV is under 90 % of the best code's
65.7 mV. The case stays in the bench as a listed miss, since the bench at 2x
is outside CI, and the same case at 1x on the tt model of the lane run chose
code 12 at 92 % of the best.

13. Phase Interpolator
======================

The phase interpolator turns four phases of a 6.25 GHz reference (ckq0,
ckq90, ckq180, ckq270) into the slicer clocks at the phase set by pi_code.
Code 0 puts ckp on ckq0, each code adds 1.25 ps, and the 128 codes turn once
round the 160 ps period. code[6:5] select a quadrant, and code[4:0] set 32
units between the two phase buses, decoded inside the leaf, so a code step
moves one unit. A quadrant changes only where the bus whose phase is swapped
carries no weight. Two identical halves make ckp and ckn, the ckn half from
the opposite phases, so no inverter skews one clock against the other. Each
bus is driven by a 4-fin tristate from its reference pin, which is both the
quadrant switch and the slowing stage. The units of each half ramp a 67.5 fF
mixing node, held at the threshold of a 16/12-fin inverter by 2.5 kohm. The
first 28 units in thermometer order have one fin a device and the last four
two, because with equal units the mixing node crosses after the later bus
edge once three quarters of the weight sit on it, and the last eight steps of
each quadrant fell to 0.7 to 0.9 ps. Every unit select carries 4 fF.

The logic's pi_code is retimed in pi_retime, eight master-slave flops
clocked on the falling edge of clk_word, half a word from the edge that
launches the code, so that the bits' skew never reaches the interpolator. The
eighth flop holds code6 xor code5, the in-phase bus select, which the
interpolator takes as select_i beside the seven code bits. Decoded inside the
interpolator from two flops that do not switch at exactly one instant, it
made a runt at the wrap and at 63 to 64 that shortened a slicer clock pulse
to 57.9 ps. The interpolator decodes only the retimed code. Neither leaf is in
the lane yet, whose slicer clocks still come from the bench.

Both cells are drawn in xschem from small leaves in xschem/interp/, instanced
as arrays. The table below gives each leaf with its transistors and where it
is used. The interpolator holds 934 transistors and the bank 140, 1,074 in all.

.. list-table::
   :header-rows: 1

   * - leaf
     - transistors
     - instances
   * - pi_decoder, of pi_nor2, pi_nor3, pi_nand2, pi_nand3, pi_aoi21, pi_oai21, pi_mux and pi_inv1
     - 110
     - 1, the column lines and the row decode
   * - pi_unit_select (pi_aoi21, 4 fF, pi_inv1)
     - 8
     - 32, four rows of eight
   * - pi_bus_driver, 4-fin tristate
     - 4
     - 4 a half
   * - pi_mix_unit / pi_mix_unit2, 1-fin / 2-fin unit
     - 8
     - 28 / 4 a half
   * - pi_output, mixing node and output stage
     - 4
     - 1 a half
   * - pi_inv1, code complements and select_i_b
     - 2
     - 8
   * - pi_flop, master-slave flop of the bank
     - 16
     - 8

The ports of the two leaves are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - leaf
     - direction
     - function
   * - ckq0, ckq90, ckq180, ckq270
     - phase_interp
     - in
     - reference phases, 6.25 GHz, rail to rail
   * - code6 to code0
     - phase_interp
     - in
     - retimed pi_code
   * - select_i
     - phase_interp
     - in
     - retimed code6 xor code5, in-phase bus on ckq180 (ckq0 for ckn) when high
   * - ckp, ckn
     - phase_interp
     - out
     - slicer clocks into the ck0 and ck180 clock buffers
   * - d6 to d0
     - pi_retime
     - in
     - pi_code from the logic
   * - ck
     - pi_retime
     - in
     - clk_word from the divider, sampled on its falling edge
   * - q6 to q0, select_i
     - pi_retime
     - out
     - retimed code and in-phase select to phase_interp
   * - vdd, vss
     - both
     - supply
     - 0.70 V

The pi bench runs the interpolator in the slice's loads at every corner of
sign-off: the four phases from 50 ohm sources with 15 ps edges, ckp and ckn
into the two clock buffers, each driving its data and error slicers with
their latches and the divider. One sweep steps every code, two periods a
code, in eight decks, with the bank clocked by a bench clock whose sample
follows the code's phase. Each code's phase is taken from the ck0 edge 400 to
440 ps after its sample, and the half period from the ck180 edge before it,
both of which ramp on the new code and cross ahead of the next. Four more
decks step the code by 1 and by 2, up and down, across each quadrant boundary
and the wrap, with the code bits skewed by +-30 ps at the bank's input and
the bank on the divider's own clk_word. A short probe deck for each finds
where that word clock rises at the corner, and the bits are launched 100 ps
after its rises. The figures below are from transistors, in `make pi` runs
of the committed design at each corner, equal to the pi bench of the
clean-clone sign-off run of that design to the last digit.

The figures at each corner are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - smallest step
     - >= 0.3 ps
     - 0.95 ps (code 123)
     - 0.93 ps (code 0)
     - 0.79 ps (code 91)
   * - largest step
     - <= 2.5 ps
     - 1.89 ps (code 60)
     - 2.27 ps (code 124)
     - 1.73 ps (code 92)
   * - INL, end-point line over the turn
     - <= 4 ps
     - 1.55 ps (code 124)
     - 2.85 ps (code 20)
     - 1.99 ps (code 49)
   * - ck180 edge against half a period after ck0's
     - <= 2.5 ps
     - 0.13 ps (code 65)
     - 1.08 ps (code 113)
     - 0.14 ps (code 1)
   * - shortest slicer clock pulse, boundaries 32 / 64 / 96 / wrap
     - >= 60 ps
     - 75.0 / 75.9 / 77.0 / 75.9 ps
     - 56.0 / 57.7 / 58.5 / 57.8 ps
     - 77.7 / 77.4 / 77.9 / 77.5 ps
   * - interpolator / retiming bank power
     - <= 1.5 mW at tt
     - 598 / 19 uW
     - 400 / 17 uW
     - 847 / 22 uW

The delay and INL over the turn are plotted in pi_transfer.png. At ss the
slicer clocks are high for 99.3 ps of the 160 ps period, so the low pulses
miss the 60 ps row there by up to 4.0 ps. With 32 equal units the same output
stage gave 65.8 ps at ss. The heavier last units were taken for the INL,
which was 3.87 ps at tt with equal units, the earlier output stage and the
earlier sweep window, and the shorter pulse at ss came with them. Its cause in
the output stage has not been traced. One corner of the bench takes about 50 CPU minutes in sixteen
decks, four at a time. The first design's sweep decks at tt, run again with
the largest time step at 3 ps in place of 1 ps, took 2.3 times less time and
moved every figure by 0.05 ps or less, so the bench runs at 3 ps.

The column-line fault (tests/faults/pi_unit_shared_column.patch, units 12 and
13 on one column line, so one code adds no unit) is a fault of sign-off aimed
at the row pi_step_min_first_codes of the short bench pi_codes, which runs
the sweep deck of codes 0 to 15 alone at tt (``python3 benches/pi.py --codes
0:15``). Clean, its smallest step is 1.10 ps at tt, 0.93 ps at ss and 1.09 ps
at ff. On a patched copy at tt it gives 2.43 and 0.0014 ps at codes 12 and 13
(transistors, about 2.4 CPU minutes a run).

.. image:: pi_transfer.png

14. Cost of Sign-off
====================

Sign-off is budgeted like power. ``.ci/run`` builds the netlists, the channel
and the AMI kit, runs the unit tests and then ``signoff run``, which starts
eight bench runs at once in the order of the rows and runs the faults after
them. The flow alone runs at nice 0, its router on four threads in a session
of its own. The lane and the slicer run at nice 5, since the lane's model
decks, training and transient are the longest chain, and the longer
simulation benches at nice 15 beside them. So the router's threads come first
whether or not the kernel weighs each session as one group. Every bench
prints its own CPU minutes (``cpu_minutes``, its user and system time with
every process it waited for), and the cost rows hold each at about twice its
largest run, so report.json carries the cost of every bench at every corner.

The clean-clone run of .ci/run on 3d49577, with HOME empty and nothing else
on the 8 cores, took 34.1 minutes and 219 CPU minutes (its user and system
time, 12,943 and 211 s): 1.8 minutes for the build and the unit tests, 26.5
for the rows and 5.8 for the faults. The table below gives each bench's CPU
minutes at each corner in that run (rows cost_flow to cost_ctle in
report.json), its longest run there and in the clean-clone run of 6432f07,
the same benches at the same priorities with the kernel's session groups off
(sched_autogroup_enabled = 0; 33.7 minutes and 213 CPU minutes in all), and
its time-out. Every row figure in the run of 3d49577's report.json appears in
this datasheet at the precision printed here, and each was the same in the
run of 6432f07.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU minutes, tt / ss / ff
     - longest run, groups on / off
     - time-out
   * - flow (no corner)
     - 35.6
     - 13.2 / 12.4 min
     - 45 min
   * - lane
     - 13.2 / 12.7 / 13.7
     - 14.1 / 13.1 min
     - 29 min
   * - blocks
     - 9.2 / 8.9 / 9.4
     - 16.9 / 15.9 min
     - 39 min
   * - pi
     - 25.0 / 24.1 / 27.4
     - 12.7 / 12.8 min
     - 35 min
   * - slicer
     - 5.3 / 4.9 / 5.2
     - 5.8 / 5.2 min
     - 12 min
   * - logic (model at tt)
     - 7.5
     - 6.2 / 5.5 min
     - 19 min
   * - pi_codes (tt)
     - 1.8
     - 3.2 / 3.4 min
     - 8 min
   * - trim
     - 0.6 / 0.6 / 1.0
     - 2.2 / 1.9 min
     - 5 min
   * - frontend, and the two crossed corners
     - 0.4 / 0.4 / 0.4, and 0.4 (ss, low passives), 0.4 (ff, 85 C, 0.665 V)
     - 1.4 / 1.3 min
     - 4 min
   * - ctle (ss and its crossed corner)
     - 0.06, 0.06
     - 0.1 / 0.1 min
     - 1 min

Each time-out is about twice the bench's longest run in these runs and in two
runs of the same circuits at the earlier priorities (design notes), and the
flow's twice the 22 minutes at which the CI machine once stopped it. The
lane's time-out was raised from 27 to 29 minutes after the run of 3d49577, in
which the lane, now at nice 5, took 14.1 minutes; every other bench finished
within half of its time-out in both runs. Without the session groups and at
the earlier priorities, the flow took 18.5 minutes (design notes).

The benches' own CPU minutes add up to 208 for the rows. Every fault runs on a
short bench at one corner or as its own short test, and each is caught by
value, as the table below gives from the same run.

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
     - figure with the fault
     - run
   * - quad_drain_swap
     - gain_law_span_typical, frontend deck at tt
     - 5.66 dB (at least 24)
     - 0.3 CPU minutes, 17 s
   * - trim_caps_swapped
     - trim_direction_typical, trim deck at tt
     - -1.58 mV a code (at least 0.2)
     - 1.4 CPU minutes, 82 s
   * - pi_unit_shared_column
     - pi_step_min_first_codes, pi_codes at tt
     - 0.0014 ps (at least 0.3)
     - 1.4 CPU minutes, 83 s
   * - lms_tap_sign
     - the LMS unit bench (tests/test_rtl_loops.py)
     - tap went away from h1 (0 to -54.5 for h1 +12 mV)
     - 2 s
   * - timing_without_tree
     - benches/flow_tree.py, the logic to its clock tree, timed at fast
     - hold slack -0.022 ns (+0.022 ns clean)
     - 3.0 CPU minutes, 176 s, and as long again on the clean copy

15. Open Items
==============

The row pi_min_pulse and the interpolator's part in the lane stand in
signoff/pending, and CI runs without the release bars. The interpolator meets
its step, INL, half-period and power rows at every corner in the pi bench
(section 13), and its shortest slicer clock pulse at ss is 56.0 ps against
60 ps. The lane is not yet clocked through the interpolator, since rx_slice
still takes ck0 and ck180 from the bench, so the lane's energy does not yet
count the interpolator's 598 uW at tt (about 0.05 pJ/b). A lane transient at
tt with the interpolator and its bank in place of the bench clocks ran in
1,235 s against 606 s without them, both alone on a quiet machine, so the
clocked lane doubles the longest transient of CI. The model does not yet take
the interpolator's measured phase.

The row logic_bench stands open with one failure. A channel 1 dB beyond the
model's 1e-12 reach trains to READY at tt and ff (at ss it times out in ADAPT), because the logic judges
reach only by its gain ceiling. A gain ceiling of 23 separated the two reach
cases at tt alone, and margin runs of 13 trim steps in CHECK separated them
only within the noise of a 32,768-bit run and failed the nominal training at
tt, so both were taken out. Every other case of the bench, reach_inside
among them, is held by the row logic_but_reach_beyond.

CI took 34.1 minutes and 219 CPU minutes on 8 cores, within its budget of 45
minutes and 300 CPU minutes (section 14) and over the specification's
30-minute aim. The peak of the model's eye lies 0.049 UI from the transistors' at
tt, over the 0.03 UI aimed for (0.014 and 0.002 UI at ss and ff).

The short lane runs prove no error rate: the rates above are estimates of the
link model at its stated noise and jitter. The AMI view has no slicer
kickback. The slicer offset bench loads its latch with 6 fF in place of the
real summer and demux, because the offset is taken before the latch acts and
the real loads would take its run time to about four times. The front-end
deck's measurements of the input resistance at signal level and of the
gain-code settling have no test on a circuit with a known answer. The routed
logic is not checked by LVS, because the flow's ``make lvs`` fails as
installed.

.. ----------------------------------------------------------------------------
.. design_review.rst        plan review findings and their coverage
.. ----------------------------------------------------------------------------

=====================
Wickfin Design Review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
Each finding is listed with its failing case, its severity, the fix taken into
the plan and the test or run that covers it. R9 comes from a second reading of
the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Front-end bias. With the common gate on the pad, 1/gm must equal a
       termination of about 80 ohm at 2.5 mA, so vbcg lands above the 0.665 V
       rail at ss and the stage cannot stay linear on 7-bit runs.
     - blocks the lane
     - Tapped termination (R_s about 30 ohm to a tap, R_t about 40 ohm to
       vss) with the common gate on the tap, which sees 0.4 of the pad swing.
     - benches/frontend.sp at tt, ss and ff in the blocks bench
       (vbcg_headroom_v, cg_current_ratio_min/max, compression_pct). The
       headroom holds (0.159 V at ss). The current ratio (31 to 184 %) and
       the compression at the staging code (8.7 % at ss) still miss at
       +-0.2 V per leg, see the design notes.
   * - R2
     - Divider reset deadlock. A logic register drove the divider reset, but
       the logic is clocked by that divider, so the reset never released.
     - blocks the lane in the product
     - rst_n is a slice pin that resets clk_div directly. The logic leaves
       reset through a two-flop synchroniser on clk_word.
     - rx_slice.sp wires rst_n to clk_div. In the logic bench (bench logic,
       row logic_reset) the bench top makes clk_word from a behavioural
       divide-by-4 of ck0 that stops while rst_n is low: case reset_unknowns
       counts every X or Z on every output of wickfin_logic in reset and for
       256 clk_word cycles after it and checks that the sequencer reaches
       OFFSET_CAL; case reset_mid_adaptation resets during the CTLE sweep and
       trains again to READY.
   * - R3
     - Demux capture race. With every demux clock taken from ck0, the phase-0
       first level captured while its latch output was still moving at ss.
     - blocks the lane at a corner
     - The phase-0 demux clock is retimed on ck180, so each first level
       captures about 1 UI after its latch output changes.
     - benches/demux.sp in the blocks bench at every corner, held by the
       design rows demux_setup and demux_hold (25 ps), demux_map and
       demux_beats; make wires2 at doubled wire loads
   * - R4
     - Sampling phase. The bench clock sat at the model eye centre with no
       clock path, so clk_buf and the slicer aperture sampled 0.2 to 0.45 UI
       late.
     - blocks the lane
     - The blocks bench measures the clock-to-sample delay at each corner and
       the lane places the clock at the eye centre less that delay.
     - benches/clk_to_sample.sp (clk_to_sample_ps); the lane prints
       sample_offset_ui, its distance from the transistor eye centre
   * - R5
     - Word bit map. data0[k] at word bit 4k left bits empty, so the PRBS
       checker could not lock and the LMS paired the wrong cursor.
     - breaks the logic bench and the tap
     - One UI map (j = 0 to 7 per beat) shared by the demux, the driver of
       the logic bench, the gearbox and the lane comparison.
     - benches/demux.sp one-hot check against the map (map_errors); the lane
       compares bits through the same map. The gearbox unit test checks every
       bit of the map (tests/test_rtl.py), the logic bench drives the logic
       beat by beat through it, and the lms unit test converges the tap to a
       known h1 with an h2 beside it (tests/test_rtl_loops.py). In the logic
       bench the nominal cases check the tap against the model's h1.
   * - R6
     - Coupling capacitors charged at t = 0. A pattern starting on a one
       stored 0.8 V across the 100 nF capacitors for the whole run.
     - breaks lane_prbs_tt
     - Both driver legs start at the common mode and the pattern begins 1 UI
       later.
     - the lane prints pad_mean_mv over the compared bits; lane_prbs_tt
   * - R7
     - Input resistance window. With 1/gm tracking the resistors, Rin near
       120 ohm at ss left 4.2 % to the 125 ohm limit, inside the 5 % spread.
     - degrades a margin
     - Rin centred at 99 ohm at tt, 2.5 % for code spread and 2.5 % for loop
       tracking.
     - rin_low, rin_high and rin_variation from benches/frontend.sp at every
       corner; 2x wire loads by signoff sim --at wscale=2
   * - R8
     - Beyond reach ends in READY. A channel a few dB beyond reach still
       locks the PRBS7 checker, and stuck-low slicers lock on the zero seed.
     - breaks the time-out requirement
     - CHECK passes only on zero errors over 65,536 bits after lock, the
       checker refuses an all-zero seed, CTLE_SWEEP sets timeout when no
       code opens the eye. ADAPT ends only with the gain at code 28 or lower,
       so a channel that needs the last 2.5 dB of gain times out there.
     - logic bench cases beyond_reach (34.1 dB, model estimate 1e-6.6) and
       far_beyond_reach (55.2 dB, 1e-0.9): time-out, READY never reached,
       STATUS names the state; stuck_at_zero (stuck from CHECK on) and
       driver_stuck (stuck from the start); prbs_check unit cases with a
       stuck-at-zero stream
   * - R9
     - Aggressor phase. The aggressors drift only 0.02 UI over a 200 UI run,
       so their fixed start phases can miss the phase that puts peak
       crosstalk on the sampling instant, and the eye rows read optimistic.
     - degrades a margin
     - At each corner the link model sweeps each aggressor's start phase over
       1 UI (64 phases) on the measured blocks and the lane starts each at
       the phase that puts the most equalised crosstalk on the data sampling
       instant.
     - the lane prints aggressor1_phase_ui, aggressor2_phase_ui and the
       crosstalk peaks (model_crosstalk1_mv, model_crosstalk2_mv);
       tests/test_model.py (worst phase with unequal peaks in either order)

2. Review of the First Lane
===========================

The first transistor lane was read from its block and lane logs at tt, ss and
ff. The findings below were fixed at their cause with no limit eased. Each
covering row named here is a row of signoff/wickfin.toml, run by
``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - Gain law. The binary gain DAC drove the steering quad along its tanh,
       so codes 1 to 4 stepped by 6.0, 3.5 and 2.5 dB while codes 16 to 31
       spanned 0.8 dB. At the lane's code one step moved the main cursor by
       25 to 40 %, which a sign-sign gain loop would dither by.
     - degrades a margin
     - The gain DAC is a tapped resistor string with a transmission-gate
       tree, its taps set for 0.9 dB steps, fed by a current that is PTAT
       over R so that the steering voltage tracks n VT and the resistors drop
       out. Every step is at most 0.90 dB over 25.4 to 25.9 dB at tt, ss, ff
       and the four crossed corners.
     - rows gain_step and gain_law_span (bench frontend, every corner),
       gain_range_fast_hot_low, gain_range_passives_slow; the blocks bench
       prints every code's gain
   * - R11
     - Gain staging. The gain needed on the 16 dB channel sat 12.5 dB below
       the top code at tt, 13.8 dB at ss and 7.8 dB at ff, because the CTLE's
       fixed tails met the +-20 % resistor spread (DC gain -2.74 dB at tt,
       +0.85 dB at ss).
     - degrades a margin
     - The CTLE tails come from a replica loop that holds 0.325 vdd across
       one load resistor, so gain and common mode follow the resistors
       (two-stage DC gain within 0.2 dB over tt, ss and ff). Half of the
       summer reference tracks the same way. With the 25 dB law the code
       found leaves more than 6 dB of gain above and below it at every
       corner.
     - rows gain_headroom_above and gain_headroom_below (lane, every corner);
       model/reach.py for the channel loss that the ranges cover
   * - R12
     - The stretch rows ber_estimate and adaptation_settle printed no figure
       and were missing from signoff/pending.
     - cosmetic
     - ber_estimate now prints blocks.ber_log10. adaptation_settle stays on
       signoff/pending under a project key, because signoff refuses a
       pending row under a stretch row, which never fails.
     - .ci/run prints signoff/pending
   * - R13
     - The datasheet gave aggressor start phases of 0.37 and 0.71 UI while
       the lane started each at its searched phase.
     - cosmetic
     - Every figure in the datasheet names the run that made it and is taken
       from that run's log.
     - reading of doc/datasheet.rst against the CI logs
   * - R14
     - Trim step at the sign carry. With doubled wires the step from trim
       code -1 to 0 was 11 mV, so a ones-density search could leave a
       residual near the whole step, above the 8 mV limit.
     - blocks slicer_offset at 2x wires
     - The two top trim bits are split into equal cells with their own plate
       wires, so every bit loses weight to its wire in the same proportion.
       The largest step is under 5 mV at 2x and 3.4 mV at 1x at every
       corner. The trim search also compares the final code with its
       neighbour and keeps the nearer.
     - row trim_step_doubled_wires and slicer_offset (bench slicer, every
       corner); tests/test_trim.py
   * - R15
     - Agreement hidden by a small-signal check. A model of AC transfers
       checked against the whole slice's AC transfer agrees with itself
       while the blocks compress and the slicers kick back.
     - blocks model_agreement
     - Each block enters the model as its loaded AC transfer followed by its
       own measured DC curve (a Wiener stage), so compression is carried at
       the level each block sees. The model's pulse is checked against a
       transient pulse through the transistor chain at the lane's codes, and
       the agreement eye is taken with noise off on exactly the UIs of the
       transistor eye.
     - row model_agreement (lane, every corner); the lane prints
       pulse_error_pct beside it; tests/test_model.py. The IBIS-AMI model
       runs the same Wiener stages from the blocks at tt and is held to the
       transistor eye by row ami_agreement (lane at tt); tests/test_ami.py
   * - R16
     - A circuit fault that the model absorbs. A slip that the block
       measurements carry into both the model and the transistors leaves the
       agreement row unmoved, and the model's other rows are stretch rows.
     - blocks the fault requirement
     - The logic bench measures the blocks at tt itself, the slicer's trim
       transfer (zero, step with its sign, range) among them, and trains the
       logic on that model. A reversed trim then reaches the logic, whose
       calibration walks to an end of the range and times out.
     - fault trim_caps_swapped (every StrongARM trim capacitor on the other
       internal node), caught at tt by row trim_direction_typical on the
       slicer deck that gives the model its trim transfer (-1.58 mV a code).
       The logic bench's calibration timed out on it when the fault was
       aimed there, and that run is no longer part of sign-off;
       tests/test_receiver_meas.py keeps a reversed trim's sign
   * - R17
     - CTLE sweep decided by gain dither. The gain sits on either of two codes
       1 to 1.5 dB apart when the sweep scores a code, while the top CTLE
       codes differ by 0.4 to 0.7 dB, so a score in millivolts can prefer
       code 12 over 15.
     - degrades a margin, makes logic_bench flaky
     - The score is the inner eye over the main cursor from one threshold
       scan of the error slicers (both found by successive approximation),
       so it does not scale with the gain. The scores are smoothed over
       neighbouring codes, since the scan noise on one code is as large as
       the difference between the good codes, and ties within 8 of 256 go
       to the higher code.
     - ctle_sweep unit cases (a score that rises with the gain but not with
       the code does not move the choice; equal scores give the higher
       code); logic bench cases nominal, nominal_seed2 and nominal_seed3,
       each checking that the chosen code's model eye is within 10 % of the
       best

3. Review of the Release
========================

The release was read again against its netlists and the logs of a sign-off
run on a clean clone. The findings below concern the conditions under which
the circuits were simulated, and each was repaired at its cause with no limit
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - No junction area on any device. The symbols wrote l, nfin and nf
       only, so BSIM-CMG's asej, adej, psej and pdej stayed at zero and no
       drain or source had junction capacitance. Added at tt, they moved
       clock-to-q from 41.7 to about 50 ps and the summer bandwidth from 63
       to 48 GHz.
     - every speed margin optimistic
     - Both device symbols write the junction area and perimeter of source
       and drain from the fin pitch (27 nm), the diffusion between gates
       (34 nm), the fins and the fingers, with regions shared between
       fingers (datasheet section 3). Every row was closed again at tt, ss
       and ff and at doubled wire loads.
     - tests/test_junctions.py (every device of every leaf netlist against
       the geometry); every bench at every corner in the sign-off run;
       make wires2
   * - R19
     - Front end at ss on a 7-bit run: common gate 2.3 mV out of
       saturation, quad 85 mV in triode, common-gate current 31 to 184 % of
       its bias, compression 8.2 % at the staging code.
     - degrades a margin
     - The tap moved to 0.11 of the pad swing (43.5 and 8 ohm) and 1/gm of
       the common gate to twice the tap resistor, so the common gate carries
       a third of the pad current at 3.4 mA. A PMOS bleed at its drain takes
       0.63 of that current, so the quad and its loads keep the output
       common mode. The quad runs at 0.5 uA per fin. The front-end bench
       prints the input resistance at signal level, the chord from the rest
       point to +0.4 V and to -0.4 V differential, over the gain range.
     - rows frontend_saturated_cg, frontend_saturated_quad,
       frontend_cg_current_low, frontend_cg_current_high,
       frontend_compression (bench frontend, every corner); rin_large_low
       and rin_large_high (bench blocks, every corner)
   * - R20
     - Common mode fell stage by stage at ss: CTLE2's tail at 0.132 V
       against 0.107 V of saturation voltage, the summer's tail at 0.089 V
       against 0.171 V, and the summer's output common mode from 0.430 V
       (ss) to 0.563 V (ff), while the slicers were characterised at 0.50 V.
     - degrades a margin
     - CTLE tails of 46 replica units drop about 0.29 vdd, so CTLE2's input
       sits at 0.50 V. The summer holds its output common mode with a
       replica of its loads and tail, servoed to a reference that moves by
       half of vdd, and its off DAC bits dump into both loads, so the load
       current does not move with the tap code. The slicer figures are
       taken at 0.47 V and 0.53 V, the ends of the summer's window, and the
       worse end is reported.
     - CTLE and summer decks print every tail's margin (ctle1_tail_margin_v,
       ctle2_tail_margin_v, summer_tail_margin_v, summer_dac_margin_v) and
       summer_out_cm_v with its range over the tap codes; rows
       tail_headroom_ctle1, tail_headroom_ctle2, tail_headroom_summer and
       tail_headroom_summer_dac (ss), summer_common_mode_low and
       summer_common_mode_high (every corner); slicer and offset benches at
       both ends (bench slicer, every corner)
   * - R21
     - The constant-gm replica ran at 0.392 V of drain voltage against the
       common gate's 0.179 V, so Rin at ss was 121.8 ohm, 2.6 % from 125.
     - degrades a margin
     - The replica's drain is held by a replica of the quad, gated from a
       copy of vgp made by the same resistor string, so replica and common
       gate sit within 7 mV of each other at every corner. The front-end
       bench prints both drain voltages.
     - row rin_high_slow_margin (120 ohm at ss, bench frontend); rin_high
   * - R24
     - The gain code reached the quad through five levels of 1-fin
       transmission gates into 1 pF, with the nmos halves off at ss, so a
       code step took tens of ns while the gain loop steps every 10.24 ns
       (64 decided ones at about 16 a word of 2.56 ns).
     - degrades a margin
     - Transmission gates of 24 to 96 fins, a 0.25 pF bypass and the
       resistor string at eight times its current. The front-end bench steps
       the gain code from 16 to the staging code and back and times each
       quad gate to within 10 % of its step.
     - row gain_code_settling (3.4 ns, a third of the update interval, bench
       frontend, every corner)
   * - R22
     - The DFE loop was measured with too light a load: the slicer and
       clock-to-sample benches loaded the latch with 16 tap fins and 4 fF,
       while in the lane it drives the other phase's 64-fin tap pair, the
       demux and 7 fF. The slower decision polarity (28.5 ps at ss) was not
       the one reported.
     - degrades a margin
     - Both benches load the latch with a real dfe_summer at tap code 63
       (the heavier load) on its own bias block, a real demux_1to4 and the
       stated wires, and report the slower polarity of decision and
       clock-to-q with both printed beside. The blocks bench adds the
       summer's tap settling and holds the sum within one UI.
     - row dfe_loop (bench blocks, every corner); make wires2 for ss at
       doubled wire loads
   * - R23
     - Block benches loaded their blocks with ideal stand-ins: 16-fin pairs
       on ideal sinks after the CTLE and the summer, a 16-fin pair for
       CTLE1's 320-fin input, an ideal source on the tap pair's tail, and
       pin models of the error slicer, error demux and tap pair in the demux
       bench.
     - degrades a margin
     - Each block bench loads its block with the real next cell: the front
       end with CTLE1 and CTLE2, CTLE2 with both summers, each summer with
       its data and error StrongARMs, their latches and a real clock buffer,
       the latches with the other phase's summer and a demux, and the
       divider with both demuxes of each phase. The slicer offset bench
       still loads its latch with 6 fF, because the offset is a threshold
       taken before the latch acts and the real loads would take its run
       time to about four times.
     - benches/frontend.sp, ctle.sp, summer.sp, slicer.sp, clk_to_sample.sp
       and demux.sp, read for stand-ins

4. Review of the Release Figures
================================

The release's figures were read again against the logs and raw files of a
sign-off run on a clean clone, and the AMI library was driven through
pyibis-ami. The findings below concern what each figure measures. Each was
repaired at its cause with no limit eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - The eye height was the best of 256 phases in the UI. At the instant
       the slicers sample (clock edge plus clock-to-sample delay) the
       transistor eye was 6 to 10 % lower, its tallest phase lay about
       0.1 UI earlier, and the model's error there was 5 to 9 % where the
       printed one was 1 to 3 %.
     - degrades trust
     - The lane takes eye_height_mv and model_eye_error_pct at the sampling
       instant and prints the tallest height and its phase beside them. The
       cause of the gap was kickback: when the slicer clock rises, the input
       pairs of both slicers draw charge from the summer output in
       proportion to its level, so the output dips by 6.7 to 11.9 % of its level,
       deepest 5 to 8 ps before the sampling instant. The summer deck now
       measures the dip and its timing on the real summer, slicers and
       clock buffer, and the link model applies it to each phase's summer
       at that phase's instants. The clock-to-sample and summer decks take
       the lane's 15 ps clock edges, which had put the lane's sampling
       instant 1.75 ps late. The top of the height-against-phase curve has
       two humps about the dip, within 2 mV of each other, so its peak is
       taken halfway between the first and the last phase within 5 % of the
       tallest height.
     - lane figures eye_height_mv, model_eye_error_pct and
       model_peak_distance_ui at tt, ss and ff (0.049, 0.014 and 0.002 UI
       in the CI run, so tt misses the 0.03 UI aimed for); tests test_lane.py
       (synthetic run with a dip at the sampling instant), test_model.py
       (kickback at each phase's instants), test_measure.py
   * - R26
     - The aggressors were PRBS7 from 0x35 and 0x4A, whose states XOR to the
       victim's 0x7F, so the second aggressor was the first XOR the victim,
       and both started at one phase.
     - degrades trust
     - The aggressors run PRBS9 (x^9 + x^5 + 1) from 0x0A5 at +100 ppm and
       PRBS11 (x^11 + x^9 + 1) from 0x59B at -100 ppm against the victim's
       PRBS7, each at the phase of its own largest crosstalk peak on the
       model. The lane prints the model's eye with both aggressors at their
       worst alignment beside the eye rows.
     - lane deck and figure model_eye_worst_aggressors_mv; test_bitlink.py
       (each aggressor's bits at its own period and rate)
   * - R27
     - The AMI library was built from committed tables that an earlier make
       target wrote, so a change to the blocks did not move
       ami_eye_error_pct.
     - degrades trust
     - The lane at tt writes the tables from its own block measurements,
       builds the library from them in its run folder and compares that
       library's eye. It prints the largest difference between the committed
       tables and its own and fails above 1 %.
     - lane at tt, figures ami_eye_error_pct and ami_tables_difference_pct;
       test_ami.py (a kit from a given receiver, a corrupted header)
   * - R28
     - The lane accepted any alignment of the received bits and compared 152
       to 160 of the 184 to 192 bits available. lane.analyse had no test.
     - cosmetic
     - Each clk_word edge takes the word whose last bit was sampled
       6.7 +- 0.5 UI earlier (6.48, 6.62 and 6.85 UI at ff, tt and ss in the
       CI run), every whole word of sent bits is compared at that offset, and a
       better match at another offset is printed as word_slip_ui and counts
       as errors.
     - test_lane.py on a synthetic run with known errors, latency, eye,
       slip and supply current, and a garbled run
   * - R29
     - The register bus and the code outputs were timed from clk_div4's
       arrival at the registers, about 420 ps into the routed tree, while
       clk_logic leaves the tree's root about 170 ps earlier, so an outside
       master's hold check was about 140 ps optimistic. The timing report's
       own warnings (clk_logic unconstrained, no output delay on it, no input
       delay on rst_n) passed silently.
     - breaks a flow row if constrained honestly
     - clk_logic is a generated clock on its port, and the budgets of the
       register bus, the codes and rst_n count from it. The flow's hold
       repair buffers the bus (bus hold -91.7 ps slow and -42.4 ps fast on
       the release route before repair). The flow bench fails on any
       check_setup warning, naming the pins.
     - rows flow_hold_slow and flow_hold_fast with clk_logic as a clock;
       test_flow.py (an unconstrained endpoint, missing input and output
       delays and the release's own three warnings each fail)
   * - R30
     - The logic bench never ran at the edge of reach: its channels were
       16 dB and 7 and 28 dB beyond the model's reach, so a gain ceiling a
       few codes lower would have passed every case.
     - degrades trust
     - The bench finds the model's 1e-12 reach at its corner, at the logic's
       own main-cursor target and to 0.1 dB, and runs reach_inside (1 dB
       inside, must reach READY and pass a nominal case's checks) and
       reach_beyond (1 dB beyond, must time out). reach_beyond trains to
       READY at tt and ff (on the models of the CI run), because the logic judges reach only by its
       gain ceiling. It stands as a listed miss after three attempts (a
       ceiling of 23, and margin runs of 13 trim steps in CHECK, which failed
       the nominal training at tt). The CTLE sweep's inner trial now passes
       with one sample below the level, so one noisy sample does not set a
       code's score.
     - logic bench at tt in CI (logic_bench, open; reach_inside held by
       logic_but_reach_beyond); make reach-edge at ss and ff;
       test_reach_edge.py
   * - R31
     - AMI_Init was not linear: it returned an impulse of area 0.029 for an
       input of area 1.0 and 0.8, and 0.196 per unit for 0.1 and 0.01,
       because each block's gain was taken at the level of the impulse it
       received.
     - wrong results in other tools
     - Init scales a copy of the impulse so that its step response peaks at
       half of tx_swing (0.8 V peak-to-peak differential by default, as the
       lane's driver sends), takes each block's chord gain on that copy and
       applies the fixed gains to the given impulse. Compression stays in
       GetWave.
     - test_ami.py (the impulse scaled by 1, 0.8, 0.1 and 0.01 through
       pyibis-ami, output area per unit input equal to 1e-6; a known chord
       gain at three swings)
   * - R32
     - The AMI view did not adapt: its codes were fixed inputs trained on the
       16 dB channel at tt, and Init left the DFE out.
     - degrades trust
     - With adapt (default True), Init chooses the gain code for the logic's
       main-cursor target, the CTLE code by the score of the model's
       CTLE choice and the tap that cancels h1, and reports them as Out
       parameters. Its returned impulse carries the settled tap as one UI of
       level one UI after the main cursor, so h1 is cancelled at the
       sampling instant. GetWave runs the DFE on its own decisions.
     - test_ami.py (codes on the nominal and 8 dB channels; on the 8 dB
       channel the AMI eye within 2 % of the link model's)

5. Review of the Clock-Recovery Plan
====================================

The clock-recovery plan (architecture section 10) was reviewed before any of
its design work by a reviewer who had no part in it, given the
specification, the whole plan and the transistor pulse of the release's
lane. Five faults were found, and the plan was changed for each. Only the
phase interpolator and its retiming bank are built so far, so the loop's
findings are open until the loop exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - At the start codes (gain 16, tap 0, a low CTLE code) almost every
       decided one lies under the target, so every phase vote is -1 and a
       word's vote sum can only be -1, 0 or +1, while 300 ppm slides the
       sample by 1 UI every 267 ns.
     - blocks the loop
     - The loop state adapts the gain first at a middle CTLE code, and votes
       count only while a quarter to three quarters of the decided ones lie
       above the threshold in use.
     - open: acquisition from the reset codes at -300 and +300 ppm, once the
       loop is built
   * - R34
     - After the CTLE the precursor is 0.5 to 2.2 mV at the eye centre and
       under 0.6 mV for 10 to 60 ps before it, so a detector that drives the
       precursor less the residual to zero has fixed points over 35 ps,
       along which the tap follows h1 and the main cursor drops by up to
       7 dB.
     - blocks the loop
     - The detector locks where the precursor less the residual equals a
       signed register level that defaults to the tap, with the error
       slicers at target plus and minus that level on alternate words, and
       the centring step scans it.
     - open: the model's vote curve at each corner and the logic bench's
       cases, once the loop is built
   * - R35
     - pi_code leaves the logic as binary with no bound between its bits, so
       a step such as 63 to 64 or 127 to 0 passes through codes 40 or 80 ps
       away, which gives a runt slicer clock, a bad sample or a double
       divider toggle.
     - bit errors
     - pi_code is retimed in the slice by pi_retime, clocked from the word
       clock that the divider makes from the interpolator's own output, on
       its falling edge, half a word from the edge that launches the code. The
       interpolator decodes only the retimed code, and the in-phase bus
       select (code6 xor code5) is formed ahead of the bank and retimed with
       it.
     - row pi_min_pulse in sign-off (pi bench, code steps of 1 and 2 both
       ways across each quadrant boundary and the wrap, bits skewed by
       +-30 ps at the bank's input): 75.0 and 77.4 ps at tt and ff, no pulse
       lost at any corner. Open: 56.0 ps at ss, where the clocks are high
       for 99.3 of 160 ps (the pi bench of the clean-clone sign-off run)
   * - R36
     - Clock-recovery cases that start from reset cost 150,000 to 170,000
       model bits of bring-up each, and the pi bench's transient over 128
       codes is twice the lane's.
     - breaks the CI budget
     - Clock-recovery cases will start from trained codes. The pi bench
       splits its sweep over eight decks, runs each boundary's code steps in
       a deck of its own and takes its largest time step at 3 ps.
     - the pi bench in sign-off at every corner, about 50 CPU minutes a
       corner in sixteen decks; the CI time of that run is in the design
       notes. The clock-recovery cases are open until the loop is built
   * - R37
     - At 500 ppm the step reaches 3 codes, a far end that stops drives the
       frequency register to its rail, a 2-code step shortens one clock
       period by 2.5 ps, and READY never drops.
     - degrades a margin
     - The frequency register is clamped at +-480 ppm, so the code moves by
       at most 2 a word. The DFE loop's budget counts the 2.5 ps step, and
       READY will drop on a lost lock.
     - DFE loop with a 2-code step in the datasheet's block margins (62.0
       of 77.5 ps at ss with doubled wires); the far-end-stops cases are
       open until the loop is built

The review also found that the lane's centring row had loosened the
earlier 0.05 UI to 0.1 UI. The locked row sampling_centred holds 0.05 UI.

6. Review of the Interpolator and the Figure Repairs
====================================================

The interpolator's first cut, its bench and the figure repairs were read as
they stood on main, with a clean-clone sign-off run, by reviewers who had no
part in the work. Each finding below was checked against the code, the notes
or the run before it was kept. R38, R45 and R48 are closed here. R39 to R44
belong to the interpolator's redrawing and R47 to the lane clocked through
it, and R46 waits for the loop, since both change the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R38
     - A clean-clone CI run took 76.2 minutes and 523 CPU minutes on 8
       cores, against a 120-minute cut-off. The column-line fault reran the
       pi bench at three corners, the layout fault rerouted the logic, the
       two logic faults reran the logic bench with its model decks, the
       model decks ran 500-point noise on every code nine times, three decks
       judged no row, and the load stood near 30.
     - blocks every later stage
     - Every fault runs on a short bench at one corner or as its own short
       test. The model decks run noise on 50 points and measure 25 of the 32
       gain codes, with one interpolated code checked at every run. The
       demux margins and the lane's pulse check became design rows, and the
       slicer's map at the corner's own wires left. Each bench prints its CPU
       minutes, and the router runs on four threads ahead of the
       simulation benches, which run at nice 5 (lane, slicer) and 15.
     - the clean-clone .ci/run of 3d49577: 34.1 minutes and 219 CPU
       minutes on 8 cores (33.7 and 213 for 6432f07 with the kernel's session
       groups off), and the five faults caught by value on short
       benches (datasheet section 14); rows cost_flow to cost_ctle hold each
       bench's CPU minutes
   * - R39
     - At ss the slicer clocks are high for 97 to 111 ps of the 160 ps
       period, so a 2-code step leaves 56.0 ps and the steady low pulse in
       mid-quadrant is about 50 ps. The phase buses' 4/4-fin drivers are the
       one unbalanced clock stage.
     - blocks pi_min_pulse
     - The mechanism is confirmed on one ss deck before the fix is chosen,
       and the duty cycle is held within 47 to 53 % at every corner and code.
     - open: duty rows on the pi bench with the interpolator redrawn
   * - R40
     - The bank samples on every clk_word fall, four times per code update,
       while nothing bounds pi_code's arrival, so a 63 to 64 step can load
       127 for one word.
     - bit errors or a divider slip
     - One sample per update, marked by pi_load, with the code at the pins
       0.1 to 1.0 ns after its clk_div4 edge.
     - open: the pi bench's code-step decks launched at the budget's edges,
       and the flow's rows once the logic drives the code
   * - R41
     - Each sweep code's window holds one edge, so the settled check is
       always zero, and steps of 0.5 and 2.4 ps pass where codes held longer
       give 1.22 and 1.23 ps.
     - passes a broken circuit
     - Boundary and row-change codes held for two edges, failing beyond
       0.2 ps.
     - open: pi bench with the interpolator redrawn
   * - R42
     - Pulses are counted at mid-supply crossings in the code-step decks
       only, so a notch passes, and the duty cycle is never printed over the
       turn.
     - passes a broken circuit
     - Fail on any local extremum between 20 and 80 % of the supply, and
       print the duty cycle and the pulse extremes over the whole sweep.
     - open: pi bench with the interpolator redrawn
   * - R43
     - The largest step at ss is 2.27 ps, so a 2-code step moves an edge by
       4.5 ps, not the 2.5 ps in the DFE budget.
     - degrades a margin
     - The DFE budget at ss with doubled wires counts the measured 2-code
       step.
     - open: datasheet section 10 with the interpolator redrawn
   * - R44
     - The interpolator and its bank are 1,074 devices written by a
       generator on a grid of labels, and they would double the lane's
       transient.
     - breaks the CI budget
     - Hand-drawn leaves instanced as bus arrays, 600 devices or fewer.
     - Leaves drawn by hand in xschem/interp/, the same 1,074 devices
       (design notes); open: 600 devices or fewer and the lane's time
   * - R45
     - logic_off_reach_edge left out both reach cases while logic_bench
       stood open, so nothing held reach_inside.
     - hides a regression
     - The row logic_but_reach_beyond leaves out reach_beyond alone.
     - row logic_but_reach_beyond in sign-off: 0 of 15 cases failed in the
       CI run of 3071941, reach_inside reached READY at 24.46 dB (gain 22,
       CTLE 13, tap 4); reach_beyond stays in signoff/pending
   * - R46
     - The cases 1 dB inside and beyond the model's reach train to the same
       gain code and differ by about 1.5 mV of eye, which no gain ceiling
       and no 32,768-bit run separates.
     - breaks the time-out requirement at the edge
     - A margin check in CHECK decided by a table from the model's
       histograms, training within 0.5 dB of the model's reach, jitter and
       kickback in the bit model.
     - open until the loop changes the sequencer; reach_beyond stays in
       signoff/pending
   * - R47
     - The model's eye peak lies 0.049 UI from the transistors' at tt,
       against 0.03 UI, and no row records it.
     - degrades trust
     - A design row at 0.03 UI at every corner, and the model's timing
       mended at its cause.
     - open: the lane clocked through the interpolator
   * - R48
     - The AMI view's Init picks CTLE 12 where the link model and the logic
       pick 13, and a test pins the 12 under a comment giving 13. The .ibs
       file predates the front end's repair (98.4 against 97.7 ohm).
     - degrades trust
     - The difference is stated in the datasheet with its size and held by
       a test against the model's choice on the committed receiver. The pin
       model is regenerated, and the lane at tt compares it with its own
       front end.
     - tests/test_ami.py (Init's codes within one code of the model's
       choice, its model score within 1 % and its model eye within 6 %; 16,
       12, 5 against 16, 13, 6, 71.5 against 75.5 mV, stated in datasheet
       section 9); the lane at tt fails above 0.5 % between the pin model
       and its own front end, 0.09 % in the CI run of 3071941

7. Review of the Changed Plan
=============================

The changes to the plan that answer R38 to R48 were reviewed by one reviewer
with no part in them, by reading and small arithmetic. Five faults were
found, and the plan was fixed for each. Each stays open until the part it
concerns is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R49
     - At +300 ppm with 0.5 UIpp at 10 MHz, a loop of 1 code per update
       tolerates 0.40 UIpp at 5 updates of latency and 0.30 at 8, under the
       locked jtol_10mhz row.
     - blocks a locked row
     - At most 4 updates from the slicer to the interpolator, the loop's
       model swept at the built latency before the logic is written, and an
       integral gain of at most 2 ppm per update.
     - open: jtol rows and the loop's model sweep
   * - R50
     - On a snapshot of the loop's code the sampling instant lies more than
       0.05 UI from the lock point for 21 to 59 % of updates.
     - a met row fails by chance
     - The lane runs at the mean of pi_code over the last 2 us before READY.
     - open: sampling_centred with the loop
   * - R51
     - A 7-bit interpolator does not fit in 500 devices as drawn, and a
       segmented decoder switches several units at a coarse carry, which no
       code-step deck crossed.
     - blocks the device budget, hides a pulse fault
     - A budget of 600 devices, with code-step decks across a coarse carry
       in an even and an odd quadrant.
     - open: device count and pi bench with the interpolator redrawn
   * - R52
     - The slice cannot tell which clk_word fall ends an update.
     - blocks R40
     - pi_load, launched with pi_code on the same clk_div4 edge.
     - open: pi bench code-step decks and the flow's rows with the loop
   * - R53
     - The cost of sign-off left out decks that the plan requires and
       priced the pi bench low, so the total came to 390 to 450 CPU
       minutes.
     - breaks the CI budget
     - The blocks bench runs no interpolator deck, the logic bench measures
       every fourth code, and each bench prints its CPU minutes.
     - CPU minutes of every bench in report.json (datasheet section 14)

8. Findings on the Datasheet
============================

The finding below concerns what a datasheet figure measures. It was raised
outside the reviews and stays open until a row holds the trim step in steady
clocking.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The trim step is read on the first decision after the operating point
       and is smaller in steady clocking at ss.
     - degrades trust
     - Sections 5 and 10 of the datasheet say so.
     - open: no row holds the step

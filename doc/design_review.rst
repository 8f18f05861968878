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
     - rx_slice.sp wires rst_n to clk_div. The logic and its reset test are
       not built yet (signoff/pending).
   * - R3
     - Demux capture race. With every demux clock taken from ck0, the phase-0
       first level captured while its latch output was still moving at ss.
     - blocks the lane at a corner
     - The phase-0 demux clock is retimed on ck180, so each first level
       captures about 1 UI after its latch output changes.
     - benches/demux.sp capture margins in the blocks bench at every corner;
       make demux-margins for ss and ff at 1x and 2x wire loads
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
       compares bits through the same map. The logic side is pending.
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
       code opens the eye.
     - not built yet (signoff/pending)
   * - R9
     - Aggressor phase. The aggressors drift only 0.02 UI over a 200 UI run,
       so their fixed start phases can miss the phase that puts peak
       crosstalk on the sampling instant, and the eye rows read optimistic.
     - degrades a margin
     - At each corner the lane's search measures each aggressor's transfer to
       the summer output on the transistors, sweeps its phase over 1 UI and
       starts it at the phase that puts the most equalised crosstalk on the
       data sampling instant. The link model takes this over once it exists.
     - the lane prints aggressor1_phase_ui, aggressor2_phase_ui and the
       crosstalk peaks they give (search_crosstalk1_mv,
       search_crosstalk2_mv); tests/test_codes.py

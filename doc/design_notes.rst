.. ----------------------------------------------------------------------------
.. design_notes.rst         design failures met, with cause and fix
.. ----------------------------------------------------------------------------

====================
Wickfin Design Notes
====================

1. Failures and Fixes
=====================

Each failure met while the slice was designed is kept here with its symptom,
its cause and the fix that was taken.

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 22

   * - block
     - symptom
     - cause
     - fix
   * - lane bench
     - The first lane deck sampled nothing for the first nanosecond: both
       clocks started only after the requested delay.
     - The clock source delay was taken modulo nothing, so a phase of 1 ns
       also delayed the first edge by 1 ns.
     - The first edge is placed at the phase modulo one clock period, so the
       clocks run from t = 0.
   * - behavioural view
     - The behavioural divider built from event-driven flip-flops toggled a
       few times in 3 ns instead of every ck0 edge.
     - Not found. The analog-to-event bridge delivered no edge in the first
       nanosecond of the run.
     - The behavioural divider and demux were dropped, and the lane was closed
       on the transistor clk_div and demux_1to4 with behavioural analog
       blocks.
   * - behavioural view
     - With transistor cells beside it, the behavioural lane stopped at its
       operating point (transient op failed, timestep too small).
     - Hard unit steps in the behavioural latch and slicer sources gave a
       discontinuous Jacobian in the cross-coupled latch.
     - Every step was replaced by a tanh of 10 mV width.

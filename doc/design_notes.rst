.. ----------------------------------------------------------------------------
.. design_notes.rst         design failures met, with cause and fix
.. ----------------------------------------------------------------------------

====================
Wickfin Design Notes
====================

1. Failures and Fixes
=====================

Each failure met while the slice was designed is kept here with its symptom,
its cause and the fix that was taken. The figures in a row come from the
block's own deck on transistors, run alone at the corner named while the fix
was made.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - block
     - symptom
     - cause
     - fix
   * - rx_term_vga, bias
     - First cut of the constant-gm loop set vbcg to 0.58 V and 3.4 mA in the common gate, with 50 and 79 uA in the two loop branches.
     - The loop resistor ignored the replica's own source resistor, and the PMOS mirror had only 0.12 V across it.
     - Rb is counted from ground (5.1k against 3.1k) and the PMOS mirror has 20 fins.
   * - rx_term_vga
     - Common gate out of saturation at ss, with 0 mV of margin.
     - The quad gate level follows vdd and the quad had a high Vgs.
     - A 4200-fin quad in weak inversion, with the vgp drop of the gain DAC retuned.
   * - rx_term_vga
     - Compression of 12.5 % at the top gain code.
     - The quad went into triode under +-0.15 V of output swing.
     - Lower quad gate level and a larger quad, giving 4.0 % (7.7 % at the staging code, still open).
   * - bias
     - vbn lines 14 mV low (17.8 uA in place of 20 uA).
     - 4 uA of iref is lost in the 100 kohm source, and the copy device's drain sat 40 mV below the diode's.
     - A 3/7 mirror ratio and a 10-fin PMOS diode, giving a 1.4 mV error at tt.
   * - frontend bench
     - Figures such as TNOM = 27 and a gain line cut in half were read as results.
     - ngspice progress lines on stderr split lines of stdout.
     - Every figure is printed after the last analysis, and the runner reads stdout and stderr apart.
   * - frontend bench
     - Two-argument vecmin and vecmax gave the first argument back.
     - ngspice's vecmin and vecmax take one vector only and ignore the second silently.
     - Minimum and maximum are taken as ``(a + b -+ abs(a - b)) / 2``.
   * - ctle_stage
     - At two codes the operating point converged only by the transient fallback.
     - The node between an off switch and its capacitor was held by leakage alone.
     - A 1 Mohm keeper across each switch. Boost and poles moved by under 0.01 dB and 0.01 GHz.
   * - ctle_stage
     - First cut gave 10.7 dB of boost at ss and 0.8 mA per side.
     - With 0.45 V at the input the tail had 0.13 V, ran near triode and its 300 ohm output resistance shunted Rs/2.
     - A 320-fin input pair, a 55-unit tail and 600 ohm of degeneration, giving 14.6 dB at ss.
   * - ctle bench
     - A measure used after the next analysis was reported as no such variable.
     - Each analysis opens a new plot, and earlier measure results are lost.
     - Each figure is echoed before the next analysis starts.
   * - dfe_summer
     - Tap code 32 gave 49 mV in place of 62 mV.
     - The bit switches sat at the source of the vbn stack, and their 20 mV drop cut the unit current by 20 %.
     - The switches were moved to the drain side of the stack.
   * - dfe_summer
     - Full scale was 114 mV, 7 % short at the top codes.
     - The 20-fin tap pair and the sign switch left the DAC stack too little headroom at code 63.
     - Tap pair of 32 fins, sign switch of 64 fins, 2 fins of switch per unit and 430 ohm loads.
   * - dfe_summer
     - Main path gain of +2.7 dB.
     - The 60-fin pair has a high gm at 0.45 V of input common mode.
     - 560 ohm of degeneration between split tails, giving 0.67 dB and 0.28 dB of compression at +-150 mV.
   * - strongarm
     - A trim capacitor switched to vss by an nmos turned its own off switch on.
     - The floating switch node swung to about -0.6 V.
     - PMOS switches to vdd, so that node only moves below vdd.
   * - strongarm
     - Uneven trim steps (-0.7 mV at the bit-3 carry, +8.7 mV at the sign carry).
     - Switch RC up to 3.5 ps, and wire capacitance comparable to the smallest trim capacitors.
     - Switches of 1 to 32 fins, capacitors sized for their effective weight and a centring capacitor.
   * - strongarm
     - Threshold memory of 7 mV between cycles at ss.
     - Outputs precharged through the latch nmos into the integration nodes with 2- and 3-fin devices.
     - Reset devices of 4 and 6 fins, giving 0.8 mV.
   * - sr_latch
     - Latch delay of 17 to 22 ps at ss.
     - The StrongARM output has a slow tail, and the latch inputs switched at mid-level.
     - Early-switching input inverters (3n/12p) and 24-fin drivers, giving 9.8 ps.
   * - channel
     - An 850-element trial channel took over 10 minutes to reach 12 ns.
     - The T lines' breakpoint control at the default REL=1 forced tiny steps as the signal decayed.
     - REL=10 on every T line. 20 ns of channel now take 3 s.
   * - channel
     - Lumped loss between lossless lines gave a 2.6 % pulse error even with 11 lumps.
     - Each lump reflects, and the echoes add up at the lump spacing.
     - Each lump's shunt arm is the dual of its series arm, so the lump does not reflect.
   * - channel
     - The victim lost 0.3 dB more in ngspice than in the model.
     - Lumped coupling capacitors send energy backwards and are mismatched in the even and odd modes.
     - A coupling section with K = -0.5 that is matched in both modes. The pulse error fell to 0.77 %.
   * - lane bench
     - The first lane deck sampled nothing for the first nanosecond: both clocks started only after the requested delay.
     - The clock source delay was not taken modulo the clock period.
     - The first edge is placed at the phase modulo one clock period, so the clocks run from t = 0.
   * - lane bench
     - The mean differential pad voltage read -6.6 mV over the compared bits.
     - The window held a part of a PRBS7 period with more zeros than ones, not stored charge.
     - The mean is taken over a whole number of PRBS7 periods; it reads 1.5 mV at tt.
   * - behavioural view
     - The behavioural divider built from event-driven flip-flops toggled a few times in 3 ns instead of on every ck0 edge.
     - Not found. The analog-to-event bridge delivered no edge in the first nanosecond of the run.
     - The behavioural divider and demux were dropped, and the lane was closed on the transistor clk_div and demux_1to4 with behavioural analog blocks. The behavioural view was retired once every leaf was in transistors.
   * - behavioural view
     - With transistor cells beside it, the behavioural lane stopped at its operating point (timestep too small).
     - Hard unit steps in the behavioural latch and slicer gave a discontinuous Jacobian in the cross-coupled latch.
     - Every step is a tanh of 10 mV width.
   * - runner
     - A failed .meas card line was not refused, and nan figures were dropped silently.
     - The failed-measure pattern did not allow the leading dot, and the figure pattern read numbers only.
     - Both patterns were widened, and a figure of nan or inf is an error.
   * - gain_dac
     - First taps set by atanh of a geometric series stepped over 1 dB at the top codes at ff.
     - Exact atanh taps put large steering-voltage ratios at the top, where any corner with less I x R per unit of quad slope leaves saturation.
     - Each tap is set against the worst of the corners' measured gain curves.
   * - gain_dac
     - Steps between codes 1 and 6 wandered from 0.86 to 0.95 dB at every corner.
     - Each small string resistor was rounded to whole ohms at 50 uA.
     - The string runs at 30 uA and each tap is rounded upward, so no step passes 0.9 dB.
   * - gain_dac, bias
     - The gain span was empty at fast devices hot at 0.665 V and at slow devices with resistors at 0.8, with top steps of 2.2 and 2.6 dB.
     - The string current was a fixed copy of iref, so the quad's argument I x R / (n VT) fell to about 0.7 of its typical value.
     - The string current comes from a weak-inversion beta multiplier, PTAT over R, so the string drop tracks n VT.
   * - bias
     - Borrowing the constant-gm loop's current still left top steps of 1.25 and 1.65 dB at those crossings.
     - Its devices sit in moderate inversion at 9 uA per fin, so the current rose only 17 % from -5 C to 85 C against 34 % for T.
     - A dedicated core at about 0.8 uA per fin, near the quad's own density.
   * - bias
     - The PTAT current moved 4.4 % per 35 mV of supply.
     - Drain conductance of single 20 nm devices.
     - Every device of the core is a stack of two, giving 2.3 % per 35 mV.
   * - frontend bench
     - With an empty dB-linear span the bench printed rin_var_pct = 0, which read as a pass.
     - The spread was taken over the span's codes, and a span of one code has none.
     - The bench prints an error when the span holds fewer than two codes, so the run fails.
   * - dfe_summer, bias
     - With the summer reference tracking 1/R in full, the main-path gain spread 1.35 dB over the corners against 0.58 dB before.
     - With a fixed current the device and resistor spreads had cancelled in gm x R.
     - Half of the summer reference is fixed and half tracks, giving a 0.68 dB spread and a tap full scale within 3 %.
   * - ctle_stage
     - CTLE boost of 9.1 dB with slow devices and resistors at 0.8, against the 10 dB row.
     - The tracking tails carry 25 % more current there, and the 2-fin tail units sat in triode, their 192 ohm shunting Rs/2 (240 ohm).
     - Tail units of 8 fins, with the replica and copy tails in bias to match, giving 11.8 dB there and 19.4 dB at ss.
   * - strongarm
     - Equal total plate capacitance on every trim bit made the integration-node load run away.
     - The trim capacitors are most of that load, and trim strength falls as it rises.
     - Dropped in favour of split top bits.
   * - strongarm
     - A MOS varactor trim could not reach the range.
     - Its off-state capacitance (23 aF against 62 to 67 aF on, per fin) bounds the ratio of trim to load.
     - Dropped in favour of split top bits.
   * - strongarm
     - With the top bits split, steps at 1x went negative, -1.4 mV at the sign carry.
     - The top cells were too light against the lower bits.
     - Top cells raised by 2 to 3 %, scaled from the measured steps.
   * - strongarm
     - Decision time at ss with doubled wires reached 30.0 ps.
     - The extra load on the integration nodes.
     - Top-cell switches cut from 8 to 6 fins and capacitors trimmed by 1.5 %, giving 29.3 ps, then top capacitors raised 2.6 % to restore their weight.
   * - slicer bench
     - Replies read from ngspice were one command out of step.
     - The ngspice prompt echoes the marker command.
     - The marker is matched as a whole line only.
   * - lane bench
     - With a maximum step of 4 ps at ff or 5 ps at tt the lane stopped on a clock edge with timestep too small at node ck0.
     - At the default chgtol the step control ignores the femtofarad nodes, so ngspice stepped 5 ps across a clock edge and the clock buffers and slicers could not converge.
     - The lane and pulse decks cap the step at 2 ps, which cuts the Newton iterations by 37 % with the eye within 0.12 %.
   * - model decks
     - Noise vectors were not written and the run went on.
     - Plot numbers count up over the whole run, so setplot noise1 named no plot and write wrote nothing.
     - setplot previous after each noise analysis, and a missing file fails the measurement.
   * - model decks
     - ngspice refused .noise with an error.
     - The noise analysis does not run under KLU.
     - The model decks set the sparse solver, and the log must name it alone.
   * - link model
     - The first AC grid of 2000 points took about 10 minutes a corner.
     - 48 AC and 65 noise analyses of the loaded chain on that grid.
     - 500 points from 100 MHz to 50 GHz, 1.9 minutes a corner.
   * - slicer bench
     - Under sign-off every seed stopped with unknown subckt sr_latch.
     - The bench's netlist holds only the cells that the bench names, and the StrongARM's load is an SR latch.
     - The slicer bench names strongarm and sr_latch.
   * - wickfin_logic
     - First training on the model ended in an ADAPT time-out with the gain at code 1 and both error trims at 1.
     - The error slicers were calibrated with the LMS target already added to their trims, so their zero codes came out 36 codes low and the target sat at the zero.
     - No level is added to the error trims while calibration runs; a unit case forces calibration with a level set.
   * - logic bench
     - The PRBS31 case drove the gain to code 1 and timed out in CTLE_SWEEP.
     - The bench wrote CTRL whole to select PRBS31, which cleared the target field.
     - Every CTRL write in the bench reads, modifies and writes back.
   * - ctle_sweep
     - A channel at 34 dB of loss (model estimate 1e-6.6) passed the sweep's floor and, on its own scan, scored 108 to 155 of 256 against 156 to 221 at the 16 dB channel.
     - The scan sees PRBS7 over 128 UI windows, whose 127 patterns do not bring out the long ISI tail that the statistical estimate sums, and the crosstalk phase moves the score by about 20.
     - The floor stays for closed eyes and stuck streams. Reach is judged by gain headroom: ADAPT ends only when the gain settles at code 28 or lower, 3 codes (2.5 dB) under the top, which puts the logic's limit near the model's 1e-12 reach (26.9 dB at tt).
   * - wickfin_logic
     - At doubled wire loads the 34 dB channel reached READY, its gain at code 30 in READY.
     - The gain ceiling was read only at the decision that ended ADAPT, and the sign-sign gain dithers over 27 to 30 there.
     - ADAPT ends only if the gain has stayed at code 28 or lower since the LMS was loaded.
   * - ctle_sweep
     - After a change that moved the bench's start by half a clk_logic cycle, one nominal seed chose CTLE code 8, whose model eye is 88 % of the best.
     - From code 7 to 15 the scores lie within about 20 of each other, and one code's score moves by 15 to 20 with noise and the aggressors' phase, so the best single score lands anywhere on that plateau.
     - The scores are smoothed over neighbouring codes (1, 2, 1) before the choice, and the tie is 8 of 256. The nominal seeds then choose codes whose model eyes are 93 to 98 % of the best at tt (CI run), and 95 to 97 % at ss and 90 to 100 % at ff (``python3 benches/logic.py --corner C``, outside CI). One seed at ff sits on the 90 % line.
   * - sequencer
     - A CHECK time-out case needed about 215,000 model bits against the plan's 200,000.
     - 16 LMS decisions at each of 16 CTLE codes, and a CHECK limit of 3,072 cycles.
     - 12 decisions per code and a CHECK limit of 2,560 cycles (an error in the first 500 words still re-seeds and passes).
   * - IBIS pin model
     - pyibisami read the .ibs and reported success, but the model had no executable and a warning said the algorithmic model stood outside a model.
     - The parser reads the platform field of an Executable line as operating system, compiler and 32 or 64, and dropped the line that named x86_64.
     - The platform field is Linux_gcc_64.
   * - IBIS pin model
     - At ss the pin load read back from the .ibs missed the front end's measured input impedance by 8.5 % at 6.2 GHz.
     - IBIS orders the C_comp columns by value, so the min column held ff's capacitance beside ss's I-V tables.
     - C_comp keeps the IBIS order and a C Comp Corner line gives each corner's own value, which the project's reader takes. The miss is 0.24 % from 0.1 to 20 GHz at every corner.
   * - AMI model
     - The first GetWave eye was 22 mV against the link model's 101.6 mV.
     - Each block's measured transfer has only a few picoseconds of delay and is cut at 50 GHz, so part of its impulse response rings ahead of t = 0, and a causal filter drops it.
     - Each block's filter keeps 1 ns ahead of its centre. The output is 4 ns late, and the model reports that latency as an output parameter.
   * - AMI model
     - With each block's gain taken as the secant of its DC curve at the pulse peak, the Init pulse came out 6.1 % above the link model's.
     - The front end works around the level of the steady -1 stream (116 mV at its output), not around zero, and the pulse swings from there.
     - The Init gain is the chord of each curve from the steady -1 level to the isolated one's peak. Init then lies 1.6 % under the link model's pulse.
   * - AMI model
     - A failed AMI_Init passed unnoticed in the Python comparison.
     - pyibisami ignores AMI_Init's return value.
     - The model's messages begin with "error:" on failure, and the comparison checks for it. GetWave after a failed Init still ends its clock times with -1.
   * - logic flow
     - The clk_div4 tree was not built (CTS-0105, the net already has a clock buffer), which left 773 registers on one buffer, and repair took 4.5 minutes.
     - Port buffering puts a buffer between clk_div4 and the clk_logic port, and the tree builder takes that buffer for a finished tree.
     - flow/pre_cts.tcl removes that one buffer before the trees are built, so the port hangs on the root net.
   * - logic flow
     - Repair after the tree could not lift setup past -60 ps on the PRBS error counter (a popcount and a 32-bit saturating add).
     - The kit's adder cells come in one weak drive, which the resizer cannot change.
     - The adders are left to ABC (no adder map). clk_div4 slack before placement went from -166 to +505 ps, for 17 % more cells.
   * - logic flow
     - 838 hold misses, worst -327 ps, from clk_word into clk_div4.
     - A same-edge hold check from the word holding registers and the reset synchroniser, while clk_div4 arrives a divider register, a buffer and a tree later.
     - Those start points carry a two-period setup multicycle. With it alone the hold check moved a period earlier (-1037 ps on 845 endpoints), so the hold check is put two word periods after the capturing edge, where the holding registers next change.
   * - logic flow
     - Synthesis in the unit tests stopped on an unknown module clock_buffer.
     - read_slang defines SYNTHESIS by itself, and the tests' source list had no clock_buffer.
     - rtl/clock_buffer.sv holds a plain assign for RTL synthesis. The flow reads flow/clock_buffer.v in its place, which puts the kit buffer that the generated clock names.
   * - flow bench
     - The DRC report of a clean route is an empty file, so a run that never wrote it would read as clean.
     - The router writes the report only when it finds violations.
     - The bench also requires the router's own final count, from the route step's metrics, to equal the report's.
   * - flow bench
     - The flow took 22.5 minutes on 2 cores, 15 of them in detailed routing at about 5 minutes an iteration.
     - 7,920 cells after synthesis, 910 of them flip-flops. 30 % utilisation and area mapping each still took 19 to 21 minutes.
     - The flow runs on every core of the machine (8.4 minutes on 8 cores with nothing else running), with the same figures.
   * - flow bench
     - Under sign-off the router ran on one thread, and the flow had not reached detailed routing 8 minutes after it started.
     - The sign-off runner sets OMP_NUM_THREADS=1 for each bench, and nproc obeys it.
     - flow/run.sh counts every processor (nproc --all) unless NUM_CORES is given.
   * - CI
     - With the flow and its fault, CI took 36 to 37 minutes against its 30.
     - The flow's rows come last in the sign-off's run order, so the flow waited about 9 minutes for a free slot, shared the cores with the transistor benches for 12 minutes, and its fault then ran it again.
     - The simulation benches run at nice 10, so that the router's threads come first, and the slicer bench runs its seeds and step maps two at a time, which frees the slot sooner.
   * - device symbols
     - With junction terms added, the netlist lost every term after the first expression on a device line.
     - xschem reads an attribute name after @ up to the next space, so @nf+1 named an attribute that does not exist.
     - The symbols compute the geometry with tcleval, with each @nfin and @nf set apart by spaces, and write integer areas and perimeters in nm.
   * - demux bench
     - With the real error path and the other phase's summer as loads, the demux deck took 8.3 minutes at tt, against 4 before.
     - About 2,000 BSIM-CMG devices over 7.9 ns at a 2 ps step. KLU in place of Sparse gave 7.4 minutes with the same figures.
     - The two divider start phases are two runs of one slice, side by side, whose margins merge at their worst (3.4 minutes at tt).
   * - rx_term_vga
     - Common-gate current from 31 to 184 % of its bias at ss on a 7-bit run.
     - With 1/gm equal to R_t the common gate carried half the pad current, +-1.8 mA on 2.2 mA.
     - Tap at 0.11 of the pad swing, 1/gm at twice R_t, the common gate at 3.4 mA with 0.63 of it bled at its drain, giving 67 to 139 % at ss.
   * - rx_term_vga
     - Common gate 10 mV out of saturation and the quad 85 mV in triode at ss on the run.
     - The tap sat at 0.107 V and the common gate's saturation voltage was 0.163 V at 7 uA per fin, which left no room under the output swing.
     - The tap sits at 0.030 V, the common gate runs at 2.5 uA per fin (0.115 V) and the quad sources at 0.20 V, giving +31 and +9 mV at ss.
   * - rx_term_vga
     - With the bleed in, the off halves of the quad went 22 mV into triode at the top code.
     - At the top code the output swing nearly equals the load drop, so one side's quad current falls to about 3 % and its source rises by n VT ln 30.
     - The lower tap and saturation voltage let the quad sources fall by 25 mV, with the output common mode held at 0.50 V at ss.
   * - rx_term_vga
     - Compression of 8.2 % at the staging code at ss.
     - The quad left weak inversion on the current peaks.
     - The quad runs at 0.5 uA per fin (2,520 fins a device), giving 3.9 % at ss.
   * - bias
     - Replica drain at 0.39 V against the common gate's 0.18 V, and Rin at ss of 121.8 ohm.
     - The constant-gm replica was diode-connected.
     - Its drain is held by a quad replica gated from a copy of vgp: 0.198 V against 0.202 V at ss, and Rin 117.8 ohm.
   * - bias
     - The vgp copy sat 25 mV low.
     - Its current source had 0.41 V of drain voltage against the gain DAC's 0.21 V.
     - The copy resistor is split into 12 times the DAC's top resistor and 12 times its string, leaving 0.3 mV of error.
   * - gain_dac
     - A gain-code step had not settled after 10 ns at ss.
     - Five levels of 1-fin transmission gates, with their nmos halves off, drove 1 pF.
     - Gates of 24 to 96 fins and a 0.25 pF bypass settle the difference within 2 ns.
   * - gain_dac
     - Each quad gate's common mode took 25 ns to recover from a code step.
     - Switch charge recovered through the 9 kohm top resistor.
     - The string runs at eight times its current with resistors an eighth the size, so each gate is within 10 % in 2.7 ns at ss.
   * - frontend bench
     - The deck took 88 s at ss once the real CTLE pair loaded it.
     - Every stand-alone operating point needs gmin stepping, and the code sweep made 64 of them.
     - Each code's operating point is read from its own AC run, giving 38 to 61 s.
   * - ctle_stage
     - CTLE2's tail 20 mV above its saturation voltage at ss with the real summers as load.
     - The tail replica's drop of 0.325 vdd put CTLE1's output, CTLE2's input, at 0.44 V.
     - Tails of 46 units in place of 55, giving 64 mV at ss and 1.4 dB more boost.
   * - dfe_summer
     - Output common mode from 0.43 to 0.50 V over the tap codes at ss.
     - The DAC current reached the loads only for the bits that were on.
     - Off bits go through a dump pair into both loads, so the load current does not move with the code.
   * - dfe_summer
     - The common-mode replica sat at 0.42 V while the outputs sat at 0.54 V.
     - A replica of both sides at 1/16 of the current needs 8 R, not 16 R.
     - Replica load of 3,440 ohm (8 x 430 ohm).
   * - dfe_summer
     - The servo left 24 mV of error.
     - Its output at 0.26 V pushed the reference-side input device into triode.
     - A source follower drives the tail gate, with 100 fF of compensation.
   * - dfe_summer
     - A 5/7 divider spread the common mode by +-25 mV with vdd.
     - The reference followed vdd fully.
     - The divider runs from vdd to a diode, so the reference moves by half of a vdd change.
   * - dfe_summer
     - DAC stack 18 mV out of saturation at code 63 at ss.
     - Tap-pair Vgs plus about 60 mV on the stack node.
     - Single-device units on a local gate, giving +66 mV.
   * - dfe_summer
     - The local DAC gate stuck at 0 V.
     - The reference stack and the diode both sank current.
     - A PMOS mirror feeds the diode.
   * - summer bench
     - Every operating point needed gmin stepping (1.2 s each), and code 7 at tt did not converge.
     - The StrongARM trim plates float behind off switches, which leaves the matrix singular.
     - rshunt of 1e12 ohm and one operating point per code.
   * - summer bench
     - Tap settling of 18.4 ps at ss with doubled wires.
     - The hand-written inverters that drove the tap lines crossed low, and the tap tail dipped and overshot.
     - A real SR latch drives the tap lines as in the lane, giving 15.3 ps.
   * - dfe_summer
     - Summer gain of -2.3 dB at ss.
     - The servo sets the main current times R to twice (vdd less the reference) less the DAC's full scale.
     - Degeneration cut from 560 to 330 ohm, giving -0.31 dB at ss.

   * - slicer and clock-to-sample benches
     - With the real summer, demux and wires on the latch, clock-to-sample took 224 s and the slicer deck about 350 s at ss.
     - Each transient carries about 220 more devices, and the 12-step bisections ran at two common modes.
     - Trim thresholds by the secant method on the output difference 30 ps after the clock, both q edges in one run, the sampling search at the slower end only (9 steps over 50 ps) and a 1 ps maximum step.
   * - clock-to-sample bench
     - The sampling instant found on the first clock edge was 2 ps later at ss than on the second.
     - The first edge starts from the operating point, not from steady cycling.
     - The search stays on the second edge.
   * - clock-to-sample bench
     - clk_duty_pct was printed by both the clock-to-sample and the demux deck, so the blocks bench would drop both.
     - Two decks measured the same clock under one name.
     - The clock-to-sample deck's clock figures are named ck_rise_ps, ck_fall_ps, ck_duty_pct and ck_buffer_power_uw.
   * - slicer bench
     - The deck stopped after 350 s on a set command.
     - ngspice's $& takes no indexed vector.
     - The value is copied to a plain vector first.
   * - slicer offset bench
     - At both common modes the bench took 457 s at tt, over half its time-out.
     - Seeds and step maps doubled.
     - The doubled-wire step map runs in full at 0.53 V, where the step is larger, the second end's search starts from the first end's result, and residual brackets are +-4 mV, widened on a miss (325 to 359 s).
   * - slicer bench
     - At ff with doubled wire loads the deck stopped with no trim threshold found at code 16.
     - The output difference 30 ps after the clock already regenerates there, so it is no longer linear in the input and the secant wandered for eight runs.
     - After eight runs without convergence the search halves a bracket of +-160 mV about the code-0 threshold, 15 steps to 0.01 mV, and fails if the bracket holds no threshold.
   * - slicer bench
     - With the trim capacitors swapped (the fault trim_caps_swapped), the deck stopped with no trim threshold found at code 16, and a crash is no catch for the fault.
     - A reversed trim puts the code-16 threshold about 24 mV below the code-0 one, far outside the secant's guess and the first fallback's +-20 mV about it.
     - The fallback bracket is +-160 mV about the code-0 threshold, wider than the trim range, so a reversed trim is measured and reaches the logic.
   * - link model
     - At ss the gain code found on the 16 dB channel left 5.4 dB of gain above it, under the 6 dB row.
     - The model took the slicer's trim step at 0.53 V, 20 % larger than at the summer's own 0.477 V, so the logic's target of 37 steps asked for 1.7 dB too much gain.
     - The model takes the trim figures at the summer's measured common mode, between the two ends the slicer deck characterises (7.0 dB above at ss).
   * - ctle_stage
     - With the tails saturated, the two-stage DC gain fell by 1.9 dB, and the gain code at tt left 5.6 dB above it.
     - The tails no longer shunted the degeneration.
     - Degeneration of 500 ohm in place of 600, giving -3.9 dB at tt and 18.6 dB of boost at ss.
   * - frontend bench
     - With the quad's drain fault planted, the deck stopped at ff with the gain-code step not settled, and a crash is no catch for the fault.
     - The step ran from code 16 to the staging code, and the collapsed gain law put the staging code at 16, so the step was zero.
     - The step runs between the fixed codes 16 and 26, so the fault now fails gain_law_span by value (5.6 dB at ff).
   * - model decks
     - The model decks took 7.3 minutes at tt and set the length of the blocks, lane and logic benches.
     - Both decks sweep every code one after the other, on one thread. A shunt of 1e12 ohm on every node did not spare the gmin stepping at the StrongARMs' floating trim plates and took longer.
     - Each deck runs in two parts side by side, each with half of the codes, and the stage parts start when the first chain part has written the levels (3.4 minutes, with raw files equal to the last bit).
   * - link model
     - At the instant the slicers sample, the transistor eye was 6 to 10 % under the model's, and its tallest phase lay about 0.1 UI earlier.
     - When the slicer clock rises, the input pairs of both slicers draw charge from the summer output in proportion to its level. The output dips by 6.7 to 11.9 % for about 10 ps, deepest 5 to 8 ps before the sampling instant, and the model had no such dip.
     - The summer deck measures the dip on the real summer, slicers and clock buffer, and the model applies it to each phase's summer at that phase's instants (model error 1.0 % at tt).
   * - lane
     - With the dip in the model, the transistor dip still came 0.022 UI later than the model's.
     - The clock-to-sample and summer decks drove the clock buffer with 9 ps edges (20 to 80 %), the lane with 15 ps. The buffer is 1.75 ps slower on the lane's edges, so the lane sampled 1.75 ps late.
     - Both decks take the lane's 15 ps edges (clock-to-sample 26.0 ps at tt, from 24.3).
   * - lane
     - The phase of the tallest eye jumped between 0.39 and 0.55 UI from run to run, and the model's 0.07 to 0.16 UI from the transistors'.
     - The dip leaves a hump either side of it within 1 to 2 mV of each other, so a millivolt decides which is tallest.
     - The eye's peak is taken halfway between the first and last phase within 5 % of the tallest height (0.008 UI from the model's at every corner).
   * - link model
     - With aggressors on their own generators, the logic's slice model stopped with a shape error.
     - The crosstalk windows were stacked on the assumption that every aggressor repeats every 127 bits.
     - Each aggressor keeps its own period (511 and 2,047 bits), the shorter windows padded.
   * - lane
     - The slip check found a slip of +4 bits in a synthetic run slipped by -2.
     - The search read the first word against bits before the pattern started, so the true shift was never tried.
     - The first and last words are left out of the slip search.
   * - ctle_sweep
     - Near the edge of reach the sweep chose a CTLE code whose model eye was 74 % of the best (ss), and on the nominal channel with a tie of 1 it chose code 8 (70 against 81 mV).
     - Each code's inner level was the lowest of about 64 noisy PRBS7 samples, so one noise sample set the score.
     - An inner trial passes with one of its ones below the level, and the tie stays at 8.
   * - logic
     - A channel 1 dB beyond the model's 1e-12 reach trained to READY at tt, ss and ff when the case was first run. On the receivers of the CI run of 0b75a8b (make reach-edge for ss and ff) it reaches READY at tt and ff and times out in ADAPT at ss, as datasheet section 6 gives.
     - The logic judges reach only by its gain ceiling at code 28, set for a 73 mV target. CHECK's 65,536 bits cannot see an error rate near 1e-10.
     - Not fixed after three attempts (gain ceiling 23, margin runs at 13 trim steps in CHECK, which failed the nominal training at tt). The case stands as a listed miss.
   * - reach search
     - The model's reach at tt was set by gain code 31 at 25.4 dB, where the logic trains at codes 20 to 23.
     - The search put the main cursor at 75 mV, 3.2 dB above the logic's target of 36 trim steps.
     - The search uses the logic's target, so every corner's edge is set by the error rate.
   * - IBIS-AMI model
     - AMI_Init returned an impulse whose area per unit input changed with the input's size.
     - Each block's gain was taken at the level of the impulse it received.
     - The gains come from a copy scaled to the declared tx_swing; compression stays in GetWave.
   * - IBIS-AMI model
     - Normalising the impulse by its area failed on pulses whose net area is zero.
     - An AC-coupled shape has no net area.
     - The copy is scaled by the peak of its step response.
   * - IBIS-AMI model
     - The AMI eye at the lane's sampling instant was 20 % under the transistors'.
     - The AMI model placed its clock by its own ISI metric, about 0.36 UI from the model's eye centre.
     - Init places the clock at the centre of the one-tap eye, as the link model does, and the lane takes the AMI eye at the AMI model's own clock times.
   * - model decks
     - Gain code 2's DC sweep took 34 s against 3 s for its neighbours.
     - 5,520 Newton iterations against 480 at code 3.
     - Not fixed. The parts are balanced by measured cost, with code 2 in the shortest.
   * - flow
     - The clock tree step stopped with CTS-0114, clk_logic overlaps a previous clock.
     - A generated clock on the clk_logic port sits on clk_div4's root net, which the tree builder takes for a second clock.
     - clk_logic is declared once the tree is built. Before it both clocks are ideal and equal, so the budgets count from clk_div4.
   * - flow
     - The hold repair after the clock tree ran away, to -334 ps of bus hold with 880 buffers after 210 iterations.
     - A session holding both corners takes a generated clock's source delay across the corners (fast at launch, slow at capture) and gives no shared-path credit from clk_logic to clk_div4.
     - The repair sessions count the same budgets from clk_div4 as it reaches the clk_logic port, the same edge. The sign-off timing, one corner a session, declares clk_logic.
   * - flow
     - check_setup listed clk_logic as missing an output delay and as unconstrained, with a clock declared on it.
     - OpenSTA's output check does not pass over clock ports, while its input check does.
     - A zero output delay on clk_div4 at the port, which times nothing while clk_logic is declared, set only in one-corner sessions.
   * - flow
     - With that delay in every session the repair reported an unfixable hold of -217 ps at clk_logic.
     - Where clk_logic is not declared, the zero delay times clk_div4 itself as data.
     - The delay is set only in the one-corner sessions that declare clk_logic.
   * - flow
     - rst_n had no input delay, and the timing report's warnings about it passed silently.
     - The port budgets named only the register bus and the codes, and the bench did not read check_setup.
     - rst_n takes a zero input delay on the port clock under its existing maximum delay, and the bench fails on any check_setup warning.
   * - CI
     - A content-addressed deck cache cut the model decks to one run a corner, and a stored route cut the layout fault to half a minute.
     - Benches of this project share no results and write no cache, so both were taken out again.
     - Each bench runs every deck it needs. The model decks run in nine parts on a pool of two, and the lane's transients on KLU.
   * - trim fault
     - With the trim capacitors swapped, the trim bench's slicer deck stopped at ff (transient operating point failed, timestep too small), and the fault run was no catch.
     - The reversed trim drives the search to thresholds where the patched slicer's operating point does not converge, and a run that gives no value catches nothing.
     - The fault is aimed at the logic bench at tt (logic_off_reach_edge), whose offset calibration the reversed trim defeats. The trim bench and its row trim_direction stay in the spec run.
   * - flow bench
     - CI's sign-off run of the release failed flow_hold_fast, and with it the timing_without_tree fault, while two clean-clone runs of the same logic here gave 0.024 ns. CI printed only the tail of its log, so the flow's own error was not seen.
     - CI's spec part took about 46 minutes against 40 here, which matches the flow bench's own 45-minute stop. Here the flow took 31.5 minutes beside the transistor benches, 18 of them in detailed routing on about 3.6 cores.
     - The flow now stops itself at 62 minutes, three inside sign-off's time-out for the bench, so that a loaded machine no longer cuts a route that sign-off would wait for.
   * - phase interpolator
     - A phase bus driven by a 2-fin stacked tristate swung only 0.07 to 0.49 V, and the phase against code was far from linear.
     - A 2-fin driver cannot swing the 64 unit gates of a bus within 80 ps.
     - 4-fin bus drivers, and a 60 fF mixing node that the units' currents ramp, held at the first inverter's threshold by a 5 kohm resistor.
   * - phase interpolator
     - With 2-fin unit pull-ups the clock stopped at code 16.
     - The units' contention held the mixing node at the inverter's threshold.
     - 1-fin units in both directions.
   * - phase interpolator
     - A ck0 pulse was lost at 63 to 64 and a ck180 pulse at the wrap, and the divider slipped.
     - code6 and code5 change together there, and the XOR decode glitches the unit and bus selects.
     - 8 fF filters on every unit select and the in-phase bus select. The wrap still gave a 57.9 ps pulse at tt, and at ss the clocks stopped in the code-step decks, both mended in the rows below.
   * - phase interpolator
     - At ss the slicer clocks stopped 0.6 to 0.7 ns into every code-step deck, and the divider and the word clock with them.
     - The 4/3-fin first inverter was about as strong as the 5 kohm settling resistor, so the output stage gained less than one. At ss the bus edges do not finish rising, the units push a net current through the resistor, and the mixing node sat about 60 mV above the threshold. ck0 was high for 60 to 77 % of the period, and its low level drifted up to 0.30 to 0.44 V, which the clk_buf no longer took as low.
     - A 16/12-fin first inverter and 2.5 kohm, since the duty error scales with that current times the resistance. Every code runs at ss, and the slicer clocks are high for about 57 % of the period there. An 8/6-fin inverter with 5 kohm gave 59.0 ps and one with 10 kohm 55.0 ps, and a 24/18-fin inverter with 1.5 kohm 68.7 ps at a larger load on the mixing node.
   * - phase interpolator
     - The ck180 low pulse at the 127 to 0 wrap was 57.9 ps at tt, against 71 to 74 ps at the other boundaries.
     - code5 left the bank 5 to 10 ps after code6, and the in-phase select, decoded as code6 xor code5 inside the interpolator, made a 0.12 V runt that weakened the in-phase bus driver for about 10 ps.
     - The bank forms d6 xor d5 ahead of an eighth flop and hands select_i to the interpolator, so the select moves only on the word clock. The wrap then gave 75.9 ps at tt, and 64 to 63 improved as well.
   * - pi bench
     - With the new output stage the code-step decks at ss and ff stopped on a code bit moving 43 to 148 ps from a bank sample, and a sweep at ss gave steps of -0.13 and 2.75 ps at the first code of each deck.
     - The word clock's rises had been tabulated at tt for the old stage, and at ss the divider also starts a slicer period later, since the reset release falls on the first slicer clock edge. In the sweep the window's ck0 edge ramped before the new code reached the units at ss, so every code read its predecessor's phase except the first of each deck.
     - A probe deck at each corner and boundary finds the word clock's last rise once it is a word after the one before, and the code bits are launched from it. The sweep window sits a period later, where the ck0 edge and the ck180 edge before it both ramp on the new code, and that ck180 edge is compared with the ck0 edge after it.
   * - phase interpolator
     - With 32 equal units the INL over the turn was 3.87 ps at tt, with steps of about 1.4 ps over the first 24 codes of each quadrant and 0.7 to 0.9 ps over the last eight.
     - Once three quarters of the weight sit on the later bus, the mixing node crosses after that bus's edge, and the earlier bus's last units move the crossing less.
     - The last four units in thermometer order have two fins a device and the mixing cap follows the total weight (67.5 fF), giving 1.55, 2.85 and 1.99 ps at tt, ss and ff. Weights of 24 x 1 with a mix of ones and twos for the last eight gave 2.69 ps steps at tt, and 22 x 1 with ten mixed gave 2.65 ps. At ss the slicer clocks are high for 99.3 ps of the period with the doubled units, and the shortest pulse there is 56.0 ps (open). With the doubled units, a 24/18-fin first inverter and 1.5 kohm gave 61.5 and 63.0 ps at ss at boundary 32 and the wrap, while at 64 and 96 the probe found the word clock not yet settled by 2.74 ns, and 16/12 fins with 1.5 kohm gave 42.5 ps (pulse decks only, steps and INL not run).
   * - phase interpolator
     - At 8 fF on the unit selects, steps around a decoder row change read as a pair such as 0.5 and 2.4 ps, while held six periods each they were 1.22 and 1.23 ps.
     - A unit switched about 210 ps after the bank's sample, during the mixing ramp of the edge being measured.
     - 4 fF on the unit selects. The in-phase select keeps 8 fF, since it is now retimed in the bank.
   * - pi bench
     - At ss the probe decks of boundaries 0 and 96 stopped at the operating point (gmin and source stepping failed, trouble at bank_clock).
     - With the bank on clk_word, the operating point solves a loop through the divider, the bank and the interpolator, and for codes 95 and 127 it found no solution.
     - clk_word is set low as a nodeset, as the divider's reset holds it. Codes 31, 63, 95 and 127 then reach the transient at tt, ss and ff.
   * - pi bench
     - The first sweep gave a half-period error of -6.4 ps.
     - The window's ck0 edge was the one just after the code change, still moving.
     - The bench clock's sample follows the code's phase, so each window starts 180 ps or more after the change.
   * - pi bench
     - A sweep deck stopped with timestep too small at 10.70 ns.
     - The code bits changed on the bench clock's rising edge, inside the bank's flops' transition.
     - The bits move 100 ps before the bench clock falls.
   * - pi bench
     - A lost slicer clock pulse passed the shortest-pulse figure.
     - A missing edge makes a long pulse, not a short one.
     - A pulse longer than 0.75 of a period counts as a lost pulse and fails the run.
   * - phase interpolator
     - phase_interp.sch and pi_retime.sch were written by a Python script as 1,074 devices on a grid of net labels, about 7,400 lines that showed no structure of the circuit, against the rule that schematics are drawn by hand.
     - The leaves were generated while their sizes were still being searched, and the script stayed once they settled.
     - Both cells are drawn by hand from 15 small leaves in xschem/interp/, instanced as arrays, and the script is gone. netgen matched the flattened netlists with those the script wrote, uniquely, with no property error over every device size and capacitor value, and the pi_codes deck at tt gave the same 1.10 ps smallest step (0.0014 ps with the column-line fault, which is now one changed label). The drawn netlist orders its nodes differently, and that deck takes 1.73 CPU minutes against 1.64 for the generated netlist, both alone on a quiet machine, so the pi bench costs about 5 % more.
   * - model decks
     - The model decks took 4.4 CPU minutes a run at tt and 3.4 at ss, and sign-off runs them nine times (blocks and lane at each corner, the logic bench and, before, its faults).
     - Every gain and CTLE code ran 500-point noise, and the DC sweeps ran from -0.6 to 0.6 V a leg, where the gain code 2 sweep took ten times the Newton iterations of its neighbours.
     - Noise runs on 50 linear points and is interpolated onto the 500-point grid (within 0.3 % a point on a known bending spectrum). The front-end sweep stops at +-0.58 V a leg and the stage sweeps at +-0.4 V, and the bench fails a curve that does not span 0.48 V at the pads or 0.38 V at a stage (+-0.54 V missed that at ff, 0.473 V). ber_log10 moved from -18.862 to -18.860 at tt and from -23.2825 to -23.2801 at ss, model_eye_mv by 0.0002 mV, and the logic's codes stayed 16, 13, 5 at tt and 20, 9, 1 at ss. The decks now take 2.27 CPU minutes at tt and 2.05 at ss.
   * - model decks
     - With 12 gain codes measured and the rest interpolated (0.03 dB at most), the logic trained at ss to 22, 8, 1 in place of 20, 9, 1, and the estimate moved from -23.28 to -30.98 and the model eye from 65.69 to 75.74 mV.
     - The training is sensitive to changes of a few hundredths of a dB at the codes it visits (14 to 31 at every corner). Interpolating only the gain changed the CTLE code, and interpolating only the noise flipped the last 20/21 dither.
     - Codes 12 to 31 are measured, with 0, 1, 4 and 8, and codes 2 to 11 are interpolated in dB and phase, log noise power and curve shape. Code 9 runs in a deck part of its own at every run and fails the bench beyond 0.05 dB, 0.3 degrees, 0.1 % of input impedance, 1 % of noise or 0.5 % of its curve (0.0036 dB, 0.11 % of noise at tt). The lane's agreement figure stayed 3.60 % at tt and 4.74 % at ss, and the logic bench gave the same cases on both receivers. The committed AMI tables were generated again, since their curves had the old sweep's length.
   * - faults
     - The faults reran long benches at every corner of their rows: the pi bench at tt, ss and ff (about 150 CPU minutes) for the column-line fault, the logic bench with its model decks twice (about 45) for the trim and LMS faults, the whole routed flow (45 to 65) for the timing fault, and the frontend deck at three corners for the quad fault.
     - Each fault was aimed at a row of the bench that first showed it, and a fault reruns its row's bench at every corner of that row.
     - Each fault has a short bench at one corner, caught by value. pi_codes runs the sweep deck of codes 0 to 15 at tt (smallest step 1.10 ps clean, 0.0014 ps patched). trim_direction_typical holds the trim step at tt (1.58 mV clean, -1.58 mV patched, while the patched deck gives no value at ff). The LMS unit bench has a case in which h1 of either sign draws the tap towards it (12.07 and -12.22 against 12.11 and -12.11 clean, 0 to -54.5 patched). gain_law_span_typical holds the gain law at tt (24.64 dB clean, 5.66 dB patched, 5.62 to 5.65 dB at ss and ff). The timing fault's own test builds the logic to the clock tree and times it at the fast corner on estimated wires (hold slack +0.022 ns clean, -0.022 ns patched, against +0.024 and -0.024 ns after the route), about 3 CPU minutes a run.
   * - demux bench
     - beats_checked read 9 whatever the run held, so a run cut short still claimed every beat of the one-hot map.
     - The figure added the planned number of beats, not the beats read.
     - It counts the word clock edges read, and the row demux_beats holds 18 (9 for each divider start phase).
   * - demux bench
     - The deck ran 0.5 ns before the divider's reset and 0.4 ns after the last beat.
     - The reset release had been placed for an earlier clock start.
     - The reset releases after the first ck0 edge and the run ends 140 ps after the ninth beat of start phase 1 (7.3 ns in place of 7.9). Setup and hold stay 74.4 / 61.9, 72.8 / 54.6 and 76.4 / 65.3 ps at tt, ss and ff, and the deck takes 159.5 CPU seconds at ss against 167.5.
   * - slicer bench
     - The 0.53 V step map job took twice as long as the 0.47 V one.
     - It mapped every trim code at the corner's own wires, which no row judged (2.01 mV largest step at tt against 3.79 mV with doubled wires).
     - End codes only at the corner's wires, as at 0.47 V, and the full map at doubled wires, which trim_step_doubled_wires holds. At tt the bench took 4.23 CPU minutes against 5.06 under the same load, with the same offset (0.828 mV) and trim range.
   * - IBIS pin model
     - The .ibs gave 98.4 ohm and 211.75 fF at typ against the front end's 97.7 ohm and 210.7 fF.
     - It was made before the front end's repair, and nothing compared it with the blocks.
     - Regenerated by make ibis (97.70 ohm, 210.84 fF at typ). The lane at tt compares it with its own front end's input impedance over the gain codes and fails above 0.5 %. The stale file differed by 0.79 %, the new one by 0.09 %.
   * - IBIS-AMI view
     - On the committed tables the AMI view's Init picks CTLE 12 where the link model picks 13.
     - The optimum is flat. Init scores the linear cascade at chord gains and sets its levels from tx_swing without the channel's DC loss (5.2 % high), while the model scores the large-signal pulse, so CTLE 13 falls 1.14 % below 12 in Init and 0.68 % in the model.
     - Not changed in the product. The AMI test holds Init's codes within one code of the model's choice, its model score within 1 % and its model eye within 6 % (71.5 mV at Init's 16, 12, 5 against 75.5 mV at the model's 16, 13, 6).
   * - sign-off
     - In the clean-clone run the load stood near 30 on 8 cores and the lane, the longest chain of sign-off, ran at nice 5 beside the router.
     - Sign-off starts eight bench runs at once, each with its own pool, and the flow runs in a session of its own, which the scheduler weighs as one group against all of sign-off's benches, so the router on every core took half the machine.
     - The router runs on four threads (30.5 CPU minutes on three, against 45 to 65 on every core), the lane runs at full priority and the other simulation benches at nice 10, and every bench prints its own CPU minutes.
   * - sign-off
     - CI's run of bd599b6 stopped the flow at its own 22 minutes, where the clean-clone run of 5239b7d here had taken 12.2.
     - Here the kernel weighs each session as one group, so the flow's session got its four cores against the whole of sign-off. With the groups off (sched_autogroup_enabled = 0) the router's four threads shared the cores with about twenty ngspice processes at nice 0 and 10, and a run of the same code (bd599b6) took the flow 18.5 minutes, blocks 19.2, pi 17.1 and logic 9.4, each past half its time-out. CI's own setting was not read; this is the closest case found here.
     - Every simulation bench runs five nice levels lower (lane and slicer at 5, the others at 15), which keeps their ratio of 9 to 1 and puts the flow first either way. With the groups off the flow then took 12.4 minutes and the whole run 33.7. Each time-out is about twice the longest run with or without the groups, and the flow's twice the 22 minutes of CI.

2. Budgets Not Met
==================

The plan's budgets below are not met. None of them is a row of the
specification. Each figure comes from the block's own deck on transistors at
the corner named, run alone when the block was last changed.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - block
     - budget
     - measured
     - reason
   * - CI
     - the whole of .ci/run within 30 minutes, every bench within half its time-out
     - A clean-clone run of .ci/run took 68.4 minutes, of which the tests took 2.3, the spec rows 41.8 and the faults 23.7 (the layout fault reroutes the logic). The run of that release's final code took 64.2 minutes (spec rows 40.0, faults 20.8), and the run of the code with the phase interpolator's leaves (commit a1bffe0, pi bench not in sign-off) 66.4 minutes (spec rows 39.3, faults 23.9, the flow 30.4 and its fault's reroute 26). In that last run blocks at tt took 30.5 of 60 minutes and slicer at tt 31.8 of 50. With the pi bench and its fault in sign-off (commit 916f8ee) a clean-clone run took 106.9 minutes: tests 3.3, spec rows 60.1 and faults 42.6. The pi bench started after the first wave and took 26.6 to 27.1 of 90 minutes at each corner, and its fault reruns it one corner after another. blocks took 29.6 to 31.1 of 60 minutes, lane 34.4 to 35.5 of 90, slicer 33.4 of 50 at tt, logic 17.1 of 30 and flow 31.1 of 65, so blocks at tt and ss, slicer at tt and logic ran past half of their time-outs. The bench times below are from the first run. The spec rows took 41.8 minutes: lane 34.5 to 36.2, blocks
       30.0 to 32.0, slicer 34.2 at tt (10 at ss and ff, which started after
       the first wave), flow 31.5, logic 10.3, frontend 1.2 to 2.3, trim 2.0
       to 2.7 and ctle 0.1 to 0.2 minutes. blocks at tt (32.0 of 60) and
       slicer at tt (34.2 of 50) ran past half of their time-outs.
     - Nine benches start together with the flow, each with its own pools,
       so the load stood above 30 on 8 cores for the first half hour. The
       three attempts: the model decks in nine parts on a pool of two, the
       lane's transients on KLU, and the trim fault on a two-minute bench.
       A deck cache and a stored route would have cut the repeated model
       decks and the layout fault's second route, but benches of this
       project share no results and write no cache.
   * - link model
     - peak of the model's eye within 0.03 UI of the transistors'
     - 0.049 UI at tt, 0.014 UI at ss and 0.002 UI at ff, CI run
     - The top of the eye at tt is flat to 0.1 mV from 0.46 to 0.58 UI on
       transistors, and the model's right side falls about 4 mV faster, so
       the model's top ends earlier. Attempts: the slicers' kickback in the
       model (the tallest phases had stood 0.05 to 0.09 UI apart), the
       decks clocked with the lane's edges, and the peak taken halfway
       across the top.
   * - dfe_summer
     - tap range 0 to 120 mV
     - 126.8 mV at ff (129 mV at tt and ss); not measured again at the crossed corners
     - Half of the summer reference is fixed, so the full scale drops where the
       resistors are low against the devices.
   * - ctle_stage
     - CTLE2 output pole above 15 GHz
     - 14.9 GHz at ss with doubled wire loads (17.6 GHz at 1x)
     - The real summers load CTLE2 more than the stand-in pairs did. A 64-fin
       summer pair gave 15.35 GHz but left the summer tail 53 mV of margin
       at ss, and 420 ohm of summer degeneration gave 15.07 GHz at 1.2 dB
       less summer gain.
   * - sr_latch
     - output within 12 ps at ss
     - 15.3 ps at ss, 21.2 ps with doubled wire loads
     - The real load is the other phase's 64-fin tap pair, the demux's first
       level and 7 fF of wire, against 16 fins and 4 fF when the budget was
       set. The DFE loop still holds 17.5 ps of margin at ss with doubled
       wires, so the latch was not resized.
   * - strongarm
     - decision within 30 ps of the clock edge at ss for 10 mV input
     - 36.5 ps at ss and 0.47 V of input common mode, 37.7 ps with doubled
       wire loads (32.2 ps at 0.53 V)
     - Junction capacitance (33.4 ps at 0.50 V before the real loads) and the
       low end of the summer's common-mode window. The DFE loop holds.
   * - strongarm
     - trim range +-120 mV
     - +73.4 / -75.8 mV at ff and 0.47 V of input common mode (+88.7 /
       -91.6 mV at 0.53 V)
     - The input pair's gain rises at low common mode and the trim
       capacitors' weight does not. The range still covers about six
       sigma of the pre-trim offset.

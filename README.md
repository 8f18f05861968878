# Wickfin

Wickfin is one 12.5 Gb/s NRZ receive lane for the host-facing electrical side
of a four-lane optical-module retimer. It is designed on ASAP7 low-threshold
FinFETs (nmos_lvt, pmos_lvt) at 0.70 V, and its analog slice is a pre-layout design. The data
path is half rate: a tapped common-gate termination with a Gilbert-style gain
steering quad, two source-degenerated CTLE stages, and for each clock phase a
current summer with a one-tap direct DFE, StrongARM data and error slicers, SR
latches and a 1:4 transistor demultiplexer. The slice hands 8 data and 8 error
bits to the logic at 1.5625 GHz. Each summer holds its output common mode
with a servoed replica of its loads and tail. The SystemVerilog logic calibrates the
slicers, sweeps the CTLE, adapts the gain and the DFE tap by sign-sign LMS and
checks PRBS7 or PRBS31. A bit-by-bit link model, built from the blocks' own
simulations at each corner, trains the logic in Icarus, gives the transistor
lane its codes and gives the error-rate estimate. The logic is placed and
routed by the kit's stock OpenROAD flow, and an IBIS-AMI view (.ibs pin model,
.ami file and a C++ model library) is built from the transistor blocks for
board and package teams.

```
 pads        rx_term_vga       ctle_stage x2          rx_phase (one per clock phase, x2)
 inp/inn --> CG + steering --> CTLE1 --> CTLE2 --+--> dfe_summer --> strongarm D --> sr_latch --> demux_1to4 --> data[3:0]
 200 fF/side    ^ vgp/vgn                        |        ^  tap       strongarm E --> sr_latch --> demux_1to4 --> err[3:0]
             gain_dac <- vga_code                |        +-- data latch of the other phase
 ck0/ck180 --> clk_buf x2 --> slicers and clk_div --> demux clocks, clk_word (1.5625 GHz) --> logic
 iref -------> bias --> CG gate (constant-gm), tails (replica), gain DAC current (PTAT over R)
```

## Results

Every figure below comes from the `signoff run signoff/wickfin.toml` that
`.ci/run` made on a clean clone of 3d49577, at wscale = 1. That run took 34.1
minutes and 219 CPU minutes on 8 cores (datasheet section 14). Block and lane figures are
transistor-level simulations of the schematic netlists in ngspice, every device with
the junction area and perimeter of its source and drain; the channel
rows are an ngspice AC analysis of the passive channel subcircuit; rows marked
model come from the link model built from that corner's block simulations.
The lane compares the bits it names, so a transistor run proves no error rate
beyond that count; the error rate is an estimate of the model at the stated noise
(1 mV rms slicer noise besides the circuit noise) and jitter (0.5 ps and
0.3 ps rms).

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors, aggressors on | 0 | 0 of 184 bits | 0 of 184 bits | 0 of 192 bits | transistors, lane |
| inner eye height at the sampling instant (tallest) | ≥ 35 mV at ss | 67.0 mV (67.0 mV) | 64.5 mV (65.0 mV) | 57.5 mV (60.0 mV) | transistors, lane |
| inner eye width | ≥ 0.30 UI | 0.83 UI | 0.87 UI | 0.85 UI | transistors, lane |
| sampling instant less the eye centre | ±0.05 UI | 0.001 UI | 0.005 UI | 0.007 UI | transistors, lane |
| energy per bit, clock buffers included | ≤ 1.5 pJ/b at tt | 0.78 pJ/b | 0.65 pJ/b | 1.05 pJ/b | transistors, lane |
| model against transistors, eye height at the sampling instant | ≤ 20 % | 3.6 % | 4.7 % | 3.4 % | model and transistors, lane |
| input resistance, lowest / highest | 75 to 125 ohm | 97.7 / 97.7 ohm | 117.6 / 117.8 ohm | 77.9 / 78.0 ohm | transistors, blocks |
| input resistance at ±0.4 V, lowest / highest | 75 to 125 ohm | 97.7 / 97.8 ohm | 117.6 / 117.8 ohm | 78.0 / 78.0 ohm | transistors, blocks |
| input resistance spread over the gain range | ≤ 5 % | 0.07 % | 0.15 % | 0.06 % | transistors, blocks |
| gain range | ≥ 12 dB | 24.6 dB | 25.3 dB | 24.5 dB | transistors, blocks |
| return loss at min / max gain | ≤ -8 dB | -14.0 / -13.9 dB | -12.0 / -12.0 dB | -13.9 / -13.9 dB | transistors, blocks |
| CTLE boost at 6.25 GHz, top code | ≥ 10 dB at ss | 18.9 dB | 18.6 dB | 17.1 dB | transistors, blocks |
| slicer offset after trim, 20 mismatch seeds | ≤ 8 mV | 0.83 mV | 0.98 mV | 0.70 mV | transistors, slicer |
| estimated BER at the sampling instant, aggressors on (stretch) | ≤ 1e-12 | 1e-18.9 | 1e-23.3 | 1e-17.1 | model, blocks |
| channel loss at 6.25 GHz | ≥ 16 dB | 16.25 dB | 16.25 dB | 16.25 dB | ngspice AC, blocks |
| weaker aggressor FEXT at 6.25 GHz | ≥ -35 dB | -34.68 dB | -34.68 dB | -34.68 dB | ngspice AC, blocks |
| adaptation settling after the CTLE sweep (stretch) | ≤ 10 us | 0.33 us | 0.82 us | 1.07 us | model and logic, blocks |
| failed checks of the logic bench | 0 | 1 of 15 cases (reach_beyond, open) |  |  | logic on the model at tt, logic |
| outputs unknown after reset | 0 | 0 |  |  | Icarus, logic |
| IBIS-AMI against transistors, eye height at the sampling instant | ≤ 20 % | 1.8 % |  |  | AMI view and transistors, lane |
| routing violations of the logic | 0 | 0 |  |  | stock OpenROAD flow, flow |
| worst setup slack, slow / fast corner, 5 % derate | ≥ 0 ns | 0.263 / 0.403 ns |  |  | OpenSTA on the routed logic, flow |
| worst hold slack, slow / fast corner, 5 % derate | ≥ 0 ns | 0.025 / 0.024 ns |  |  | OpenSTA on the routed logic, flow |

The phase interpolator's rows and power come from the pi bench of the same run
(transistors). They are met at every corner except the shortest slicer clock
pulse at ss, which is listed below.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| smallest / largest interpolator step | 0.3 to 2.5 ps | 0.95 / 1.89 ps | 0.93 / 2.27 ps | 0.79 / 1.73 ps | transistors, pi |
| interpolator INL over the turn | ≤ 4 ps | 1.55 ps | 2.85 ps | 1.99 ps | transistors, pi |
| ck180 against half a period after ck0 | ≤ 2.5 ps | 0.13 ps | 1.08 ps | 0.14 ps | transistors, pi |
| shortest slicer clock pulse while the code steps | ≥ 60 ps | 75.0 ps | 56.0 ps (open) | 77.4 ps | transistors, pi |
| interpolator power | ≤ 1.5 mW at tt | 0.60 mW | 0.40 mW | 0.85 mW | transistors, pi |

The lane's codes are the ones the logic holds at READY after training on the
link model of that corner: gain, CTLE and tap of 16, 13, 5 at tt, 20, 9, 1 at
ss and 15, 15, 5 at ff, each tap with sign 0, and the error trims 36 steps
above the data trims. The aggressors run PRBS9 and PRBS11 against the victim's
PRBS7, each from the phase that the model finds worst at those codes (0.531,
0.484 and 0.516 UI). The eye height is taken at the instant the slicers sample,
with the tallest height over the UI in brackets. The
datasheet (doc/datasheet.rst) gives the logic, its bench cases, the block
margins, the crossed corners and the doubled wire loads, the logic's layout
and the IBIS-AMI view. The flow and AMI rows have no slice corner: the flow
times its own slow and fast libraries, and the AMI view is built at tt.

## Set-up

Two commands do all set-up on a fresh machine of this kind (ngspice, xschem,
Icarus Verilog, Verilator, Yosys, g++, OpenROAD with the stock flow under
`$FLOW_HOME` and the ASAP7 kit under `$PDK_ROOT` are on it; the Python
packages, cocotb and pyibis-ami among them, come from requirements.txt). The first runs the main job,
the transistor lane at the typical corner; the second runs the tests.

```
make lane CORNER=tt
make test
```

The sign-off is `signoff`, a tool that the project needs and that is
installed on the machine. `signoff run signoff/wickfin.toml` runs every bench
at the tt, ss and ff corners, the logic's flow and the faults, and holds each
figure to the specification. Only a last line of `SIGNOFF PASS` is signed off.
`signoff/pending` lists every row not yet met and every part not yet built, and
`.ci/run` prints it. While it holds rows, the last line of a passing run is
`SIGNOFF OPEN`, and only when it is empty does `.ci/run` apply the release bars
(`signoff run signoff/wickfin.toml --release`), under which an open item fails.
It now holds the phase interpolator's part in the lane and the logic bench's
miss at the edge of reach: a channel 1 dB beyond the model's 1e-12 reach still
trains to READY. The interpolator (xschem/phase_interp.sch) and its retiming
bank (xschem/pi_retime.sch) are drawn from the small leaves in xschem/interp/,
and the pi bench runs them in the slice's clock loads at every corner
in sign-off. The lane still takes ck0 and ck180 from the bench, and the model
does not yet take the interpolator's measured phase. The clock-recovery rows
(acquisition, tracking and jitter tolerance) stand open until the loop is
built.

Every fault of sign-off runs on a short bench at one corner: the column-line
fault of the interpolator on one sweep deck of codes 0 to 15 at tt
(`pi_codes`), the swapped trim capacitors on the trim deck at tt, the swapped
steering drain on the frontend deck at tt, the LMS tap sign on its unit bench,
and the timing script without the clock tree on the logic built to its clock
tree and timed there (`make flow-tree`), with no second route. Every bench
prints its own CPU minutes (`cpu_minutes`).

Other targets: `make blocks`, `make slicer` and `make reach` at `CORNER=C`,
`make logic` for the logic bench, `make plots CORNER=C` after a lane run,
`make pi CORNER=C` for the phase interpolator, `make flow-tree` for the logic timed after its clock tree, `make trace` after a logic run, `make reach-edge` for the logic's reach cases at ss and ff, `make -j4 wires2` for every bench at
doubled wire loads, `make flow` for the logic's layout and timing, `make ami`
for the IBIS-AMI kit in build/ami, `make ibis` and `make ami-tables` to
regenerate the pin model and the model's tables from transistors, and
`make ami-plot` and `make layout-png` for the datasheet's pictures.

## Layout

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, the interpolator's small leaves (xschem/interp/), the ASAP7 device symbols, xschemrc |
| spice/ | rx_phase.sp, rx_slice.sp, the channel subcircuit and its generator |
| benches/ | block decks, the model's measurement decks, the blocks, lane, slicer, pi, flow and reach scripts, the channel's pulse check and plot, and their Python package |
| model/ | the channel model, the bit patterns and aggressors, the measured receiver, the link model, the beat-by-beat slice model, the inner eye, the statistical eye and the reach sweep; it imports nothing from benches/ |
| rtl/ | the SystemVerilog logic, one module a file, top wickfin_logic |
| tb/ | the cocotb logic bench against the link model, its Icarus top and the logic's unit benches (tb/units/) |
| flow/ | the OpenROAD configuration, constraints and the flow script |
| ami/ | the .ibs pin model, the .ami file, the C++ AMI model, its tables and their generator |
| signoff/ | wickfin.toml, the copied limits, pending |
| tests/ | unit tests, tests/cases/, tests/faults/ |
| doc/ | datasheet.rst, design_review.rst, design_notes.rst, plots |

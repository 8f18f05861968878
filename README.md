# Wickfin

Wickfin is one 12.5 Gb/s NRZ receive lane for the host-facing electrical side
of a four-lane optical-module retimer. It is designed on ASAP7 low-threshold
FinFETs (nmos_lvt, pmos_lvt) at 0.70 V and is a pre-layout design. The data
path is half rate: a tapped common-gate termination with a Gilbert-style gain
steering quad, two source-degenerated CTLE stages, and for each clock phase a
current summer with a one-tap direct DFE, StrongARM data and error slicers, SR
latches and a 1:4 transistor demultiplexer. The slice hands 8 data and 8 error
bits to the logic at 1.5625 GHz.

```
 pads        rx_term_vga       ctle_stage x2          rx_phase (one per clock phase, x2)
 inp/inn --> CG + steering --> CTLE1 --> CTLE2 --+--> dfe_summer --> strongarm D --> sr_latch --> demux_1to4 --> data[3:0]
 200 fF/side    ^ vgp/vgn                        |        ^  tap       strongarm E --> sr_latch --> demux_1to4 --> err[3:0]
             gain_dac <- vga_code                |        +-- data latch of the other phase
 ck0/ck180 --> clk_buf x2 --> slicers and clk_div --> demux clocks, clk_word (1.5625 GHz) --> logic
 iref -------> bias --> CG gate (constant-gm), tails
```

## Results

Every figure below comes from transistor-level simulation of the schematic
netlists in ngspice, except the channel rows (ngspice AC of the passive channel
subcircuit). Block rows are from `signoff sim signoff/wickfin.toml blocks
--corner C`; lane rows are from `make lane CORNER=C` (benches/lane.py), both at
wscale = 1. The lane compares the bits it names; a transistor run proves no
error rate beyond that count.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors, aggressors on | 0 | 0 of 160 bits | 0 of 152 bits | 0 of 160 bits | transistors, lane |
| inner eye height at the data slicer input | >= 35 mV at ss | 81.9 mV | 86.1 mV | 88.5 mV | transistors, lane |
| inner eye width | >= 0.30 UI | 0.80 UI | 0.84 UI | 0.80 UI | transistors, lane |
| energy per bit, clock buffers included | <= 1.5 pJ/b at tt | 0.70 pJ/b | 0.55 pJ/b | 0.89 pJ/b | transistors, lane |
| sampling instant less eye centre | (plan: within 0.05 UI) | -0.025 UI | -0.014 UI | +0.015 UI | transistors, lane |
| mean differential pad voltage | (plan: within 5 mV) | 1.5 mV | 1.6 mV | 1.3 mV | transistors, lane |
| input resistance, lowest / highest | 75 to 125 ohm | 98.4 / 98.8 ohm | 121.1 / 121.7 ohm | 77.6 / 77.8 ohm | transistors, blocks |
| input resistance spread over codes | <= 5 % | 0.32 % | 0.45 % | 0.23 % | transistors, blocks |
| gain range | >= 12 dB | 22.2 dB | 22.5 dB | 23.0 dB | transistors, blocks |
| return loss at min / max gain | <= -8 dB | -13.9 / -13.9 dB | -11.7 / -11.7 dB | -13.8 / -13.8 dB | transistors, blocks |
| CTLE boost at 6.25 GHz, top code | >= 10 dB at ss | 18.1 dB | 14.6 dB | 18.0 dB | transistors, blocks |
| channel loss at 6.25 GHz | >= 16 dB | 16.25 dB | 16.25 dB | 16.25 dB | ngspice AC, blocks |
| weaker aggressor FEXT at 6.25 GHz | >= -35 dB | -34.68 dB | -34.68 dB | -34.68 dB | ngspice AC, blocks |
| slicer offset after trim | <= 8 mV | not built | | | |
| link model and IBIS-AMI agreement | <= 20 % | not built | | | |

The lane's codes (VGA, CTLE and tap) are 3, 15, 9 at tt, 3, 15, 4 at ss and
6, 15, 14 at ff, each tap with sign 0. They come from a short search on the
transistors' AC transfers in benches/lane.py, which also starts each
aggressor at its worst phase. The logic, which is not built yet, replaces
that search. The datasheet (doc/datasheet.rst) gives the block margins and
every figure at doubled wire loads.

## Set-up

Two commands do all set-up on a fresh machine of this kind (ngspice, xschem
and the ASAP7 kit under `$PDK_ROOT` are on it). The first runs the main job,
the transistor lane at the typical corner; the second runs the tests.

```
make lane CORNER=tt
make test
```

The sign-off is `signoff`, a tool that the project needs and that is
installed on the machine. `signoff run signoff/wickfin.toml` runs every bench
at the tt, ss and ff corners and holds each figure to the specification. Only a
last line of `SIGNOFF PASS` is signed off. `signoff/pending` lists every row not
yet met and every part not yet built, and `.ci/run` prints it.

## Layout

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, the ASAP7 device symbols, xschemrc |
| spice/ | rx_phase.sp, rx_slice.sp, the channel subcircuit and its generator |
| benches/ | block decks, the blocks and lane scripts and their Python package |
| model/ | the channel model |
| signoff/ | wickfin.toml, the copied limits, pending |
| tests/ | unit tests, tests/cases/ |
| doc/ | datasheet.rst, design_review.rst, design_notes.rst, plots |

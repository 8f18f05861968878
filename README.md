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
 ck0/ck180 --> clk_buf x2 --> slicers;  clk_div --> demux clocks, clk_word (1.5625 GHz) --> logic
 iref -------> bias --> CG gate (constant-gm), tails
```

## Results

RESULTS_TABLE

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
| spice/ | rx_phase.sp, rx_slice.sp, the channel subcircuit and its generator, the behavioural view |
| benches/ | block decks, the blocks and lane scripts and their Python package |
| model/ | the channel model |
| signoff/ | wickfin.toml, the copied limits, pending |
| tests/ | unit tests, tests/cases/ |
| doc/ | datasheet.rst, design_review.rst, design_notes.rst, plots |

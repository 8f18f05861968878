#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_phase_interp.py      writes the interpolator and retiming bank leaves
# ------------------------------------------------------------------------------
import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Sizes in fins
# ------------------------------------------------------------------------------
BUS_P, BUS_N       = 4, 4       # phase bus tristate, stacked
UNIT_P, UNIT_N     = 1, 1       # mixing unit tristate per weight, stacked
FIRST_P, FIRST_N   = 16, 12     # first output inverter
DRIVE_P, DRIVE_N   = 12, 9      # output driver into one clk_buf
UNITS              = 32

# Unit weights in thermometer order, in fins per device. With 32 equal units
# the last eight steps of every quadrant were 0.7 to 0.9 ps against 1.4 ps
# for the others, which bowed the transfer by 3 to 4 ps. Doubling the last
# four brings the steps to 0.9 to 1.8 ps and the bow under 2 ps.
UNIT_WEIGHTS       = [1] * 28 + [2] * 4

# The mixing cap follows the total weight, so the ramp keeps its slew.
MIX_CAP            = f"'{60 * sum(UNIT_WEIGHTS) / 32:g}f*cscale'"
SETTLE_RES         = "'2.5k*rscale'"
FILTER_CAP         = "'8f*cscale'"

# At 8 fF a unit switched about 210 ps after the bank's sample, during the
# mixing ramp of the next output edge, so that edge moved only half a step.
UNIT_FILTER_CAP    = "'4f*cscale'"

WIRE       = "'0.15f*wscale'"
BUS_WIRE   = "'1f*wscale'"
LINE_WIRE  = "'0.5f*wscale'"


class Sheet:
    """Devices, pins and wire loads of one xschem leaf, placed on a grid."""

    def __init__(self, cell, description):
        self.cell = cell
        self.description = description
        self.lines = []
        self.devices = 0
        self.labels = 0
        self.column = 0
        self.row = 0
        self.nets = []
        self.loads = {}

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")
        if net not in ("vdd", "vss") and net not in self.nets:
            self.nets.append(net)

    def mos(self, kind, drain, gate, source, nfin, note):
        x, y = self.column * 600, self.row * 260
        self.devices += 1
        body = "vdd" if kind == "p" else "vss"
        top, bottom = (source, drain) if kind == "p" else (drain, source)
        self.lines.append(f"C {{{kind}mos_lvt.sym}} {x} {y} 0 0 {{name=N{self.devices} nfin={nfin} nf=1}}")
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, body, 1)
        if note:
            self.lines.append(f"T {{{note}}} {x - 20} {y + 50} 0 0 0.16 0.16 {{}}")
        self.column += 1
        if self.column == 8:
            self.column = 0
            self.row += 1

    def passive(self, symbol, name, top, bottom, value, note):
        x, y = self.column * 600, self.row * 260
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} value=\"{value}\" m=1}}")
        self.label(x, y - 30, top, 1)
        self.label(x, y + 30, bottom, 1)
        self.lines.append(f"T {{{note}}} {x + 20} {y + 40} 0 0 0.16 0.16 {{}}")
        self.column += 1
        if self.column == 8:
            self.column = 0
            self.row += 1

    def break_row(self):
        if self.column:
            self.column = 0
            self.row += 1

    # gates

    def inverter(self, a, y, p, n, note):
        self.mos("p", y, a, "vdd", p, note)
        self.mos("n", y, a, "vss", n, note)

    def nand(self, inputs, y, note, p=1, n=2):
        for a in inputs:
            self.mos("p", y, a, "vdd", p, note)
        below = y
        for index, a in enumerate(inputs):
            node = "vss" if index == len(inputs) - 1 else f"{y}_pd{index}"
            self.mos("n", below, a, node, n, note)
            below = node

    def nor(self, inputs, y, note, p=2, n=1):
        for a in inputs:
            self.mos("n", y, a, "vss", n, note)
        above = y
        for index, a in enumerate(inputs):
            node = "vdd" if index == len(inputs) - 1 else f"{y}_pu{index}"
            self.mos("p", above, a, node, p, note)
            above = node

    def and_or_invert(self, a1, a2, b, y, note):
        """y = not (a1 and a2 or b)"""
        self.mos("n", y, a1, f"{y}_pd", 2, note)
        self.mos("n", f"{y}_pd", a2, "vss", 2, note)
        self.mos("n", y, b, "vss", 1, note)
        self.mos("p", y, b, f"{y}_pu", 2, note)
        self.mos("p", f"{y}_pu", a1, "vdd", 2, note)
        self.mos("p", f"{y}_pu", a2, "vdd", 2, note)

    def or_and_invert(self, a1, a2, b, y, note):
        """y = not ((a1 or a2) and b)"""
        self.mos("p", y, a1, f"{y}_pu", 2, note)
        self.mos("p", f"{y}_pu", a2, "vdd", 2, note)
        self.mos("p", y, b, "vdd", 1, note)
        self.mos("n", y, b, f"{y}_pd", 2, note)
        self.mos("n", f"{y}_pd", a1, "vss", 2, note)
        self.mos("n", f"{y}_pd", a2, "vss", 2, note)

    def select(self, zero, one, s, s_b, y, note):
        """y = one when s is high, else zero, through two transmission gates"""
        self.mos("n", y, s_b, zero, 1, note)
        self.mos("p", y, s, zero, 1, note)
        self.mos("n", y, s, one, 1, note)
        self.mos("p", y, s_b, one, 1, note)

    def tristate(self, a, y, enable, enable_b, p, n, note, tag=None):
        """inverting, enabled when enable is high; enable devices sit at the output"""
        stack = f"{y}_{tag or a}"
        self.mos("p", f"{stack}_pu", a, "vdd", p, note)
        self.mos("p", y, enable_b, f"{stack}_pu", p, note)
        self.mos("n", y, enable, f"{stack}_pd", n, note)
        self.mos("n", f"{stack}_pd", a, "vss", n, note)

    # sheet text

    def load(self, net, value):
        self.loads[net] = value

    def text(self, pins):
        out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
               "L 4 0 -300 2400 -300 {}",
               f"T {{{self.cell}.sch}} 0 -280 0 0 0.5 0.5 {{}}",
               f"T {{{self.description}}} 800 -280 0 0 0.5 0.5 {{}}",
               "L 4 0 -230 2400 -230 {}"]
        out += self.lines
        y = (self.row + 2) * 260
        for index, (net, direction) in enumerate(pins):
            symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
            out.append(f"C {{{symbol}.sym}} {(index % 12) * 200} {y + (index // 12) * 100} 0 0 "
                       f"{{name=p{index + 1} lab={net}}}")
        y += 400
        out.append(f"T {{wire load, 0.15 fF on every local net, more on the long lines}} 0 {y - 60} 0 0 0.3 0.3 {{}}")
        port_nets = {net for net, _ in pins}
        loaded = [net for net in self.nets if net not in port_nets or self.loads.get(net)]
        for index, net in enumerate(loaded):
            x, row = (index % 16) * 150, y + (index // 16) * 150
            value = self.loads.get(net, WIRE)
            out.append(f"C {{capa.sym}} {x} {row} 0 0 {{name=C{index + 1} value=\"{value}\" m=1}}")
            self.label(x, row - 30, net, 1)
            self.label(x, row + 30, "vss", 1)
            out += self.lines[-2:]
            del self.lines[-2:]
        return "\n".join(out) + "\n"


def symbol_text(pins):
    inputs = [(net, d) for net, d in pins if d == "in"]
    outputs = [(net, d) for net, d in pins if d == "out"]
    height = 20 * max(len(inputs), len(outputs)) + 20
    top = -height // 2
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"P 4 5 -80 {top} 80 {top} 80 {-top} -80 {-top} -80 {top} {{}}"]
    boxes, texts = [], []
    left = right = 0
    for net, direction in pins:
        if direction == "in":
            y = top + 20 + 20 * left
            left += 1
            boxes.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir=in}}")
            texts.append(f"T {{{net}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
        elif direction == "out":
            y = top + 20 + 20 * right
            right += 1
            boxes.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={net} dir=out}}")
            texts.append(f"T {{{net}}} 75 {y - 6} 0 1 0.15 0.15 {{}}")
        else:
            y = top if net == "vdd" else -top
            boxes.append(f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name={net} dir=inout}}")
            texts.append(f"T {{{net}}} -8 {y + 4 if net == 'vdd' else y - 16} 0 0 0.15 0.15 {{}}")
    out += boxes + texts
    out += ["T {@symname} -30 -6 0 0 0.2 0.2 {}", f"T {{@name}} -30 {-top + 4} 0 0 0.2 0.2 {{}}"]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Phase interpolator
# ------------------------------------------------------------------------------

def phase_interp():
    sheet = Sheet("phase_interp", "phase interpolator, generated by gen_phase_interp.py")
    pins = [("ckq0", "in"), ("ckq90", "in"), ("ckq180", "in"), ("ckq270", "in")]
    pins += [(f"code{bit}", "in") for bit in range(6, -1, -1)] + [("select_i", "in")]
    pins += [("ckp", "out"), ("ckn", "out"), ("vdd", "inout"), ("vss", "inout")]

    # code bits and their complements
    for bit in range(7):
        sheet.inverter(f"code{bit}", f"code{bit}_b", 1, 1, "code complement")
    sheet.break_row()

    # quadrant selects, select_i retimed in the bank as code6 xor code5
    sheet.passive("capa", "CFILTERI", "select_i", "vss", FILTER_CAP,
                  "paces the in-phase swap with the unit selects")
    sheet.inverter("select_i", "select_i_b", 1, 1, "in-phase select complement")
    sheet.break_row()

    # column thermometer, complemented: column_lt_b[c] low when c < code[2:0]
    note = "column thermometer of code[2:0]"
    sheet.nor(["code2", "code1", "code0"], "column_lt_b0", note)
    sheet.nor(["code2", "code1"], "column_lt_b1", note)
    sheet.and_or_invert("code1", "code0", "code2", "column_lt_b2", note)
    sheet.inverter("code2", "column_lt_b3", 1, 1, note)
    sheet.or_and_invert("code1", "code0", "code2", "column_lt_b4", note)
    sheet.nand(["code2", "code1"], "column_lt_b5", note)
    sheet.nand(["code2", "code1", "code0"], "column_lt_b6", note)
    sheet.break_row()
    for column in range(7):
        sheet.inverter(f"column_lt_b{column}", f"column_lt{column}", 1, 1, "column thermometer true")
    sheet.break_row()

    # odd quadrants count down: the column line is the thermometer xor code5
    for column in range(7):
        sheet.select(f"column_lt{column}", f"column_lt_b{column}", "code5", "code5_b", f"column{column}",
                     "column line, thermometer xor code5")
    sheet.inverter("code5_b", "column7", 1, 1, "last column line is code5 itself")
    sheet.break_row()

    # rows of eight units from code[4:3]: equal row, and rows wholly on
    note = "row decode of code[4:3]"
    sheet.nor(["code4", "code3"], "row_equal0", note)
    sheet.nor(["code4", "code3_b"], "row_equal1", note)
    sheet.nor(["code4_b", "code3"], "row_equal2", note)
    sheet.nor(["code4_b", "code3_b"], "row_equal3", note)
    sheet.break_row()
    note = "rows below the code in even quadrants, above it in odd ones"
    sheet.nor(["code5", "row_equal0"], "row_above0", note)
    sheet.select("code4", "row_equal0", "code5", "code5_b", "row_above1", note)
    sheet.select("row_equal3", "code4_b", "code5", "code5_b", "row_above2", note)
    sheet.nor(["code5_b", "row_equal3"], "row_above3", note)
    sheet.break_row()

    # unit selects: unit k on the quadrature bus when (k < code[4:0]) xor code5
    for unit in range(UNITS):
        row, column = divmod(unit, 8)
        note = "unit select" if unit == 0 else ""
        sheet.and_or_invert(f"row_equal{row}", f"column{column}", f"row_above{row}", f"unit_b{unit}", note)
        sheet.passive("capa", f"CFILTER{unit}", f"unit_b{unit}", "vss", UNIT_FILTER_CAP,
                      "slows the select so a decoder glitch cannot flip the unit" if unit == 0 else "as CFILTER0")
        sheet.inverter(f"unit_b{unit}", f"unit{unit}", 1, 1, note)
    sheet.break_row()

    # two equal halves, the ckn half fed the opposite phases
    for half, phases in (("p", ("ckq0", "ckq180", "ckq90", "ckq270")),
                         ("n", ("ckq180", "ckq0", "ckq270", "ckq90"))):
        first, second, early, late = phases
        note = f"{'ckp' if half == 'p' else 'ckn'} phase bus, weak stacked driver slows the edge past 40 ps"
        sheet.tristate(first, f"inphase_{half}", "select_i_b", "select_i", BUS_P, BUS_N, note)
        sheet.tristate(second, f"inphase_{half}", "select_i", "select_i_b", BUS_P, BUS_N, note)
        sheet.tristate(early, f"quadrature_{half}", "code6_b", "code6", BUS_P, BUS_N, note)
        sheet.tristate(late, f"quadrature_{half}", "code6", "code6_b", BUS_P, BUS_N, note)
        sheet.break_row()
        for unit in range(UNITS):
            weight = UNIT_WEIGHTS[unit]
            note = ""
            if unit == 0:
                note = "mixing unit, weight 1"
            elif weight == 2:
                note = "weight 2, its step was about 0.75 ps at weight 1"
            sheet.tristate(f"inphase_{half}", f"mix_{half}", f"unit_b{unit}", f"unit{unit}",
                           UNIT_P * weight, UNIT_N * weight, note, f"inphase{unit}")
            sheet.tristate(f"quadrature_{half}", f"mix_{half}", f"unit{unit}", f"unit_b{unit}",
                           UNIT_P * weight, UNIT_N * weight, note, f"quadrature{unit}")
        sheet.break_row()
        # The first inverter must outweigh the settling resistor. At 4/3 fins
        # against 5 kohm its gain fell below one at ss and ck0 stopped short of
        # the clk_buf threshold. The resistor is kept low because the units' net
        # current at ss, from bus edges that do not finish, flows through it and
        # moves the duty cycle by about that current times the resistance.
        sheet.passive("capa", f"C{half.upper()}MIX", f"mix_{half}", "vss", MIX_CAP,
                      "mixing cap, the units' currents ramp it, scaled with the total weight")
        sheet.passive("res", f"R{half.upper()}MIX", f"mix_{half}", f"first_{half}", SETTLE_RES,
                      "holds the ramp's centre on the inverter's threshold")
        sheet.inverter(f"mix_{half}", f"first_{half}", FIRST_P, FIRST_N, "squares the ramp")
        sheet.inverter(f"first_{half}", f"ck{half}", DRIVE_P, DRIVE_N, "drives one clk_buf input")
        sheet.break_row()
        for net in (f"inphase_{half}", f"quadrature_{half}", f"mix_{half}"):
            sheet.load(net, BUS_WIRE)

    for line in ([f"column{c}" for c in range(8)] + [f"row_equal{r}" for r in range(4)]
                 + [f"row_above{r}" for r in range(4)] + ["select_i", "select_i_b"]
                 + [f"code{b}_b" for b in range(7)]):
        sheet.load(line, LINE_WIRE)
    return sheet, pins


# ------------------------------------------------------------------------------
# Retiming bank
# ------------------------------------------------------------------------------

def pi_retime():
    sheet = Sheet("pi_retime", "interpolator code retiming bank, generated by gen_phase_interp.py")
    pins = [(f"d{bit}", "in") for bit in range(6, -1, -1)] + [("ck", "in")]
    pins += [(f"q{bit}", "out") for bit in range(6, -1, -1)] + [("select_i", "out"), ("vdd", "inout"), ("vss", "inout")]

    # local clocks: the bank samples on the falling edge of ck
    sheet.inverter("ck", "sample", 2, 2, "local clock, rises as ck falls")
    sheet.inverter("sample", "sample_b", 3, 2, "local clock complement")
    sheet.break_row()

    # The in-phase select is formed ahead of its own flop, so it cannot glitch
    # when code6 and code5 flip together (63 to 64 and the wrap). A runt on it
    # slows the in-phase bus driver through its enable and cuts a clock pulse.
    sheet.inverter("d6", "d6_b", 1, 1, "in-phase select, d6 xor d5")
    sheet.inverter("d5", "d5_b", 1, 1, "")
    sheet.select("d5", "d5_b", "d6", "d6_b", "select_next", "")
    sheet.break_row()

    flops = [(f"d{bit}", f"q{bit}", str(bit)) for bit in range(6, -1, -1)] + [("select_next", "select_i", "_select")]
    for data, out, tag in flops:
        master, slave = f"master{tag}", f"slave{tag}"
        first = tag == "6"
        sheet.mos("n", master, "sample_b", data, 2, "master gate, open while sample is low" if first else "")
        sheet.mos("p", master, "sample", data, 2, "")
        sheet.inverter(master, f"{master}_b", 1, 1, "master inverter" if first else "")
        sheet.tristate(f"{master}_b", master, "sample", "sample_b", 1, 1,
                       "master keeper, closes as the gate opens" if first else "")
        sheet.mos("n", slave, "sample", f"{master}_b", 2, "slave gate, open while sample is high" if first else "")
        sheet.mos("p", slave, "sample_b", f"{master}_b", 2, "")
        sheet.inverter(slave, out, 2, 2, "slave inverter, drives the decoder" if first else "")
        sheet.tristate(out, slave, "sample_b", "sample", 1, 1,
                       "slave keeper, closes as the gate opens" if first else "")
        sheet.break_row()
    sheet.load("sample", LINE_WIRE)
    sheet.load("sample_b", LINE_WIRE)
    return sheet, pins


def main():
    parser = argparse.ArgumentParser(description="Write phase_interp and pi_retime schematics and symbols.")
    parser.add_argument("--dir", default=str(HERE))
    folder = Path(parser.parse_args().dir)
    for sheet, pins in (phase_interp(), pi_retime()):
        (folder / f"{sheet.cell}.sch").write_text(sheet.text(pins))
        (folder / f"{sheet.cell}.sym").write_text(symbol_text(pins))


if __name__ == "__main__":
    main()

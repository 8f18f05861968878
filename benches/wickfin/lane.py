# ------------------------------------------------------------------------------
# lane.py                  transistor lane deck and its comparison
# ------------------------------------------------------------------------------
import dataclasses

import numpy as np

from . import measure, spice, stimulus

UI = stimulus.UI
SENT_STATE = 0x7F
AGGRESSORS = (("agg1", 0x35, +100e-6), ("agg2", 0x4A, -100e-6))
CHANNEL = "$ROOT/spice/channel.sp"
OUTPUTS = [f"data{phase}_{bit}" for phase in (0, 1) for bit in (3, 2, 1, 0)] + \
          [f"err{phase}_{bit}" for phase in (0, 1) for bit in (3, 2, 1, 0)]


@dataclasses.dataclass
class Codes:
    vga: int = 31
    ctle: int = 15
    tap: int = 0
    tap_sign: int = 1
    trim_d0: int = 0
    trim_d1: int = 0
    trim_e0: int = 30
    trim_e1: int = 30


def bits_of(value, width, signed=False):
    if signed:
        if not -(1 << (width - 1)) <= value < (1 << (width - 1)):
            raise ValueError(f"{value} does not fit {width} signed bits")
        value &= (1 << width) - 1
    elif not 0 <= value < (1 << width):
        raise ValueError(f"{value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def code_pins(codes):
    """Slice code pins, MSB first, with their levels (1 = vdd)."""
    pins = []
    pins += [(f"vga_code{4 - i}", b) for i, b in enumerate(bits_of(codes.vga, 5))]
    pins += [(f"ctle_code{3 - i}", b) for i, b in enumerate(bits_of(codes.ctle, 4))]
    pins += [(f"tap{5 - i}", b) for i, b in enumerate(bits_of(codes.tap, 6))]
    pins += [("tap_sign", codes.tap_sign)]
    for name in ("trim_d0", "trim_d1", "trim_e0", "trim_e1"):
        pins += [(f"{name}_{6 - i}", b) for i, b in enumerate(bits_of(getattr(codes, name), 7, signed=True))]
    return pins


def slice_instance(codes):
    pins = code_pins(codes)
    names = " ".join(name for name, _ in pins)
    outputs = " ".join(OUTPUTS)
    instance = f"xslice rxp rxn ck0 ck180 iref rst_n {names}\n+ {outputs} clk_word vdd 0 rx_slice"
    sources = "\n".join(f"v{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in pins)
    return instance, sources


@dataclasses.dataclass
class Plan:
    """What one lane run sends and when it samples."""
    ui_count: int = 220
    start: float = UI                 # pattern starts 1 UI after t = 0
    clock_delay: float = 0.0          # first ck0 rising edge at the source
    reset_release: float = 0.4e-9
    settle: float = 0.4e-9
    aggressor_phases: tuple = (0.37, 0.71)   # UI, first edge of each aggressor

    @property
    def stop(self):
        return self.start + self.ui_count * UI + self.settle


def fixture(codes, plan, channel, ac=None):
    """Bench around the slice: supply, drivers, channel, pads, clocks, reference, reset, codes and loads.

    ac names the driver that carries a 1 V differential AC source (tx, agg1 or agg2); the others are quiet.
    """
    instance, code_sources = slice_instance(codes)
    parts = [".include header.spice",
             ".include cells.spice",
             ".include $ROOT/spice/rx_phase.sp",
             ".include $ROOT/spice/rx_slice.sp",
             f".include {channel}",
             "",
             "* supply",
             "vdd vdd 0 {vdd}",
             ""]
    if ac:
        parts += ["* drivers, one with a differential 1 V open-circuit source"]
        for label, node in (("tx", "tx"), *((label, label) for label, *_ in AGGRESSORS)):
            legs = ("txp", "txn") if label == "tx" else (f"{label}p", f"{label}n")
            if label == ac:
                parts += [f"v{label}p {label}_op 0 dc 0 ac 0.5", f"v{label}n {label}_on 0 dc 0 ac 0.5 180",
                          f"r{label}p {label}_op {legs[0]} 50", f"r{label}n {label}_on {legs[1]} 50"]
            else:
                parts += [f"r{label}p {legs[0]} 0 50", f"r{label}n {legs[1]} 0 50"]
        parts += ["vck0 ck0 0 0", "vck180 ck180 0 0"]
        sent = None
    else:
        sent = measure.prbs7(plan.ui_count, SENT_STATE)
        parts += ["* victim driver, legs at the common mode for the first UI",
                  stimulus.driver("tx", "txp", "txn", sent, UI, plan.start, plan.stop), "", "* aggressors"]
        for (label, state, ppm), phase in zip(AGGRESSORS, plan.aggressor_phases):
            bits = measure.prbs7(plan.ui_count + 4, state)
            parts.append(stimulus.driver(label, f"{label}p", f"{label}n", bits, UI * (1 + ppm), phase * UI, plan.stop))
        parts += ["", "* clocks", stimulus.clock("ck0", "ck0", plan.clock_delay),
                  stimulus.clock("ck180", "ck180", plan.clock_delay + UI)]
    release = plan.reset_release * 1e12
    parts += ["",
              "* channel, pads and ESD",
              "xch txp txn rxp rxn agg1p agg1n agg2p agg2n channel",
              "cpadp rxp 0 '200f*cscale'",
              "cpadn rxn 0 '200f*cscale'",
              "",
              "* reference and reset",
              "iiref 0 iref dc 50u",
              "rirefsrc iref 0 100k",
              "cirefsrc iref 0 0.2p",
              f"vrst rst_src 0 {'dc {vdd}' if ac else f'pwl(0 0 {release:.1f}p 0 {release + 30:.1f}p {{vdd}})'}",
              "rrst rst_src rst_n 1k",
              "",
              "* codes",
              code_sources,
              "",
              "* slice",
              instance,
              "",
              "* logic inputs",
              *[f"cl_{name} {name} 0 '10f*wscale'" for name in OUTPUTS + ["clk_word"]]]
    return parts, sent


def lane_deck(codes, plan, channel=CHANNEL, title="Wickfin lane, PRBS7 through channel and pads"):
    parts, sent = fixture(codes, plan, channel)
    parts = [title] + parts + [
        "",
        f".tran 1p {plan.stop * 1e12:.1f}p 0 1p",
        ".control",
        "save " + " ".join(["v(rxp)", "v(rxn)", "i(vdd)", "v(ck0)", "v(ck180)", "v(clk_word)",
                            "v(xslice.xph0.sump)", "v(xslice.xph0.sumn)",
                            "v(xslice.xph1.sump)", "v(xslice.xph1.sumn)",
                            *[f"v({name})" for name in OUTPUTS]]),
        "run",
        "write lane.raw",
        "quit",
        ".endc",
        ".end"]
    return "\n".join(parts) + "\n", sent


AC_STEP = 100e6
AC_POINTS = 400


def ac_deck(codes, vdd, sweep, channel=CHANNEL, source="tx"):
    """AC from one driver to the phase-0 summer output; sweep is [(label, Codes)], one AC run each."""
    parts, _ = fixture(codes, Plan(), channel, ac=source)
    lines = ["Wickfin lane transfer, driver to summer outputs"] + parts + ["", ".control"]
    pins = dict(code_pins(codes))
    for label, changed in sweep:
        for name, level in code_pins(changed):
            if level != pins.get(name):
                lines.append(f"alter v{name} dc = {vdd if level else 0}")
                pins[name] = level
        lines += [f"ac lin {AC_POINTS} {AC_STEP:g} {AC_STEP * AC_POINTS:g}",
                  f"wrdata transfer_{label}.txt v(xslice.xph0.sump)-v(xslice.xph0.sumn)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_transfer(path):
    """Frequency and complex transfer from a wrdata file of one complex vector."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] != AC_POINTS or table.shape[1] < 3:
        raise spice.SimulationError(f"{path}: {table.shape} is not {AC_POINTS} rows of frequency, real, imaginary")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# ------------------------------------------------------------------------------
# Run and comparison
# ------------------------------------------------------------------------------

def run_lane(folder, corner, codes, plan, changes=None, channel=CHANNEL):
    folder = spice.prepare(folder, corner, changes)
    deck, sent = lane_deck(codes, plan, channel)
    spice.run(deck, folder, "lane")
    raw = spice.read_raw(folder / "lane.raw")
    if raw["time"].real[-1] < plan.stop * (1 - 1e-6):
        raise spice.SimulationError(f"the lane run ended at {raw['time'].real[-1] * 1e9:.3f} ns of {plan.stop * 1e9:.3f} ns")
    return raw, sent


def composite(time, first, second, t_first, ui):
    """One waveform that is first in even UIs and second in odd ones, counted from t_first."""
    index = np.floor((time - t_first) / ui).astype(int)
    return np.where(index % 2 == 0, first, second)


def analyse(raw, sent, plan, vdd, sample_time, skip_ui=12):
    """Bits, errors and the eye of one lane run.

    sample_time is the delay from a bit's launch at the driver to the instant the slicer samples it.
    """
    time = raw["time"].real
    outputs = {name: raw[f"v({name.replace('[', '_').rstrip(']')})"].real for name in measure.UI_MAP}
    first_sample = plan.start + sample_time
    pipeline = 2.5e-9
    clock = raw["v(clk_word)"].real
    edges = measure.rising_edges(time, clock, vdd / 2)
    skip = int(np.count_nonzero(edges < first_sample + skip_ui * UI + pipeline))
    received = measure.sample_words(time, outputs, clock, vdd, skip=skip)
    errors, bits, offset = measure.align_errors(received, sent)

    # eye over the UIs that were compared, each from the summer of its own phase
    t_first = plan.start + sample_time - UI / 2
    last = int((time[-1] - t_first) / UI) - 1
    chosen = np.arange(skip_ui, min(last, len(sent)))
    even = chosen[0] % 2 == 0
    phase0 = raw["v(xslice.xph0.sump)"].real - raw["v(xslice.xph0.sumn)"].real
    phase1 = raw["v(xslice.xph1.sump)"].real - raw["v(xslice.xph1.sumn)"].real
    start = t_first + chosen[0] * UI
    waveform = composite(time, phase0, phase1, start, UI) if even else composite(time, phase1, phase0, start, UI)
    height, centre, width = measure.eye(time, waveform, UI, start, sent[chosen])

    # energy and pad mean over the same span
    t_start, t_stop = start, start + chosen.size * UI
    energy = measure.energy_per_bit(time, raw["i(vdd)"].real, vdd, t_start, t_stop, chosen.size)
    # a whole PRBS7 period, so that the pattern's own imbalance is one bit in 127
    periods = max(1, chosen.size // measure.PRBS7_PERIOD) * measure.PRBS7_PERIOD
    pad = measure.mean_in_window(time, raw["v(rxp)"].real - raw["v(rxn)"].real, t_start, t_start + periods * UI)
    return {"errors": errors, "bits": bits, "offset": offset,
            "eye_height_mv": height * 1e3, "eye_width_ui": width, "eye_centre_ui": centre,
            "sample_offset_ui": measure.sampling_offset_ui(0.5, centre),
            "energy_pj_per_bit": energy * 1e12, "pad_mean_mv": pad * 1e3, "eye_uis": chosen.size}

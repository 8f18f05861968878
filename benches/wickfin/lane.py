# ------------------------------------------------------------------------------
# lane.py                  transistor lane deck and its comparison
# ------------------------------------------------------------------------------
import dataclasses

import numpy as np

from model import eye
from model.stimulus import AGGRESSORS, PRBS7_PERIOD, SENT_STATE, UI, prbs, prbs7

from . import measure, spice, stimulus

CHANNEL = "$ROOT/spice/channel.sp"
# Keep the lane's step at 2 ps or less. With 4 ps at ff, or 5 ps at tt, the clock buffers and slicers
# stop converging on a clock edge, because the default chgtol leaves their femtofarad nodes outside
# the step control.
MAX_STEP = 2e-12
# The transients run on KLU, 9 % faster than the sparse solver on the lane deck with summer waveforms
# within 0.2 uV of it and the same bits. The model decks stay on the sparse solver for their noise runs.

# A word reaches its clk_word edge 6.50, 6.64 and 6.87 UI after its last bit is sampled at ff, tt and
# ss, so a word taken a UI earlier or later than 6.7 UI is a slip of the demultiplexer.
WORD_LATENCY_UI = 6.7
SAMPLE_PHASE = 0.5          # sampling instant within an eye window, UI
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


def aggressor_bits(plan):
    """Bits of each aggressor, a few more than the victim's, since one of them runs faster."""
    return [prbs(plan.ui_count + 4, order, state) for _, order, state, _ in AGGRESSORS]


def aggressor_edges(plan):
    """First edge of each aggressor: its phase after the victim's first edge, so every PWL time is positive."""
    return [plan.start + phase * UI for phase in plan.aggressor_phases]


def fixture(codes, plan, channel, pulse_bits=None):
    """Bench around the slice: supply, drivers, channel, pads, clocks, reference, reset, codes and loads.

    With pulse_bits the victim sends those bits, the aggressors are quiet and both clocks are held low.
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
    if pulse_bits is not None:
        sent = np.asarray(pulse_bits, dtype=np.uint8)
        parts += ["* victim driver, legs at the common mode for the first UI",
                  stimulus.driver("tx", "txp", "txn", sent, UI, plan.start, plan.stop), "",
                  "* quiet aggressors",
                  *[f"r{label}{leg} {label}{leg} 0 50" for label, *_ in AGGRESSORS for leg in "pn"], "",
                  "* clocks held low, slicers in reset",
                  "vck0 ck0 0 0",
                  "vck180 ck180 0 0"]
    else:
        sent = prbs7(plan.ui_count, SENT_STATE)
        parts += ["* victim driver, legs at the common mode for the first UI",
                  stimulus.driver("tx", "txp", "txn", sent, UI, plan.start, plan.stop), "", "* aggressors"]
        for (label, *_, ppm), bits, edge in zip(AGGRESSORS, aggressor_bits(plan), aggressor_edges(plan)):
            parts.append(stimulus.driver(label, f"{label}p", f"{label}n", bits, UI * (1 + ppm), edge, plan.stop))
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
              f"vrst rst_src 0 pwl(0 0 {release:.1f}p 0 {release + 30:.1f}p {{vdd}})",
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
        ".option klu",
        f".tran 1p {plan.stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p",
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


def pulse_deck(codes, plan, bits, channel=CHANNEL, name="pulse"):
    """Transient of the slice with the clocks held, the victim sending bits; the phase-0 summer is kept."""
    parts, _ = fixture(codes, plan, channel, pulse_bits=bits)
    parts = ["Wickfin pulse check, isolated bit through channel, pads and slice"] + parts + [
        "",
        ".option klu",
        f".tran 1p {plan.stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p",
        ".control",
        "save v(xslice.xph0.sump) v(xslice.xph0.sumn)",
        "run",
        f"write {name}.raw",
        "quit",
        ".endc",
        ".end"]
    return "\n".join(parts) + "\n"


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


def run_pulse(folder, corner, codes, plan, lead, changes=None, channel=CHANNEL, step=0.5e-12):
    """Transistor pulse at the phase-0 summer with the tap at 0, on a grid of step.

    The run with one isolated one as bit lead of a -1 stream, less the run of the steady -1 stream. Returns
    (time from the isolated one's launch, response).
    """
    if not 0 <= lead < plan.ui_count:
        raise ValueError(f"bit {lead} is outside the {plan.ui_count} bits sent")
    folder = spice.prepare(folder, corner, changes)
    held = dataclasses.replace(codes, tap=0)
    grid = np.arange(0.0, plan.stop, step)
    runs = []
    for name, one in (("pulse_single", 1), ("pulse_steady", 0)):
        bits = np.zeros(plan.ui_count, np.uint8)
        bits[lead] = one
        spice.run(pulse_deck(held, plan, bits, channel, name), folder, name)
        raw = spice.read_raw(folder / f"{name}.raw")
        time = raw["time"].real
        if time[-1] < plan.stop * (1 - 1e-6):
            raise spice.SimulationError(f"{name} ended at {time[-1] * 1e9:.3f} ns of {plan.stop * 1e9:.3f} ns")
        summer = raw["v(xslice.xph0.sump)"].real - raw["v(xslice.xph0.sumn)"].real
        runs.append(np.interp(grid, time, summer))
    return grid - (plan.start + lead * UI), runs[0] - runs[1]


def word_starts(edges, first_sample):
    """Index of the first bit of the word that each clk_word edge takes, from the expected latency."""
    return np.rint((np.asarray(edges) - first_sample) / UI - WORD_LATENCY_UI - 7).astype(int)


def compare_words(time, outputs, clock, vdd, sent, first_sample):
    """(errors, bits, latency, slip): every whole word of sent bits compared at the offset the latency sets.

    latency is the delay from the sampling instant of a word's last bit to the clk_word edge that takes
    it, UI. slip is the offset, relative to the expected one, at which the bits match best.
    """
    edges = measure.rising_edges(time, clock, vdd / 2)
    starts = word_starts(edges, first_sample)
    taken = np.flatnonzero((starts >= 0) & (starts + 8 <= len(sent)))
    if taken.size == 0:
        raise ValueError("no clk_word edge takes a whole word of the bits sent")
    if np.any(np.diff(starts[taken]) != 8):
        raise ValueError("clk_word edges are not 8 UI apart")
    first = int(starts[taken[0]])
    received = measure.sample_words(time, outputs, clock, vdd, skip=int(taken[0]))[:8 * taken.size]
    expected = np.asarray(sent[first:first + received.size])
    errors = int(np.count_nonzero(received != expected))
    latency = float((edges[taken[0]] - first_sample) / UI - first - 7)

    # The best match within a word either side shows a slip. The first and last words are left out, so
    # that every shift reads bits that were sent.
    inner = received[8:-8]
    if inner.size < PRBS7_PERIOD:
        raise ValueError(f"{received.size} bits compared, too few to tell a slip")
    shifts = range(-7, 8)
    counts = [np.count_nonzero(inner != sent[first + 8 + shift:first + 8 + shift + inner.size]) for shift in shifts]
    slip = shifts[int(np.argmin(counts))] if min(counts) < counts[7] else 0
    return errors, int(received.size), latency, slip


def analyse(raw, sent, plan, vdd, sample_time, skip_ui=12):
    """Bits, errors and the eye of one lane run.

    sample_time is the delay from a bit's launch at the driver to the instant the slicer samples it, so
    the eye's height is taken at phase 0.5 of its UI window, with the tallest height beside it.
    """
    time = raw["time"].real
    outputs = {name: raw[f"v({name.replace('[', '_').rstrip(']')})"].real for name in measure.UI_MAP}
    first_sample = plan.start + sample_time
    errors, bits, latency, slip = compare_words(time, outputs, raw["v(clk_word)"].real, vdd, sent, first_sample)

    # eye over the UIs after the first skip_ui
    phase0 = raw["v(xslice.xph0.sump)"].real - raw["v(xslice.xph0.sumn)"].real
    phase1 = raw["v(xslice.xph1.sump)"].real - raw["v(xslice.xph1.sumn)"].real
    heights, centre, width, chosen = eye_scan(time, phase0, phase1, sent, plan, sample_time, skip_ui)

    # energy and pad mean over the same span
    t_start = plan.start + sample_time - UI / 2 + chosen[0] * UI
    t_stop = t_start + chosen.size * UI
    energy = measure.energy_per_bit(time, raw["i(vdd)"].real, vdd, t_start, t_stop, chosen.size)
    # a whole PRBS7 period, so that the pattern's own imbalance is one bit in 127
    periods = max(1, chosen.size // PRBS7_PERIOD) * PRBS7_PERIOD
    pad = measure.mean_in_window(time, raw["v(rxp)"].real - raw["v(rxn)"].real, t_start, t_start + periods * UI)
    return {"errors": errors, "bits": bits, "word_latency_ui": latency, "word_slip_ui": slip,
            "eye_height_mv": measure.height_at(*heights, SAMPLE_PHASE) * 1e3,
            "eye_height_best_mv": float(np.max(heights[1])) * 1e3,
            "eye_peak_phase_ui": measure.peak_phase(*heights),
            "eye_width_ui": width, "eye_centre_ui": centre,
            "sample_offset_ui": measure.sampling_offset_ui(SAMPLE_PHASE, centre),
            "energy_pj_per_bit": energy * 1e12, "pad_mean_mv": pad * 1e3, "eye_uis": chosen.size}


def eye_scan(time, phase0, phase1, sent, plan, sample_time, skip_ui=12):
    """((phases, heights), centre, width, uis) of both phases' summers, the sampling instant at phase 0.5."""
    waveform, start, uis = eye.eye_waveform(time, phase0, phase1, sent, plan, sample_time, skip_ui)
    time = np.asarray(time, dtype=float)
    bits = np.asarray(sent)[uis]
    _, centre, width = eye.eye(time, waveform, UI, start, bits)
    return eye.eye_heights(time, waveform, UI, start, bits), centre, width, uis

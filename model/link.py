# ------------------------------------------------------------------------------
# link.py                  channel, receiver cascade, DFE and code search
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np

from model import channel, stimulus
from model.receiver import CTLE_CODES, MeasurementError

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
UI          = stimulus.UI
STEP        = 0.5e-12       # s, time grid of every record
AMPLITUDE   = 0.8           # V, open-circuit differential drive of a one
MAIN_TARGET = 0.075         # V, main cursor at the summer output
PULSE_LEAD  = 32            # bits of -1 ahead of the isolated one
PULSE_TAIL  = 8e-9          # s, pulse record kept after the channel delay
WAVE_TAIL   = 12e-9         # s, waveform record kept after stop
PHASES      = 64            # phases per UI in every search
GAIN_CODES  = range(1, 32)  # code 0 mutes the front end
TAP_MAX     = 63
TIE         = 0.01          # CTLE scores this close to the best count as equal
SOURCES     = ("victim", "agg1", "agg2")
DRIVE_LEGS  = {"victim": ("vp", "vn"), "agg1": ("a1p", "a1n"), "agg2": ("a2p", "a2n")}


def channel_delay(sections=channel.SECTIONS):
    return sum(section.delay * section.length for section in sections)


def record_length(duration, step=STEP):
    """Fewest points of the form 2^a 3^b 5^c that cover duration."""
    least = int(math.ceil(duration / step))
    count = least
    while True:
        rest = count
        for prime in (2, 3, 5):
            while rest % prime == 0:
                rest //= prime
        if rest == 1:
            return count
        count += 1


# ------------------------------------------------------------------------------
# Measured blocks on FFT bins
# ------------------------------------------------------------------------------
def on_bins(freq, transfer, bins):
    """A measured transfer on FFT bins: zero above the last point, the first point's real part at DC."""
    known = np.concatenate(([0.0], freq))
    real = np.concatenate(([transfer[0].real], transfer.real))
    imag = np.concatenate(([0.0], transfer.imag))
    result = np.zeros(bins.size, complex)
    inside = bins <= freq[-1]
    result[inside] = np.interp(bins[inside], known, real) + 1j * np.interp(bins[inside], known, imag)
    return result


def slope_at_zero(curve):
    """Small-signal gain of a DC curve from a cubic through the points nearest zero."""
    near = np.sort(np.argsort(np.abs(curve.vin))[:7])
    fit = np.polynomial.Polynomial.fit(curve.vin[near], curve.vout[near], 3)
    slope = float(fit.deriv()(0.0))
    if not math.isfinite(slope) or slope == 0:
        raise MeasurementError(f"a DC curve has slope {slope} at zero")
    return slope


def unit_slope(curve):
    """The curve as a function of its own small-signal output u: c(u / c'(0)) - c(0)."""
    slope = slope_at_zero(curve)
    rest = float(np.interp(0.0, curve.vin, curve.vout))

    def shape(u):
        return np.interp(u / slope, curve.vin, curve.vout) - rest
    return shape


def wiener(signal, transfer, shape):
    """One block: its measured transfer, then its static curve at the level it sees."""
    return shape(np.fft.irfft(np.fft.rfft(signal) * transfer, signal.shape[-1]))


# ------------------------------------------------------------------------------
# Channel and cascade on one record
# ------------------------------------------------------------------------------
class Link:
    """The channel and the receiver at one corner on an FFT record of count points."""

    def __init__(self, receiver, duration, sections=channel.SECTIONS, step=STEP):
        self.receiver = receiver
        self.sections = tuple(sections)
        self.step = step
        self.count = record_length(duration, step)
        self.time = np.arange(self.count) * step
        self.bins = np.fft.rfftfreq(self.count, step)
        self._inside = (self.bins > 0) & (self.bins <= receiver.freq[-1])
        self._chain = None
        self._pads = {}
        self._stages = {}
        self._fronts = {}
        self.drives = {}

    # Channel at the pads
    def chain(self):
        if self._chain is None:
            self._chain = (channel.channel_chain(self.bins[self._inside], self.sections),
                           channel.channel_chain(np.zeros(1), self.sections, shorted=True))
        return self._chain

    def pad_transfers(self, vga):
        """Differential pad voltage over each driver's open-circuit differential voltage, per source.

        The victim legs are each loaded by half of zin to ground, which is the receiver's
        per-leg termination, and every other far end by 50 ohm as in the channel view.
        """
        if vga not in self._pads:
            chain, direct = self.chain()
            zin = self.receiver.zin[vga]
            zin_bins = on_bins(self.receiver.freq, zin, self.bins)
            result = np.zeros((self.bins.size, len(SOURCES)), complex)
            result[self._inside] = pad_voltages(chain, zin_bins[self._inside])

            # Take DC with the coupling capacitors shorted. They start uncharged in the lane and
            # their time constant is near 5 us, so over any record here they pass the data's mean.
            result[0] = pad_voltages(direct, np.array([zin[0].real]))[0]
            self._pads[vga] = {source: result[:, index] for index, source in enumerate(SOURCES)}
        return self._pads[vga]

    # Receiver blocks
    def stage(self, name, code=None):
        key = (name, code)
        if key not in self._stages:
            measured = getattr(self.receiver, name)
            transfer = measured if code is None else measured[code]
            curve = getattr(self.receiver, f"curve_{name}")
            if name == "frontend":
                curve = curve[code]
            self._stages[key] = (on_bins(self.receiver.freq, transfer, self.bins), unit_slope(curve))
        return self._stages[key]

    def pads(self, drives, vga):
        """Pad voltage for open-circuit drive waveforms {source: array}."""
        transfers = self.pad_transfers(vga)
        spectrum = sum(np.fft.rfft(wave) * transfers[source] for source, wave in drives.items())
        return np.fft.irfft(spectrum, self.count)

    def front(self, drives, vga, key=None):
        """Front-end output; key caches it for drives that repeat over a search."""
        if key is not None and (key, vga) in self._fronts:
            return self._fronts[(key, vga)]
        result = wiener(self.pads(drives, vga), *self.stage("frontend", vga))
        if key is not None:
            self._fronts[(key, vga)] = result
        return result

    def summer(self, drives, codes, key=None):
        """Summer output with the tap at 0: pad, front end, CTLE1, CTLE2, summer."""
        signal = self.front(drives, codes.vga, key)
        signal = wiener(signal, *self.stage("ctle1", codes.ctle))
        signal = wiener(signal, *self.stage("ctle2", codes.ctle))
        return wiener(signal, *self.stage("summer"))


def pad_voltages(chain, zin):
    """Victim pad voltage per source (columns) for 1 V open-circuit differential drive behind 50 ohm per leg."""
    legs = channel.LEGS
    n = len(legs)
    admittance = np.full((chain.shape[0], n), 1 / channel.Z0, complex)
    for leg in ("vp", "vn"):
        admittance[:, legs.index(leg)] = 2 / zin
    a, b = chain[:, :n, :n], chain[:, :n, n:]
    c, d = chain[:, n:, :n], chain[:, n:, n:]
    system = a + b * admittance[:, None, :] + channel.Z0 * (c + d * admittance[:, None, :])
    drive = np.zeros((n, len(SOURCES)))
    for column, source in enumerate(SOURCES):
        positive, negative = DRIVE_LEGS[source]
        drive[legs.index(positive), column] = 0.5
        drive[legs.index(negative), column] = -0.5
    load = np.linalg.solve(system, np.broadcast_to(drive, (chain.shape[0], n, len(SOURCES))))
    return load[:, legs.index("vp"), :] - load[:, legs.index("vn"), :]


# ------------------------------------------------------------------------------
# Drive waveforms
# ------------------------------------------------------------------------------
def drive(bits, ui, first_edge, stop, time, amplitude=AMPLITUDE):
    """Open-circuit differential drive, exactly the lane's corner points, returned to 0 after stop."""
    times, levels = stimulus.nrz_points(bits, ui, first_edge, stimulus.RAMP, stop)

    # An edge that begins before t = 0 puts its first corner ahead of the origin point,
    # so the origin is dropped to keep the ramp's slope.
    if times.size > 1 and times[1] < times[0]:
        times, levels = times[1:], levels[1:]

    times = np.append(times, stop + stimulus.RAMP)
    levels = np.append(levels, 0.0)
    return amplitude * np.interp(time, times, levels)


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------
def pulse_link(receiver, sections=channel.SECTIONS, lead=PULSE_LEAD, start=UI):
    duration = start + (lead + 1) * UI + channel_delay(sections) + PULSE_TAIL
    return Link(receiver, duration, sections)


def pulse(receiver, codes, amplitude=AMPLITUDE, source="victim", lead=PULSE_LEAD, sections=channel.SECTIONS,
          start=UI, link=None):
    """Summer output for one isolated +1 UI in a stream of -1, less the output for the steady -1 stream.

    Every driver sits at 0 V until start; the stream of source then runs from start, with the
    isolated one as bit lead, and the other drivers stay quiet. The tap is at 0. Returns
    (time, response), time counted from the launch of the isolated one at the driver.
    """
    if source not in SOURCES:
        raise ValueError(f"source must be one of {SOURCES}, not {source!r}")
    link = link or pulse_link(receiver, sections, lead, start)
    key = (source, lead, start, amplitude)
    if key not in link.drives:
        stop = link.time[-1] - stimulus.RAMP
        steady = np.zeros(int(stop / UI) + 1, np.uint8)
        single = steady.copy()
        single[lead] = 1
        link.drives[key] = {source: np.stack([drive(single, UI, start, stop, link.time, amplitude),
                                              drive(steady, UI, start, stop, link.time, amplitude)])}
    both = link.summer(link.drives[key], codes, key)
    return link.time - (start + lead * UI), both[0] - both[1]


# ------------------------------------------------------------------------------
# Tap
# ------------------------------------------------------------------------------
def tap_polarity(receiver, tap_sign):
    """Step at the summer output per LSB for d = +1: tap_sign_factor at tap_sign 1, its opposite at 0."""
    return receiver.tap_sign_factor if tap_sign else -receiver.tap_sign_factor


def tap_settling(receiver, lags, ui=UI):
    """Fraction of the tap that decision d[k - L] puts on sample k, the tap moving tap_delay after its instant."""
    def risen(t):
        return np.where(t > 0, -np.expm1(-np.maximum(t, 0) / receiver.tap_tau), 0.0)
    lags = np.asarray(lags)
    weight = risen(lags * ui - receiver.tap_delay) - risen((lags - 2) * ui - receiver.tap_delay)
    return np.where((lags > 0) & (lags % 2 == 1), weight, 0.0)


def tap_code(receiver, post):
    """Tap code and tap_sign that cancel a first post-cursor post."""
    code = int(np.clip(round(abs(post) / receiver.tap_lsb), 0, TAP_MAX))
    wanted = -1 if post >= 0 else 1
    return code, 1 if receiver.tap_sign_factor == wanted else 0


def tap_step(receiver, tap, tap_sign):
    return tap_polarity(receiver, tap_sign) * tap * receiver.tap_lsb


# ------------------------------------------------------------------------------
# Cursors and the one-tap eye
# ------------------------------------------------------------------------------
def cursor_table(time, response, instants, ui=UI):
    """(lags, cursors): half the pulse response at instants[i] + L ui, one row per instant.

    Instants before the launch or past the record read as 0.
    """
    instants = np.atleast_1d(np.asarray(instants, float))
    first = int(math.ceil((max(time[0], 0.0) - instants.max()) / ui))
    last = int(math.floor((time[-1] - instants.min()) / ui))
    lags = np.arange(first, last + 1)
    at = instants[:, None] + lags[None, :] * ui
    inside = (at >= max(time[0], 0.0)) & (at <= time[-1])
    return lags, np.where(inside, np.interp(at, time, response) / 2, 0.0)


def cursors(time, response, instant, ui=UI):
    lags, table = cursor_table(time, response, instant, ui)
    return lags, table[0]


def residual(receiver, lags, values, step):
    """Cursors less the settled tap of the given step, which acts on the other phase's decisions."""
    return values + np.multiply.outer(step, tap_settling(receiver, lags))


def inner_eye(lags, values):
    """Worst-case inner eye 2 (h0 - sum |h_L|, L != 0) and the main cursor h0, per row."""
    main = values[..., lags == 0][..., 0]
    return 2 * (main - np.sum(np.abs(values[..., lags != 0]), axis=-1)), main


@dataclass
class Eye:
    instants:  np.ndarray    # s from launch
    heights:   np.ndarray    # V
    best:      float         # s
    centre:    float         # s
    height:    float         # V at the centre
    main:      float         # V at the centre
    post:      float         # V at the centre, before the tap
    tap:       int
    tap_sign:  int


def one_tap_eye(receiver, time, response, tap=None, tap_sign=None, phases=PHASES, ui=UI):
    """One-tap DFE inner eye over phases in 1 UI around the pulse peak.

    With tap None the tap follows h1 at every phase, as adaptation would; otherwise it is held.
    """
    # Scan about the middle of the span above 90 % of the peak, so that a flat top is centred.
    top = np.flatnonzero(response >= 0.9 * np.max(response))
    peak = (time[top[0]] + time[top[-1]]) / 2
    instants = peak + (np.arange(phases) / phases - 0.5) * ui
    heights = scan(receiver, time, response, instants, tap, tap_sign, ui)[0]
    best = int(np.argmax(heights))
    centre = eye_centre(instants, heights, best, ui / phases)
    height, main, post, code, sign = (row[0] for row in scan(receiver, time, response, [centre], tap, tap_sign, ui))
    return Eye(instants, heights, float(instants[best]), centre, float(height), float(main), float(post),
               int(code), int(sign))


def scan(receiver, time, response, instants, tap, tap_sign, ui=UI):
    """Heights, mains, first post-cursors, tap codes and signs at each instant."""
    lags, values = cursor_table(time, response, instants, ui)
    post = values[:, lags == 1][:, 0]
    if tap is None:
        codes = np.clip(np.round(np.abs(post) / receiver.tap_lsb), 0, TAP_MAX).astype(int)
        signs = np.where(post >= 0, -1, 1) == receiver.tap_sign_factor
        steps = np.where(post >= 0, -1.0, 1.0) * codes * receiver.tap_lsb
    else:
        codes = np.full(post.size, tap)
        signs = np.full(post.size, tap_sign == 1)
        steps = np.full(post.size, tap_step(receiver, tap, tap_sign))
    heights, mains = inner_eye(lags, residual(receiver, lags, values, steps))
    return heights, mains, post, codes, signs.astype(int)


def eye_centre(instants, heights, best, spacing):
    """Middle of the open span around best, crossings interpolated; best itself when closed."""
    if heights[best] <= 0:
        return float(instants[best])
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    opening = instants[left]
    if left > 0:
        opening -= heights[left] / (heights[left] - heights[left - 1]) * spacing
    closing = instants[right]
    if right < heights.size - 1:
        closing += heights[right] / (heights[right] - heights[right + 1]) * spacing
    return float((opening + closing) / 2)


# ------------------------------------------------------------------------------
# Aggressor phase
# ------------------------------------------------------------------------------
def crosstalk_peaks(time, response, start, sample, phases=PHASES, ui=UI):
    """Largest crosstalk a pattern can put on a sample, for each aggressor start phase k / phases UI.

    The aggressor's bit j is launched at (phase + j) ui and the victim's bit k is sampled at
    start + k ui + sample, so the lag between them is start + sample - phase ui modulo ui.
    """
    grid = np.arange(phases) / phases
    offsets = (start + sample - grid * ui) % ui
    _, table = cursor_table(time, response, offsets, ui)
    return grid, np.sum(np.abs(table), axis=1)


def worst_phase(time, response, start, sample, phases=PHASES, ui=UI):
    grid, peaks = crosstalk_peaks(time, response, start, sample, phases, ui)
    best = int(np.argmax(peaks))
    return float(grid[best]), float(peaks[best])


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------
@dataclass
class Codes:
    vga:       int
    ctle:      int
    tap:       int = 0
    tap_sign:  int = 1


@dataclass
class Found:
    vga:               int
    ctle:              int
    tap:               int
    tap_sign:          int
    sample:            float            # s from a bit's launch to its sampling instant
    aggressor_phases:  tuple            # UI, first edge of each aggressor
    figures:           dict = field(default_factory=dict)


def gain_for_target(receiver, link, ctle, target=MAIN_TARGET):
    """Gain code whose main cursor at the lane's level is nearest target, with its eye.

    The main cursor rises with the gain code, so the code is found by bisection and its
    neighbour below is compared with it.
    """
    tried = {}

    def trial(vga):
        if vga not in tried:
            time, response = pulse(receiver, Codes(vga, ctle), link=link)
            tried[vga] = (one_tap_eye(receiver, time, response), time, response)
        return tried[vga]

    low, high = GAIN_CODES[0], GAIN_CODES[-1]
    while low < high:
        middle = (low + high) // 2
        if trial(middle)[0].main < target:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if code in GAIN_CODES]
    vga = min(candidates, key=lambda code: abs(trial(code)[0].main - target))
    return (vga, *trial(vga))


def pick_ctle(scores):
    """Highest code whose score is within TIE of the best."""
    top = max(scores.values())
    floor = top - TIE * abs(top)
    return max(code for code, score in scores.items() if score >= floor)


@dataclass
class Reference:
    vga:       int
    eye:       Eye
    time:      np.ndarray
    response:  np.ndarray

    @property
    def score(self):
        return self.eye.height / self.eye.main if self.eye.main > 0 else -math.inf


def ctle_reference(receiver, target=MAIN_TARGET, sections=channel.SECTIONS, start=UI, link=None):
    """Each CTLE code at the gain code that puts its main cursor nearest target, with its one-tap eye."""
    link = link or pulse_link(receiver, sections, start=start)
    return {ctle: Reference(*gain_for_target(receiver, link, ctle, target)) for ctle in CTLE_CODES}


def place(receiver, codes, sections=channel.SECTIONS, start=UI, link=None):
    """Sampling instant, aggressor phases and eye figures of the model at given codes, the tap held.

    The sample is the centre of the one-tap eye at the codes; each aggressor starts at the phase of
    its largest crosstalk peak on that sample.
    """
    link = link or pulse_link(receiver, sections, start=start)
    time, response = pulse(receiver, Codes(codes.vga, codes.ctle), link=link)
    eye = one_tap_eye(receiver, time, response, codes.tap, codes.tap_sign)

    phases, peaks = [], []
    for source in SOURCES[1:]:
        aggressor_time, aggressor = pulse(receiver, Codes(codes.vga, codes.ctle), source=source, link=link)
        phase, peak = worst_phase(aggressor_time, aggressor, start, eye.centre)
        phases.append(phase)
        peaks.append(peak)

    figures = {"main_mv":          eye.main * 1e3,
               "post_mv":          eye.post * 1e3,
               "eye_mv":           eye.height * 1e3,
               "crosstalk1_mv":    peaks[0] * 1e3,
               "crosstalk2_mv":    peaks[1] * 1e3,
               "eye_crosstalk_mv": (eye.height - 2 * sum(peaks)) * 1e3,
               "ctle_score":       eye.height / eye.main if eye.main > 0 else -math.inf,
               "sample_ps":        eye.centre * 1e12}
    return Found(codes.vga, codes.ctle, codes.tap, codes.tap_sign, eye.centre, tuple(phases), figures)


def find_codes(receiver, start=UI, sections=channel.SECTIONS, target=MAIN_TARGET):
    """The model's own codes: the reference for the logic's and the equaliser's reach.

    CTLE: the best one-tap inner eye over main cursor, each code at its own gain code.
    VGA: main cursor nearest target with compression. Tap: h1 at the sampling instant.
    Sample and aggressors as place() finds them at those codes.
    """
    link = pulse_link(receiver, sections, start=start)
    reference = ctle_reference(receiver, target, sections, start, link)
    ctle = pick_ctle({code: trial.score for code, trial in reference.items()})
    chosen = reference[ctle]

    # The tap and the sampling instant depend on each other, so both are repeated until the tap holds.
    tap, tap_sign = chosen.eye.tap, chosen.eye.tap_sign
    for _ in range(4):
        eye = one_tap_eye(receiver, chosen.time, chosen.response, tap, tap_sign)
        if tap_code(receiver, eye.post) == (tap, tap_sign):
            break
        tap, tap_sign = tap_code(receiver, eye.post)
    return place(receiver, Codes(chosen.vga, ctle, eye.tap, eye.tap_sign), sections, start, link)


# ------------------------------------------------------------------------------
# Waveform with the DFE
# ------------------------------------------------------------------------------
def tap_levels(times, events, targets, initial, tau):
    """Level of a tap that moves, first order with tau, to targets[i] from events[i] on."""
    times = np.atleast_1d(np.asarray(times, float))
    if len(events) == 0:
        return np.full(times.size, float(initial))
    events = np.asarray(events, float)
    targets = np.asarray(targets, float)
    starts = np.empty(events.size)
    level = float(initial)
    for index in range(events.size):
        if index:
            decay = math.exp(-(events[index] - events[index - 1]) / tau)
            level = targets[index - 1] + (level - targets[index - 1]) * decay
        starts[index] = level
    latest = np.searchsorted(events, times, side="right") - 1
    before = latest < 0
    latest = np.maximum(latest, 0)
    moved = targets[latest] + (starts[latest] - targets[latest]) * np.exp(-(times - events[latest]) / tau)
    return np.where(before, float(initial), moved)


def dfe(receiver, codes, time, common, start, sample, ui=UI):
    """Both phases' summer outputs from the common summer output, and the decisions by UI index.

    Phase 0 samples the even UIs and each phase's tap follows the other phase's decisions,
    d[k] = sign(y[k]). The latches are taken to hold -1 before their first decision.
    """
    step = tap_step(receiver, codes.tap, codes.tap_sign)
    first = int(math.ceil(-(start + sample) / ui))
    last = int(math.floor((time[-1] - start - sample) / ui))
    events, targets = ([], []), ([], [])
    decisions = {}
    for k in range(first, last + 1):
        instant = start + k * ui + sample
        phase = k % 2
        level = tap_levels(instant, events[phase], targets[phase], -1.0, receiver.tap_tau)[0]
        decisions[k] = 1.0 if np.interp(instant, time, common) + step * level > 0 else -1.0
        events[1 - phase].append(instant + receiver.tap_delay)
        targets[1 - phase].append(decisions[k])
    summers = [(common + step * tap_levels(time, events[phase], targets[phase], -1.0, receiver.tap_tau))
               * (1 - receiver.kick_depth * kick_shape(receiver, time, start + sample, phase, ui))
               for phase in (0, 1)]
    return summers[0], summers[1], decisions


def kick_shape(receiver, time, first_sample, phase, ui=UI):
    """Kickback of one phase's slicers as a fraction of kick_depth: from kick_onset to kick_peak after each
    of that phase's sampling instants it deepens linearly, then recovers with kick_tau."""
    if receiver.kick_depth == 0:
        return np.zeros_like(time)
    period = 2 * ui
    # time after the latest clock of the phase whose dip has begun
    since = (time - first_sample - phase * ui - receiver.kick_onset) % period + receiver.kick_onset
    rise = receiver.kick_peak - receiver.kick_onset
    return np.where(since < receiver.kick_peak, (since - receiver.kick_onset) / rise,
                    np.exp(-(since - receiver.kick_peak) / receiver.kick_tau))


def simulate(receiver, codes, victim_bits, start, aggressors, stop, sample, step=STEP,
             sections=channel.SECTIONS):
    """Both phases' summer outputs (differential, V) for the lane's drives, with the one-tap DFE, no noise.

    aggressors holds (bits, ui, first_edge) for agg1 and agg2 in that order.
    Returns (time, summer0, summer1) on a grid of step from 0 to stop.
    """
    if len(aggressors) > 2:
        raise ValueError(f"the channel has two aggressors, not {len(aggressors)}")
    link = Link(receiver, stop + stimulus.RAMP + channel_delay(sections) + WAVE_TAIL, sections, step)
    drives = {"victim": drive(victim_bits, UI, start, stop, link.time)}
    for source, (bits, ui, first_edge) in zip(SOURCES[1:], aggressors):
        drives[source] = drive(bits, ui, first_edge, stop, link.time)
    common = link.summer(drives, codes)

    summer0, summer1, _ = dfe(receiver, codes, link.time, common, start, sample)
    keep = link.time <= stop + step / 2
    return link.time[keep], summer0[keep], summer1[keep]

# ------------------------------------------------------------------------------
# bitlink.py               slice decisions beat by beat for logic
# ------------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass, replace

import numpy as np

from model import channel, link, stateye, stimulus
from model.receiver import CTLE_CODES, VGA_CODES, Receiver

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
UI                = link.UI
BEAT              = 8                   # UI per clk_word cycle
TAP_CODES         = range(link.TAP_MAX + 1)
TRIM_CODES        = range(-64, 64)
AGGRESSOR_PHASES  = (0.0, 0.5)          # UI, first edge of agg1 and agg2
PATTERNS          = ("prbs7", "prbs31", "zeros")
PRBS31_STATE      = 0x7FFFFFFF
CHUNK             = 4096                # victim bits generated at a time
SETTLED_TAUS      = 40                  # tap lags past tap_delay + 40 tap_tau weigh exactly 0
SLICERS           = ("d0", "d1", "e0", "e1")


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def _integer(name, value, allowed):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if value not in allowed:
        raise ValueError(f"{name} must lie in {allowed.start}..{allowed.stop - 1}, not {value}")
    return int(value)


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class SliceCodes:
    """Code pins of the slice for one beat; trims are (trim_d0, trim_d1, trim_e0, trim_e1)."""
    vga:       int
    ctle:      int
    tap:       int
    tap_sign:  int
    trims:     tuple

    def __post_init__(self):
        object.__setattr__(self, "vga", _integer("vga", self.vga, VGA_CODES))
        object.__setattr__(self, "ctle", _integer("ctle", self.ctle, CTLE_CODES))
        object.__setattr__(self, "tap", _integer("tap", self.tap, TAP_CODES))
        object.__setattr__(self, "tap_sign", _integer("tap_sign", self.tap_sign, range(2)))
        if not isinstance(self.trims, (tuple, list)) or len(self.trims) != 4:
            raise ValueError(f"trims must hold four codes (d0, d1, e0, e1), not {self.trims!r}")
        trims = tuple(_integer(f"trim {name}", code, TRIM_CODES)
                      for name, code in zip(SLICERS, self.trims))
        object.__setattr__(self, "trims", trims)


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------
def prbs31_state_bits(state):
    """The state as x[n-31] .. x[n-1], x[n-1] taken from bit 0 as in stimulus.prbs7."""
    return np.array([(state >> shift) & 1 for shift in range(30, -1, -1)], np.uint8)


def prbs31_extend(history, count):
    """The next count bits of x[n] = x[n-31] xor x[n-28] after the 31 bits of history."""
    bits = np.empty(31 + count, np.uint8)
    bits[:31] = history[-31:]

    # x[n] reaches back at least 28 bits, so 28 bits at a time come from bits already made.
    for start in range(31, 31 + count, 28):
        size = min(28, 31 + count - start)
        bits[start:start + size] = bits[start - 31:start - 31 + size] ^ bits[start - 28:start - 28 + size]
    return bits[31:]


def prbs31(count, state=PRBS31_STATE):
    """PRBS31 (x^31 + x^28 + 1), with x[n-1] in bit 0 of the state."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    return prbs31_extend(prbs31_state_bits(_integer("state", state, range(1, 1 << 31))), int(count))


class Victim:
    """The victim's symbols (+1, -1), made ahead on demand, with zeros for the quiet driver before bit 0."""

    def __init__(self, pattern, state):
        if pattern not in PATTERNS:
            raise ValueError(f"pattern must be one of {PATTERNS}, not {pattern!r}")
        if pattern == "zeros" and state is not None:
            raise ValueError("a driver stuck at zero takes no generator state")
        self.pattern = pattern
        if pattern == "prbs7":
            self._period = stimulus.prbs7(stimulus.PRBS7_PERIOD, stimulus.SENT_STATE if state is None else state)
        elif pattern == "prbs31":
            self._history = prbs31_state_bits(_integer("state", PRBS31_STATE if state is None else state,
                                                       range(1, 1 << 31)))
        self.pad = 0
        self.made = 0
        self.symbols = np.zeros(0, np.int8)
        self._windows = {}

    def bits(self, count):
        return (self.symbols[self.pad:self.pad + count] > 0).astype(np.uint8)

    def reserve(self, lag):
        """Room for lag quiet UIs ahead of bit 0."""
        if lag > self.pad:
            self.symbols = np.concatenate((np.zeros(lag - self.pad, np.int8), self.symbols))
            self.pad = lag
            self._windows.clear()

    def ensure(self, count):
        if count <= self.made:
            return
        more = max(CHUNK, count - self.made, self.made)
        if self.pattern == "prbs7":
            fresh = self._period[np.arange(self.made, self.made + more) % stimulus.PRBS7_PERIOD]
        elif self.pattern == "prbs31":
            fresh = prbs31_extend(self._history, more)
            self._history = fresh[-31:]
        else:
            fresh = np.zeros(more, np.uint8)
        self.symbols = np.concatenate((self.symbols, 2 * fresh.astype(np.int8) - 1))
        self.made += more
        self._windows.clear()

    def windows(self, size):
        """Row i holds the symbols of UIs i - pad .. i - pad + size - 1."""
        if size not in self._windows:
            self._windows[size] = np.lib.stride_tricks.sliding_window_view(self.symbols, size)
        return self._windows[size]


# ------------------------------------------------------------------------------
# Pulse set per code pair
# ------------------------------------------------------------------------------
@dataclass
class Pair:
    sample:      float          # s from a bit's launch to its sampling instant
    lags:        np.ndarray     # victim cursor lags, UI, rising
    cursors:     np.ndarray     # V per symbol, latest lag first
    crosstalk:   object         # Crosstalk, None without aggressors
    noise:       float          # V rms at the summer output


@dataclass
class Crosstalk:
    """Half pulses of every aggressor, tabulated by the phase of its latest launch before a sample.

    Row p of an aggressor holds q((p / points + m pace) UI) for launches m = 0, 1, .. back from the
    latest, so a sample reads two neighbouring rows and blends them. Arrays shaped (aggressor, 1)
    broadcast over the UIs of a beat.
    """
    table:    np.ndarray        # V, (aggressor x rows, launch)
    rows:     np.ndarray        # first row of each aggressor
    points:   int               # rows per UI
    phase:    np.ndarray        # UI, first edge
    pace:     np.ndarray        # UI between launches, 1 + ppm
    windows:  np.ndarray        # (aggressor, period, launch), symbols of launches back from the latest
    reach:    int               # launches in one row
    periods:  np.ndarray        # symbols in each aggressor's pattern, (aggressor, 1)


def crosstalk(pulses, streams):
    """Crosstalk from (time, response) per aggressor and (symbols, pace, phase) per stream."""
    step = min(float(np.median(np.diff(time))) for time, _ in pulses)
    points = int(math.ceil(UI / step - 1e-9))
    reach = max(int(math.ceil(time[-1] / (pace * UI))) + 1 for (time, _), (_, pace, _) in zip(pulses, streams))
    rows = int(math.ceil(points * max(pace for _, pace, _ in streams))) + 2
    launches = np.arange(reach)

    tables, windows = [], []
    for (time, response), (symbols, pace, _) in zip(pulses, streams):
        lags = (np.arange(rows)[:, None] / points + launches[None, :] * pace) * UI
        tables.append(np.interp(lags, time, response / 2, left=0.0, right=0.0))

        # Window o holds symbol (P - 1 - o - m) mod P at m, so the latest launch L reads window (P - 1 - L) mod P.
        period = symbols.size
        backward = symbols[(period - 1 - np.arange(period + reach - 1)) % period]
        windows.append(np.lib.stride_tricks.sliding_window_view(backward, reach)[:period])

    # streams of shorter period leave rows that are never read
    periods = np.array([window.shape[0] for window in windows])
    padded = [np.pad(window, ((0, periods.max() - window.shape[0]), (0, 0))) for window in windows]
    return Crosstalk(np.concatenate(tables), rows * np.arange(len(tables))[:, None], points,
                     np.array([stream[2] for stream in streams])[:, None],
                     np.array([stream[1] for stream in streams])[:, None], np.stack(padded), reach,
                     periods[:, None])


class BitLink:
    """The slice as the logic sees it, one beat of 8 UI at a time, from a Receiver at one corner.

    Victim bit k is launched at k UI and sampled at k UI + sample, the centre of the one-tap eye of the
    code pair's pulse with the tap following h1. Aggressor a launches bit j at (j (1 + ppm) + phase) UI.
    offsets are each slicer's own threshold offset in V (d0, d1, e0, e1). amplitude is the victim driver's
    open-circuit differential drive of a one; the aggressors keep link.AMPLITUDE. samples holds the summer
    output at the last beat's 8 sampling instants, circuit noise included and slicer noise not.
    """

    def __init__(self, receiver, sections=channel.SECTIONS, pattern="prbs7", state=None, offsets=(0, 0, 0, 0),
                 noise=True, seed=1, aggressors=True, amplitude=link.AMPLITUDE):
        if not isinstance(receiver, Receiver):
            raise ValueError(f"receiver must be a model.receiver.Receiver, not {type(receiver).__name__}")
        if not isinstance(offsets, (tuple, list)) or len(offsets) != 4:
            raise ValueError(f"offsets must hold four voltages (d0, d1, e0, e1), not {offsets!r}")
        for name, value in (("noise", noise), ("aggressors", aggressors)):
            if not isinstance(value, bool):
                raise ValueError(f"{name} must be True or False, not {value!r}")
        if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
            raise ValueError(f"seed must be a non-negative integer, not {seed!r}")

        self.receiver = receiver
        self.amplitude = _real("amplitude", amplitude)
        if self.amplitude <= 0:
            raise ValueError(f"amplitude must be positive, not {amplitude!r}")
        self.sections = tuple(sections)
        self.offsets = tuple(_real(f"offset {name}", value) for name, value in zip(SLICERS, offsets))
        self.noise = noise
        self.with_aggressors = aggressors
        self.victim = Victim(pattern, state)
        self.rng = np.random.Generator(np.random.PCG64(int(seed)))
        self.ui = 0
        self.pulse_sets = 0
        self._samples = []
        self._pairs = {}
        self._thresholds = {}
        self._pulses = None
        self._muted = None
        self._positions = np.arange(BEAT, dtype=float)
        self._streams = [(2.0 * stimulus.prbs((1 << order) - 1, order, stream_state) - 1, 1 + ppm, phase)
                         for (_, order, stream_state, ppm), phase in zip(stimulus.AGGRESSORS, AGGRESSOR_PHASES)]

        # tap weights on the other phase's decisions
        span = int(math.ceil((receiver.tap_delay + SETTLED_TAUS * receiver.tap_tau) / UI)) + 2
        weights = link.tap_settling(receiver, np.arange(1, span + 1))
        self._tap = [(lag, float(weight)) for lag, weight in enumerate(weights, start=1) if weight != 0]
        self._decided = [-1.0] * span

    @property
    def sent(self):
        return self.victim.bits(self.ui)

    @property
    def samples(self):
        return np.array(self._samples)

    # Pulse sets
    def pair(self, vga, ctle):
        key = (vga, ctle)
        if key not in self._pairs:
            self._pairs[key] = self._muted_pair(ctle) if vga == 0 else self._pulse_pair(vga, ctle)
        return self._pairs[key]

    def _muted_pair(self, ctle):
        # At mute the front end is taken as silent, so its own noise is zeroed on a copy of the receiver
        # and circuit_noise carries only the CTLE and summer terms.
        if self._muted is None:
            quiet = np.zeros_like(self.receiver.noise_frontend[0])
            self._muted = replace(self.receiver, noise_frontend={**self.receiver.noise_frontend, 0: quiet})
        noise = stateye.circuit_noise(self._muted, link.Codes(0, ctle))
        return Pair(0.0, np.zeros(0, int), np.zeros(0), None, noise)

    def _pulse_pair(self, vga, ctle):
        codes = link.Codes(vga, ctle)
        if self._pulses is None:
            self._pulses = link.pulse_link(self.receiver, self.sections)
        self.pulse_sets += 1

        time, response = link.pulse(self.receiver, codes, amplitude=self.amplitude, sections=self.sections,
                                    link=self._pulses)
        sample = link.one_tap_eye(self.receiver, time, response).centre
        lags, cursors = link.cursors(time, response, sample)
        self.victim.reserve(int(lags[-1]))

        table = None
        if self.with_aggressors:
            pulses = [link.pulse(self.receiver, codes, source=source, sections=self.sections, link=self._pulses)
                      for source in link.SOURCES[1:]]
            table = crosstalk(pulses, self._streams)
        return Pair(sample, lags, cursors[::-1].copy(), table, stateye.circuit_noise(self.receiver, codes))

    # One beat
    def thresholds(self, trims):
        """Slicer thresholds in V, d0, d1, e0, e1."""
        if trims not in self._thresholds:
            zero, lsb = self.receiver.slicer_zero, self.receiver.slicer_lsb
            low, high = sorted(self.receiver.slicer_range)
            self._thresholds[trims] = [offset + min(max(zero + trim * lsb, low), high)
                                       for offset, trim in zip(self.offsets, trims)]
        return self._thresholds[trims]

    def _signal(self, pair):
        """Victim ISI and crosstalk at the 8 sampling instants of the next beat, without the tap."""
        if not pair.lags.size:
            self.victim.ensure(self.ui + BEAT)
            return np.zeros(BEAT)
        self.victim.ensure(self.ui + BEAT - int(pair.lags[0]))
        first = self.victim.pad + self.ui - int(pair.lags[-1])
        signal = self.victim.windows(pair.lags.size)[first:first + BEAT] @ pair.cursors

        cross = pair.crosstalk
        if cross is not None:
            since = self._positions + (self.ui + pair.sample / UI) - cross.phase
            latest = np.floor(since / cross.pace)
            place = (since - latest * cross.pace) * cross.points
            row = place.astype(int)
            fraction = (place - row)[:, :, None]
            row += cross.rows
            levels = cross.table[row] * (1 - fraction) + cross.table[row + 1] * fraction
            window = (cross.periods - 1 - latest.astype(int)) % cross.periods
            symbols = cross.windows[np.arange(latest.shape[0])[:, None], window]
            if latest.min() < cross.reach:
                symbols = np.where(latest[:, :, None] - np.arange(cross.reach) >= 0, symbols, 0.0)
            signal += np.einsum("akm,akm->k", levels, symbols)
        return signal

    def beat(self, codes):
        """(data0, data1, err0, err1) for the next 8 UI; bit i of dataP is UI 2i + P of the beat."""
        if not isinstance(codes, SliceCodes):
            raise ValueError(f"codes must be SliceCodes, not {type(codes).__name__}")
        pair = self.pair(codes.vga, codes.ctle)
        summer = self._signal(pair).tolist()
        if self.noise:
            circuit, data_noise, error_noise = self.rng.standard_normal((3, BEAT)).tolist()
            circuit = [pair.noise * value for value in circuit]
            slicer = self.receiver.slicer_noise
        else:
            circuit = data_noise = error_noise = [0.0] * BEAT
            slicer = 0.0

        # The tap follows the other phase's decision of the UI before, which lands within the same
        # beat, so the slicers are resolved UI by UI.
        step = link.tap_step(self.receiver, codes.tap, codes.tap_sign)
        thresholds = self.thresholds(codes.trims)
        decided = self._decided
        words = [0, 0, 0, 0]
        for position in range(BEAT):
            phase = position & 1
            level = summer[position] + circuit[position]
            level += step * sum(weight * decided[-lag] for lag, weight in self._tap)
            summer[position] = level
            one = level + slicer * data_noise[position] > thresholds[phase]
            decided.append(1.0 if one else -1.0)
            words[phase] |= one << (position >> 1)
            words[2 + phase] |= (level + slicer * error_noise[position] > thresholds[2 + phase]) << (position >> 1)
        del decided[:BEAT]

        self._samples = summer
        self.ui += BEAT
        return tuple(words)

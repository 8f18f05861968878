# ------------------------------------------------------------------------------
# reach.py                 equaliser reach over host trace length
# ------------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np

from model import channel, link, stateye

LENGTHS    = np.round(np.arange(0.05, 0.501, 0.05), 3)     # m of host trace
RESOLUTION = 0.1                                           # dB of loss between the edge's two points
LOSS_STEP  = 1e-3                                          # dB, host trace for a given loss

# The codes are searched at the main cursor that the logic's gain loop holds, the error slicers'
# reset target in trim steps (TARGET_RESET of regs.sv), because the estimated BER and the gain
# headroom both follow that level.
TARGET_STEPS = 36


class ReachError(ValueError):
    pass


@dataclass
class Point:
    length:    float                # m of host trace
    loss_db:   float                # insertion loss at the Nyquist frequency
    found:     link.Found
    estimate:  stateye.Estimate     # estimated, never measured
    inside:    bool                 # codes inside their ranges with margin

    @property
    def covered(self):
        return self.inside and self.estimate.log10_ber <= stateye.TARGET


def with_host_trace(length, sections=channel.SECTIONS):
    return tuple(replace(section, length=length) if section.name == "host trace" else section
                 for section in sections)


def loss_db(sections):
    return float(-channel.db(channel.s21(np.array([channel.NYQUIST]), sections))[0])


def inside(found):
    """Gain clear of both ends; CTLE clear of both ends unless the worst-case eye is still open."""
    gain = link.GAIN_CODES[0] < found.vga < link.GAIN_CODES[-1]
    ends = (link.CTLE_CODES[0], link.CTLE_CODES[-1])
    ctle = found.ctle not in ends or found.figures["eye_crosstalk_mv"] > 0
    return gain and ctle


def logic_target(receiver):
    """V of main cursor at the summer that the logic's gain loop settles to."""
    return TARGET_STEPS * abs(receiver.slicer_lsb)


def point(receiver, length, sections=channel.SECTIONS):
    """Codes, margins and the estimated BER at one host trace length."""
    channel_sections = with_host_trace(float(length), sections)
    found = link.find_codes(receiver, sections=channel_sections, target=logic_target(receiver))
    estimate = stateye.estimate(receiver, found, channel_sections)
    return Point(float(length), loss_db(channel_sections), found, estimate, inside(found))


def sweep(receiver, lengths=LENGTHS, sections=channel.SECTIONS):
    """Codes, margins and the estimated BER at each host trace length."""
    return [point(receiver, length, sections) for length in lengths]


def covered_span(points):
    """(lowest, highest) loss in dB of the longest run of covered points, or None when none is covered."""
    runs, run = [], []
    for point in sorted(points, key=lambda point: point.loss_db):
        if point.covered:
            run.append(point)
        elif run:
            runs.append(run)
            run = []
    if run:
        runs.append(run)
    if not runs:
        return None
    longest = max(runs, key=lambda run: (run[-1].loss_db - run[0].loss_db, len(run)))
    return longest[0].loss_db, longest[-1].loss_db


# ------------------------------------------------------------------------------
# Edge of reach
# ------------------------------------------------------------------------------
@dataclass
class Edge:
    covered:    Point       # highest covered host trace found
    beyond:     Point       # shortest host trace above it found uncovered
    points:     list        # every point evaluated, by length

    @property
    def reach_db(self):
        return self.covered.loss_db


def edge(evaluate, lengths, resolution=RESOLUTION):
    """The top of the longest covered run of a sweep, refined by bisection on host trace length.

    evaluate(length) returns a Point (or any object with length, loss_db and covered). The
    bisection runs between the run's top and the next length of the sweep, which must not be
    covered, until their losses lie within resolution dB.
    """
    lengths = sorted({float(length) for length in lengths})
    if len(lengths) < 2:
        raise ReachError(f"a reach search needs at least two host trace lengths, not {len(lengths)}")
    points = [evaluate(length) for length in lengths]
    span = covered_span(points)
    if span is None:
        raise ReachError(f"no host trace from {lengths[0]:.3f} to {lengths[-1]:.3f} m is covered "
                         f"({points[0].loss_db:.2f} to {points[-1].loss_db:.2f} dB)")
    top = max(index for index, candidate in enumerate(points)
              if candidate.covered and candidate.loss_db == span[1])
    if top == len(points) - 1:
        raise ReachError(f"the host trace is covered up to the sweep's end at {lengths[-1]:.3f} m "
                         f"({points[-1].loss_db:.2f} dB), so the edge lies beyond the sweep")

    low, high = points[top], points[top + 1]
    while high.loss_db - low.loss_db > resolution:
        middle = evaluate((low.length + high.length) / 2)
        points.append(middle)
        if middle.covered:
            low = middle
        else:
            high = middle
    return Edge(low, high, sorted(points, key=lambda item: item.length))


def host_for_loss(target_db, sections=channel.SECTIONS, tolerance=LOSS_STEP):
    """Host trace length in m whose channel has target_db of loss at Nyquist, by bisection."""
    def loss_at(length):
        return loss_db(with_host_trace(length, sections))

    low, high = 0.0, 0.1
    if loss_at(low) > target_db:
        raise ReachError(f"{target_db:.2f} dB lies below the channel's {loss_at(low):.2f} dB "
                         f"without host trace")
    while loss_at(high) < target_db:
        low, high = high, 2 * high
        if high > 100:
            raise ReachError(f"no host trace up to 100 m reaches {target_db:.2f} dB")
    for _ in range(60):
        middle = (low + high) / 2
        loss = loss_at(middle)
        if abs(loss - target_db) <= tolerance:
            return middle
        if loss < target_db:
            low = middle
        else:
            high = middle
    raise ReachError(f"the host trace for {target_db:.2f} dB did not converge between {low:.6f} and {high:.6f} m")

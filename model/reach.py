# ------------------------------------------------------------------------------
# reach.py                 equaliser reach over host trace length
# ------------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np

from model import channel, link, stateye

LENGTHS = np.round(np.arange(0.05, 0.501, 0.05), 3)     # m of host trace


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


def sweep(receiver, lengths=LENGTHS, sections=channel.SECTIONS):
    """Codes, margins and the estimated BER at each host trace length."""
    points = []
    for length in lengths:
        channel_sections = with_host_trace(float(length), sections)
        found = link.find_codes(receiver, sections=channel_sections)
        estimate = stateye.estimate(receiver, found, channel_sections)
        points.append(Point(float(length), loss_db(channel_sections), found, estimate, inside(found)))
    return points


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

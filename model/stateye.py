# ------------------------------------------------------------------------------
# stateye.py               statistical eye and bathtub, an estimate
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from model import channel, link

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
VOLT_STEP    = 50e-6        # V, grid of the ISI and crosstalk distribution
PHASE_STEPS  = 128          # sampling phases per UI in the bathtub
JITTER_NODES = 20           # Gauss-Hermite nodes over the timing offset
TARGET       = -12.0        # log10 BER that the reach counts as open

# log erfc is tabulated up to TABLE_END from the standard library and read by linear
# interpolation (under 3e-7 relative); past it the asymptotic series serves, so the tails never
# underflow.
TABLE_STEP   = 1e-3
TABLE_END    = 25.0


# ------------------------------------------------------------------------------
# Gaussian tails in the log domain
# ------------------------------------------------------------------------------
def _erfc_table():
    z = np.arange(0.0, TABLE_END + TABLE_STEP / 2, TABLE_STEP)
    return z, np.log([math.erfc(value) for value in z])


ERFC_TABLE = _erfc_table()


def log_erfc(x):
    """Natural log of erfc(x), finite for any finite x."""
    x = np.asarray(x, float)
    z = np.abs(x)
    near = np.interp(np.minimum(z, TABLE_END), *ERFC_TABLE)
    far_z = np.maximum(z, TABLE_END)
    inverse = 1 / (2 * far_z * far_z)
    far = -far_z * far_z - np.log(far_z * math.sqrt(math.pi)) + np.log1p(-inverse + 3 * inverse**2 - 15 * inverse**3)
    tail = np.where(z <= TABLE_END, near, far)
    return np.where(x >= 0, tail, np.log(2 - np.exp(tail)))


def log_q(x):
    """Natural log of the Gaussian tail Q(x) = erfc(x / sqrt 2) / 2."""
    return math.log(0.5) + log_erfc(np.asarray(x, float) / math.sqrt(2))


def log_sum(values, axis=None):
    values = np.asarray(values, float)
    top = np.max(values, axis=axis, keepdims=True)
    top = np.where(np.isfinite(top), top, 0.0)
    total = np.log(np.sum(np.exp(values - top), axis=axis, keepdims=True)) + top
    return np.squeeze(total, axis=axis) if axis is not None else float(total.reshape(()))


# ------------------------------------------------------------------------------
# Distributions of ISI and crosstalk
# ------------------------------------------------------------------------------
def distribution(cursors, step=VOLT_STEP):
    """(offset, probabilities, spread) of sum c_i x_i for equiprobable x_i = +-1.

    Each cursor moves the distribution by a whole number of grid steps. A cursor under half
    a step cannot move it, so its variance is returned in spread and added to the noise.
    """
    cursors = np.asarray(cursors, float)
    shifts = np.round(np.abs(cursors) / step).astype(int)
    spread = float(np.sum(cursors[shifts == 0] ** 2))
    shifts = shifts[shifts > 0]
    reach = int(np.sum(shifts))
    probabilities = np.zeros(2 * reach + 1)
    probabilities[reach] = 1.0
    for shift in shifts:
        moved = np.zeros_like(probabilities)
        moved[shift:] += probabilities[:-shift]
        moved[:-shift] += probabilities[shift:]
        probabilities = moved / 2
    return -reach, probabilities, spread


def combine(first, second):
    """Distribution of the sum of two independent distributions on the same grid."""
    return first[0] + second[0], np.convolve(first[1], second[1]), first[2] + second[2]


def log_error_rate(main, spread, sigma, offset, step=VOLT_STEP):
    """Natural log of the error rate with main cursor main, ISI spread, Gaussian sigma and slicer offset.

    A one errs when main + v + n falls below the offset and a zero when -main + v + n rises
    above it. The spread is symmetric, so both sums run over the same values.
    """
    first, probabilities, variance = spread
    sigma = math.sqrt(sigma ** 2 + variance)
    values = (first + np.arange(probabilities.size)) * step
    held = probabilities > 0
    log_p = np.log(probabilities[held])
    ones = log_sum(log_p + log_q((main + values[held] - offset) / sigma))
    zeros = log_sum(log_p + log_q((main + values[held] + offset) / sigma))
    return math.log(0.5) + log_sum([ones, zeros])


def jittered(phases, log_rates, jitter):
    """Error rate averaged over a Gaussian timing offset of rms jitter, both in the unit of phases."""
    nodes, weights = np.polynomial.hermite.hermgauss(JITTER_NODES)
    log_weights = np.log(weights / math.sqrt(math.pi))
    shifted = phases[:, None] + math.sqrt(2) * jitter * nodes[None, :]
    rates = np.interp(shifted, phases, log_rates)
    return log_sum(rates + log_weights[None, :], axis=1)


# ------------------------------------------------------------------------------
# Noise at the slicer
# ------------------------------------------------------------------------------
def integrate(freq, density):
    """Integral of a one-sided density from DC, the first point held down to DC."""
    return float(np.trapezoid(np.concatenate(([density[0]], density)), np.concatenate(([0.0], freq))))


def circuit_noise(receiver, codes):
    """rms of every block's own output noise carried through the blocks after it, V at the summer output."""
    summer = np.abs(receiver.summer) ** 2
    ctle2 = np.abs(receiver.ctle2[codes.ctle]) ** 2
    ctle1 = np.abs(receiver.ctle1[codes.ctle]) ** 2
    density = (receiver.noise_frontend[codes.vga] * ctle1 * ctle2 * summer
               + receiver.noise_ctle1[codes.ctle] * ctle2 * summer
               + receiver.noise_ctle2[codes.ctle] * summer
               + receiver.noise_summer)
    return math.sqrt(integrate(receiver.freq, density))


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------
@dataclass
class Estimate:
    """An estimated error rate from the statistical eye, never a measured one."""
    log10_ber:  float          # estimated, at the found sampling instant
    phase:      float          # UI, phase of the lowest rate less the found sampling instant
    bathtub:    tuple          # (phase in UI from the found instant, estimated log10 BER)
    assumed:    dict           # noise, jitter and offset that the estimate takes


def bathtub(receiver, codes, victim, aggressors, sample, sigma, jitter, offset, ui=link.UI,
            steps=PHASE_STEPS):
    """(phases in UI from sample, estimated log10 BER) over one UI.

    victim is the pulse (time, response) with the tap at 0; aggressors are (time, response, instant)
    whose cursor sets are held at the found instant for every phase, because the aggressors are
    asynchronous and reach their worst phase sooner or later.
    """
    crosstalk = distribution([])
    for time, response, instant in aggressors:
        crosstalk = combine(crosstalk, distribution(link.cursors(time, response, instant, ui)[1]))

    # Phases reach past the UI by the jitter span, so the average has neighbours at both ends.
    margin = int(math.ceil(8 * jitter / ui * steps)) + 1
    phases = np.arange(-steps // 2 - margin, steps - steps // 2 + margin) / steps
    lags, table = link.cursor_table(*victim, sample + phases * ui, ui)
    table = link.residual(receiver, lags, table, np.full(phases.size, link.tap_step(receiver, codes.tap,
                                                                                       codes.tap_sign)))
    # The slicers' kickback scales the summer output, crosstalk included, about the sampling instant.
    scales = 1 - receiver.kick_depth * link.kick_shape(receiver, sample + phases * ui, sample, 0, ui)
    scaled = {}
    rates = np.empty(phases.size)
    for index, (row, scale) in enumerate(zip(table, scales)):
        if scale != 1 and scale not in scaled:
            scaled[scale] = distribution([])
            for time, response, instant in aggressors:
                scaled[scale] = combine(scaled[scale],
                                        distribution(scale * link.cursors(time, response, instant, ui)[1]))
        spread = combine(distribution(scale * row[lags != 0]), scaled.get(scale, crosstalk))
        rates[index] = log_error_rate(scale * row[lags == 0][0], spread, sigma, offset)

    rates = jittered(phases, rates, jitter / ui)
    core = slice(margin, phases.size - margin)
    return phases[core], rates[core] / math.log(10)


def estimate(receiver, found, sections=channel.SECTIONS, start=link.UI):
    """Estimated BER of the lane at the found codes, from ISI, crosstalk, noise, offset and jitter.

    Returns an Estimate; the rate is a statistical estimate, never a measured one.
    """
    pulses = link.pulse_link(receiver, sections, start=start)
    victim = link.pulse(receiver, found, link=pulses)
    aggressors = []
    for source, phase in zip(link.SOURCES[1:], found.aggressor_phases):
        time, response = link.pulse(receiver, found, source=source, link=pulses)
        aggressors.append((time, response, (start + found.sample - phase * link.UI) % link.UI))

    circuit = circuit_noise(receiver, found)
    sigma = math.hypot(circuit, receiver.slicer_noise)
    jitter = math.hypot(receiver.tx_rj, receiver.clk_rj)
    offset = abs(receiver.slicer_lsb) / 2
    phases, rates = bathtub(receiver, found, victim, aggressors, found.sample, sigma, jitter, offset)
    best = int(np.argmin(rates))
    at_sample = int(np.argmin(np.abs(phases)))
    assumed = {"noise_rms_v": sigma, "circuit_noise_rms_v": circuit, "slicer_noise_v": receiver.slicer_noise,
               "jitter_rms_s": jitter, "tx_rj_s": receiver.tx_rj, "clk_rj_s": receiver.clk_rj,
               "offset_v": offset}
    return Estimate(float(rates[at_sample]), float(phases[best]), (phases, rates), assumed)

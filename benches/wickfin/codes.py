# ------------------------------------------------------------------------------
# codes.py                 code search on measured transfer functions
# ------------------------------------------------------------------------------
import numpy as np

from .stimulus import RAMP, UI

STEP = 0.5e-12


def pulse_response(freq, transfer, ui=UI, ramp=RAMP, step=STEP):
    """Response to a 1 V, 1 UI trapezoidal pulse launched at t = 0, from a transfer sampled on a uniform grid.

    freq must start at one grid step and rise by that step; the transfer is taken as zero above its last point
    and as its first point's real part at DC.
    """
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or freq.size < 8 or freq.shape != transfer.shape:
        raise ValueError("freq and transfer must be equal 1-D arrays of 8 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(transfer))):
        raise ValueError("freq or transfer holds values that are not finite")
    spacing = freq[0]
    if spacing <= 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6, atol=0):
        raise ValueError("freq must be uniform and start at its own spacing")
    window = 1.0 / spacing
    count = int(round(window / step))
    time = np.arange(count) * step

    # trapezoid: rises centred at 0, falls centred at ui
    pulse = np.clip(np.minimum((time + ramp / 2) / ramp, (ui + ramp / 2 - time) / ramp), 0.0, 1.0)
    spectrum = np.fft.rfft(pulse)
    bins = np.fft.rfftfreq(count, step)
    whole = np.zeros(bins.size, dtype=complex)
    inside = bins <= freq[-1] * (1 + 1e-9)
    whole[inside] = np.interp(bins[inside], np.concatenate([[0.0], freq]), np.concatenate([[transfer[0].real], transfer.real])) + \
        1j * np.interp(bins[inside], np.concatenate([[0.0], freq]), np.concatenate([[0.0], transfer.imag]))
    return time, np.fft.irfft(spectrum * whole, count)


def cursors(time, pulse, sample, ui=UI, before=2, after=12):
    """Samples of the pulse response at sample + i ui for i = -before .. after."""
    offsets = np.arange(-before, after + 1)
    return offsets, np.interp(sample + offsets * ui, time, pulse)


def dfe_eye(time, pulse, ui=UI, amplitude=0.8, tap_lsb=None, tap_max=63, phases=64):
    """Best worst-case inner eye with one DFE tap over sampling phases.

    Returns (eye, sample_time, main, post): eye is the worst-case differential opening (2 x (h0 - sum |ISI|)),
    amplitude is the open-circuit differential amplitude of a one in volts.
    """
    if tap_lsb is not None and tap_lsb <= 0:
        raise ValueError("tap_lsb must be positive")
    peak = time[np.argmax(pulse)]
    best = None
    for sample in peak + np.linspace(-0.5, 0.5, phases, endpoint=False) * ui:
        offsets, values = cursors(time, pulse, sample, ui)
        values = values * amplitude
        main = values[offsets == 0][0]
        post = values[offsets == 1][0]
        residue = post
        if tap_lsb is not None:
            residue = post - np.clip(np.round(post / tap_lsb), -tap_max, tap_max) * tap_lsb
        else:
            residue = 0.0
        isi = np.sum(np.abs(values[(offsets != 0) & (offsets != 1)])) + abs(residue)
        eye = 2 * (main - isi)
        if best is None or eye > best[0]:
            best = (eye, sample, main, post)
    return best


def worst_crosstalk_phase(time, pulse, sample, ui=UI, amplitude=0.8, phases=64, start=UI):
    """Aggressor start phase (UI, in [0, 1)) whose bits put the most crosstalk on the victim's samples.

    pulse is the aggressor's response at the victim's slicer input to a 1 V pulse launched at t = 0. A victim bit
    launched at start + k ui is sampled at start + k ui + sample; the aggressor's bits are launched at
    (phase + j) ui. Returns (phase, peak), peak being the largest crosstalk that the aggressor's pattern can put
    on a sample, sum over i of |pulse(offset + i ui)| x amplitude.
    """
    offsets = np.arange(phases) / phases * ui
    count = int((time[-1] - ui) / ui)
    peaks = [np.sum(np.abs(np.interp(offset + np.arange(count) * ui, time, pulse))) * amplitude for offset in offsets]
    best = int(np.argmax(peaks))
    phase = ((start + sample - offsets[best]) / ui) % 1.0
    return phase, peaks[best]

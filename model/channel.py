# ------------------------------------------------------------------------------
# channel.py               coupled RLGC channel, S21, FEXT and pulses
# ------------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
Z0          = 50.0          # ohm, leg impedance, source and load per leg
AC_COUPLING = 100e-9        # F, series in each victim far-end leg
NYQUIST     = 6.25e9        # Hz
UI          = 80e-12        # s
EDGE        = 20e-12        # s, 0-100% ramp of the test pulse

# Skin and dielectric loss are sums of relaxation branches on one grid of
# corner frequencies, fitted to the two loss laws over LAW_HZ. A branch sum is
# causal, so the pulse from the FFT has no precursor and RLC lumps can follow it.
BRANCH_HZ   = np.array([3e7, 3e8, 3e9, 3e10])
LAW_HZ      = (1e7, 4e10)

# Conductor order across the board: aggressor 1, victim, aggressor 2
LEGS = ("a1p", "a1n", "vp", "vn", "a2p", "a2n")
NEIGHBOURS = (("a1n", "vp"), ("vn", "a2p"))


@dataclass(frozen=True)
class Section:
    name:      str
    length:    float        # m
    delay:     float        # s/m
    r_dc:      float        # ohm/m per leg
    f_skin:    float        # Hz, R = r_dc sqrt(1 + f/f_skin)
    tan_delta: float
    k1:        float        # Cm/C between a1n and vp
    k2:        float        # Cm/C between vn and a2p


# ------------------------------------------------------------------------------
# Sections, near end first
# ------------------------------------------------------------------------------
#           name            length  delay    r_dc   f_skin   tan_delta   k1        k2
SECTIONS = (
    Section("host trace",   0.2535, 6.7e-9,  12.0,  10e6,    0.020,      0.00484,  0.00465),
    Section("connector",    0.0120, 6.0e-9,  40.0,  10e6,    0.008,      0.0364,   0.0349),
    Section("module trace", 0.0500, 6.5e-9,  16.0,  10e6,    0.012,      0.00484,  0.00465),
)


def mirrored(sections=SECTIONS):
    """The same channel with the two aggressors' places exchanged."""
    return tuple(replace(section, k1=section.k2, k2=section.k1) for section in sections)


# ------------------------------------------------------------------------------
# Per-unit-length values
# ------------------------------------------------------------------------------
def inductance(section):
    return Z0 * section.delay


def self_capacitance(section):
    return section.delay / Z0


def capacitance_matrix(section):
    """Maxwell matrix of the six legs, F/m; each leg's total is the self value."""
    matrix = np.eye(len(LEGS)) * self_capacitance(section)
    for (first, second), k in zip(NEIGHBOURS, (section.k1, section.k2)):
        i, j = LEGS.index(first), LEGS.index(second)
        matrix[i, j] = matrix[j, i] = -k * self_capacitance(section)
    return matrix


def fit_positive(basis, target):
    """Least squares with every coefficient kept at or above zero."""
    active = np.ones(basis.shape[1], bool)
    while True:
        found = np.zeros(basis.shape[1])
        found[active] = np.linalg.lstsq(basis[:, active], target, rcond=None)[0]
        if (found >= 0).all():
            return found
        active &= found > 0


def _fit_grid():
    return np.logspace(np.log10(LAW_HZ[0]), np.log10(LAW_HZ[1]), 200)


def skin_branches(section):
    """Branch resistances, ohm/m, whose sum follows r_dc (sqrt(1 + f/f_skin) - 1)."""
    if section.r_dc == 0:
        return np.zeros(len(BRANCH_HZ))
    f = _fit_grid()
    law = section.r_dc * (np.sqrt(1 + f / section.f_skin) - 1)
    ratio = f[:, None] / BRANCH_HZ[None, :]
    basis = ratio**2 / (1 + ratio**2)
    return fit_positive(basis / law[:, None], np.ones_like(f))


def dielectric_branches(section):
    """Branch capacitances, F/m, whose conductance follows 2 pi f C tan_delta."""
    if section.tan_delta == 0:
        return np.zeros(len(BRANCH_HZ))
    f = _fit_grid()
    law = 2 * np.pi * f * self_capacitance(section) * section.tan_delta
    ratio = f[:, None] / BRANCH_HZ[None, :]
    basis = 2 * np.pi * f[:, None] * ratio / (1 + ratio**2)
    return fit_positive(basis / law[:, None], np.ones_like(f))


def series_impedance(section, f):
    """Per-leg series impedance, ohm/m: DC resistance, skin branches, inductance."""
    f = np.asarray(f, float)
    jf = 1j * f[..., None]
    skin = skin_branches(section) * jf / (jf + BRANCH_HZ)
    return section.r_dc + skin.sum(-1) + 2j * np.pi * f * inductance(section)


def dielectric_admittance(section, f):
    """Per-leg loss admittance to ground, S/m, over the lossless capacitance."""
    f = np.asarray(f, float)
    jf = 1j * f[..., None]
    branch = 2j * np.pi * f[..., None] * dielectric_branches(section) / (1 + jf / BRANCH_HZ)
    return branch.sum(-1)


def resistance(section, f):
    return series_impedance(section, f).real


def loss_tangent(section, f):
    f = np.asarray(f, float)
    return dielectric_admittance(section, f).real / (2 * np.pi * f * self_capacitance(section))


# ------------------------------------------------------------------------------
# Chain (ABCD) matrices, one per frequency, shape (F, 2n, 2n)
# ------------------------------------------------------------------------------
def _sinhc(x):
    small = np.abs(x) < 1e-8
    return np.where(small, 1.0, np.sinh(x) / np.where(small, 1.0, x))


def line_chain(z, y, capacitance, length, f):
    """Uniform coupled line whose legs share series impedance z and loss admittance y.

    Every leg has the same z, so the modes are the eigenvectors of the
    capacitance matrix and each mode is a plain two-wire line.
    """
    f = np.asarray(f, float)
    eigen, modes = np.linalg.eigh(capacitance)
    z = np.broadcast_to(z, f.shape)[:, None]
    y_mode = 2j * np.pi * f[:, None] * eigen[None, :] + np.broadcast_to(y, f.shape)[:, None]
    gamma_length = np.sqrt(z * y_mode) * length
    cosh = np.cosh(gamma_length)
    sinhc = _sinhc(gamma_length)

    def back(diagonal):
        return np.einsum("ij,fj,kj->fik", modes, diagonal, modes)

    a = back(cosh)
    b = back(z * length * sinhc)
    c = back(y_mode * length * sinhc)
    return np.block([[a, b], [c, a]])


def series_chain(impedance):
    """Lumped series impedances, shape (F, n, n)."""
    impedance = np.asarray(impedance, complex)
    count, n = impedance.shape[0], impedance.shape[-1]
    unit = np.broadcast_to(np.eye(n), (count, n, n))
    zero = np.zeros((count, n, n))
    return np.block([[unit, impedance], [zero, unit]])


def section_chain(section, f):
    return line_chain(series_impedance(section, f), dielectric_admittance(section, f),
                      capacitance_matrix(section), section.length, f)


def coupling_chain(f, shorted=False):
    f = np.asarray(f, float)
    impedance = np.zeros((len(f), len(LEGS), len(LEGS)), complex)
    if not shorted:
        for leg in ("vp", "vn"):
            i = LEGS.index(leg)
            impedance[:, i, i] = 1 / (2j * np.pi * f * AC_COUPLING)
    return series_chain(impedance)


def channel_chain(f, sections=SECTIONS, shorted=False):
    f = np.atleast_1d(np.asarray(f, float))
    chain = coupling_chain(f, shorted)
    for section in reversed(sections):
        chain = section_chain(section, f) @ chain
    return chain


# ------------------------------------------------------------------------------
# Terminated responses
# ------------------------------------------------------------------------------
def far_end(chain, drive, resistance=Z0):
    """Load voltages for open-circuit source voltages drive, equal R at both ends."""
    n = chain.shape[-1] // 2
    a, b = chain[:, :n, :n], chain[:, :n, n:]
    c, d = chain[:, n:, :n], chain[:, n:, n:]
    system = a + b / resistance + resistance * (c + d / resistance)
    rhs = np.broadcast_to(np.asarray(drive, complex), (chain.shape[0], n))
    return np.linalg.solve(system, rhs[..., None])[..., 0]


def differential_drive(pair, legs=LEGS):
    """Open-circuit source vector of one differential unit of incident wave."""
    drive = np.zeros(len(legs))
    drive[legs.index(pair + "p")] = 1.0
    drive[legs.index(pair + "n")] = -1.0
    return drive


def victim_output(load):
    return load[:, LEGS.index("vp")] - load[:, LEGS.index("vn")]


def s21(f, sections=SECTIONS, shorted=False):
    """Victim differential insertion gain, far-end over incident wave."""
    chain = channel_chain(f, sections, shorted)
    return victim_output(far_end(chain, differential_drive("v")))


def fext(f, aggressor, sections=SECTIONS, shorted=False):
    """Far-end crosstalk from aggressor 1 or 2 into the victim, differential."""
    chain = channel_chain(f, sections, shorted)
    return victim_output(far_end(chain, differential_drive(f"a{aggressor}")))


def db(value):
    return 20 * np.log10(np.abs(value))


# ------------------------------------------------------------------------------
# Pulse responses
# ------------------------------------------------------------------------------
def pulse_spectrum(f, width=UI, edge=EDGE, start=0.0):
    """Unit trapezoid: linear edges of edge seconds, width at half height."""
    centre = start + (width + edge) / 2
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_response(response, width=UI, edge=EDGE, start=100e-12, step=1e-12, points=2**15,
                   sections=SECTIONS):
    """Time and far-end voltage for a unit pulse; response is s21 or fext.

    The DC bin is taken with the coupling capacitors shorted. Their time
    constant is near 5 us, so they pass the pulse over any record used here.
    """
    f = np.fft.rfftfreq(points, step)
    transfer = np.empty(len(f), complex)
    transfer[1:] = response(f[1:], sections=sections)
    transfer[0] = response(f[:1], sections=sections, shorted=True)[0]
    voltage = np.fft.irfft(transfer * pulse_spectrum(f, width, edge, start), points) / step
    return np.arange(points) * step, voltage


def cursors(time, voltage, first, ui=UI, count=None):
    """Samples of a pulse response every UI from the instant first."""
    last = time[-1] if count is None else first + (count - 1) * ui
    instants = np.arange(first, last + ui / 2, ui)
    return np.interp(instants, time, voltage)


def victim_pulse(**options):
    return pulse_response(s21, **options)


def fext_pulse(aggressor, **options):
    return pulse_response(lambda f, **extra: fext(f, aggressor, **extra), **options)

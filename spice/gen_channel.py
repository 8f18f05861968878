#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_channel.py           SPICE view of the channel model
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import channel  # noqa: E402

TARGET = ROOT / "spice" / "channel.sp"

# Loss lumps per section, near end first
LUMPS = {"host trace": 3, "connector": 1, "module trace": 1}

# Only these legs touch a neighbour. a1p and a2n couple to nothing, so each is
# a plain matched line and the view holds it as 50 ohm to ground.
COUPLED = ("a1n", "vp", "vn", "a2p")
FAR_END = {"a1n": None, "vp": "rp", "vn": "rn", "a2p": None}
FIT_HZ = np.logspace(7, np.log10(2.5e10), 300)
START_HZ = (1e8, 1.5e9, 1.5e10)


# ------------------------------------------------------------------------------
# Lump values
# ------------------------------------------------------------------------------
def leg_coupling(section, leg):
    return section.k1 if leg in ("a1n", "vp") else section.k2


def coupling_capacitance(section, k, length):
    """Each capacitor of the coupling section, k tau d / (2 Z0)."""
    return k * section.delay * length / (2 * channel.Z0)


def section_s21(section, f):
    """One leg of the section alone between 50 ohm ports, delay removed."""
    capacitance = np.array([[channel.self_capacitance(section)]])
    chain = channel.line_chain(channel.series_impedance(section, f), channel.dielectric_admittance(section, f),
                               capacitance, section.length, f)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    s21 = 2 / (a + b / channel.Z0 + c * channel.Z0 + d)
    return s21 * np.exp(2j * np.pi * f * section.delay * section.length)


def lump_transfer(u):
    return 1 / (1 + u + u**2 / 2 + u**3 / 8)


def arm_fit(section, count, poles):
    """Weighted least-squares series arm on fixed branch frequencies.

    A T lump with series arms Z/2 and shunt arm Z/Z0^2 is matched, and with
    u = Z/Z0 it passes lump_transfer(u). u is solved from the section's loss
    per lump. The weight follows the pulse spectrum after the whole channel,
    so that the fit spends its freedom where the pulse response has energy.
    """
    f = FIT_HZ
    through = section_s21(section, f)
    exponent = -(np.log(np.abs(through)) + 1j * np.unwrap(np.angle(through))) / count
    u = exponent.copy()
    for _ in range(30):
        u -= (1 / lump_transfer(u) - np.exp(exponent)) / (1 + u + 3 * u**2 / 8)
    # The floor of 0.03 keeps the band below 1 GHz, where the pulse has little
    # energy per hertz but sets the tail, from being fitted loosely.
    importance = np.abs(channel.s21(f) * channel.pulse_spectrum(f))
    weight = (importance / importance.max() + 0.03) * np.sqrt(f) * count * np.abs(
        (1 + u + 3 * u**2 / 8) * lump_transfer(u)) / channel.Z0
    jf = 1j * f[:, None]
    basis = np.hstack([np.ones((len(f), 1)), jf / (jf + poles)]) * weight[:, None]
    basis = np.vstack([basis.real, basis.imag])
    target = channel.Z0 * u * weight
    target = np.concatenate([target.real, target.imag])
    values = channel.fit_positive(basis, target)
    return np.linalg.norm(basis @ values - target), values[0], values[1:]


def lump_arm(section, count):
    """Resistance, branch resistances and branch frequencies of one lump's series arm.

    The branch frequencies are moved one at a time by fixed factors while the
    residual falls, so three branches do the work of the model's four.
    """
    poles = np.array(START_HZ)
    best = arm_fit(section, count, poles)
    for _ in range(6):
        for k in range(len(poles)):
            for factor in (0.5, 0.7, 0.85, 1.18, 1.4, 2.0):
                trial = poles.copy()
                trial[k] *= factor
                found = arm_fit(section, count, trial)
                if found[0] < best[0]:
                    best, poles = found, trial
    resistance, branches = best[1], best[2]
    if resistance <= 0 or (branches <= 0).any():
        raise ValueError(f"{section.name}: a lump branch fitted to zero; change START_HZ")
    return resistance, branches, poles


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def value(number):
    return f"{number:.6g}"


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = 0

    def add(self, name, *parts):
        self.lines.append(" ".join((name,) + tuple(str(part) for part in parts)))
        self.count += 1

    def comment(self, text):
        self.lines += ["", f"* {text}"]


def lump(netlist, tag, start, end, section, leg, length, arm):
    """Coupling section and matched loss lump of one leg."""
    resistance, branches, poles = arm
    omega = 2 * np.pi * poles
    z0 = channel.Z0
    middle = f"{tag}m"
    coupling = coupling_capacitance(section, leg_coupling(section, leg), length)

    # Coupling section: series L coupled to the neighbour's by K = -0.5, with
    # equal capacitors to ground and to the neighbour. It is a 50 ohm LC
    # section in the even and in the odd mode, so the lumped coupling sends
    # nothing backwards, and the two modes' delays differ as in the model.
    netlist.add(f"L{tag}c", start, f"{tag}c", value(2 * coupling * z0**2))
    netlist.add(f"C{tag}c", f"{tag}c", 0, value(coupling))
    netlist.add(f"R{tag}dc", f"{tag}c", f"{tag}a0", value(resistance))
    netlist.add(f"R{tag}g", middle, 0, value(z0**2 / resistance))
    node = f"{tag}a0"
    for half, target in (("a", middle), ("b", end)):
        for k, (r, w) in enumerate(zip(branches, omega)):
            after = target if k == len(branches) - 1 else f"{tag}{half}{k + 1}"
            netlist.add(f"R{tag}{half}{k}", node, after, value(r / 2))
            netlist.add(f"L{tag}{half}{k}", node, after, value(r / 2 / w))
            node = after
    for k, (r, w) in enumerate(zip(branches, omega)):
        netlist.add(f"R{tag}g{k}", middle, f"{tag}g{k}", value(z0**2 / r))
        netlist.add(f"C{tag}g{k}", f"{tag}g{k}", 0, value(r / (z0**2 * w)))


def build():
    netlist = Netlist()
    ends = {leg: leg for leg in COUPLED}
    pending = {leg: 0.0 for leg in COUPLED}
    serial = {leg: 0 for leg in COUPLED}

    def line(leg, delay):
        serial[leg] += 1
        end = f"{leg}_t{serial[leg]}"
        netlist.add(f"T{leg}_{serial[leg]}", ends[leg], 0, end, 0, f"Z0={value(channel.Z0)}",
                    f"TD={value(delay)}", "REL=10")
        ends[leg] = end

    for number, section in enumerate(channel.SECTIONS):
        count = LUMPS[section.name]
        length = section.length / count
        arm = lump_arm(section, count)
        netlist.comment(f"{section.name}, {count} lumps of {length * 1e3:.1f} mm")
        for index in range(count):
            for leg in COUPLED:
                flight = section.delay * length * (1 - leg_coupling(section, leg))
                line(leg, pending[leg] + flight / 2)
                tag = f"{leg}_{number}{index}"
                lump(netlist, tag, ends[leg], f"{tag}o", section, leg, length, arm)
                ends[leg] = f"{tag}o"
                pending[leg] = flight / 2
            for name, (first, second), k in (("a1", ("a1n", "vp"), section.k1), ("a2", ("vn", "a2p"), section.k2)):
                one, two = f"{first}_{number}{index}", f"{second}_{number}{index}"
                netlist.add(f"C{number}{index}{name}", f"{one}c", f"{two}c",
                            value(coupling_capacitance(section, k, length)))
                netlist.add(f"K{number}{index}{name}", f"L{one}c", f"L{two}c", "-0.5")

    netlist.comment("far ends and outer legs")
    for leg in COUPLED:
        line(leg, pending[leg])
    for leg in ("vp", "vn"):
        netlist.add(f"Cac{leg}", ends[leg], FAR_END[leg], value(channel.AC_COUPLING))
    for leg in ("a1n", "a2p"):
        netlist.add(f"Rterm{leg}", ends[leg], 0, value(channel.Z0))
    for leg in ("a1p", "a2n"):
        netlist.add(f"Rmatch{leg}", leg, 0, value(channel.Z0))
    return netlist


def render(netlist):
    rule = "* " + "-" * 78
    head = [rule, "* channel.sp               coupled channel subcircuit, generated", rule,
            "* Generated from model/channel.py by `python3 spice/gen_channel.py` (make channel).",
            "* Edit the model and run the generator again; never edit this file.",
            f"* {netlist.count} elements. Nothing in it scales with corner.", "",
            ".subckt channel vp vn rp rn a1p a1n a2p a2n"]
    return "\n".join(head + netlist.lines + ["", ".ends channel", ""])


def main():
    TARGET.write_text(render(build()))
    print(f"wrote {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

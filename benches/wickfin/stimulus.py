# ------------------------------------------------------------------------------
# stimulus.py              driver, aggressor and clock sources
# ------------------------------------------------------------------------------
from model.stimulus import RAMP, SWING, UI, nrz_points

CLOCK_EDGE = 15e-12         # 20-80 %
CLOCK_RAMP = CLOCK_EDGE / 0.6


def pwl(name, node, times, volts):
    pairs = " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in zip(times, volts))
    words = pairs.split(" ")
    lines, line = [], []
    for index in range(0, len(words), 2):
        line += words[index:index + 2]
        if len(line) >= 16:
            lines.append("+ " + " ".join(line))
            line = []
    if line:
        lines.append("+ " + " ".join(line))
    return f"{name} {node} 0 pwl(\n" + "\n".join(lines) + " )"


def driver(label, node_p, node_n, bits, ui, start, stop, common=0.0):
    """Differential driver legs as open-circuit sources behind 50 ohm each."""
    times, levels = nrz_points(bits, ui, start, RAMP, stop)
    # open circuit, each leg swings half of SWING, which a matched load halves again
    leg = SWING / 2 * levels
    text = [pwl(f"v{label}p", f"{label}_op", times, common + leg),
            pwl(f"v{label}n", f"{label}_on", times, common - leg),
            f"r{label}p {label}_op {node_p} 50",
            f"r{label}n {label}_on {node_n} 50"]
    return "\n".join(text)


def clock(name, node, delay, period=2 * UI):
    """Rail-to-rail half-rate clock behind 50 ohm, first rising edge centred at delay."""
    width = period / 2 - CLOCK_RAMP
    start = (delay - CLOCK_RAMP / 2) % period
    return (f"v{name} {name}_src 0 pulse(0 {{vdd}} {start * 1e12:.4f}p {CLOCK_RAMP * 1e12:.4f}p "
            f"{CLOCK_RAMP * 1e12:.4f}p {width * 1e12:.4f}p {period * 1e12:.4f}p)\n"
            f"r{name} {name}_src {node} 50")

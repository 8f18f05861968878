# ------------------------------------------------------------------------------
# plot_link.py             bathtub and eye plots of the link model
# ------------------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (5.0, 3.5)    # in
DPI  = 100


def plot_bathtub(path, phases, log10_ber, target=-12.0, title="Estimated bathtub (model)"):
    """Estimated log10 BER against sampling phase in UI."""
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(phases, log10_ber, color="tab:blue")
    axes.axhline(target, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_ylim(max(min(np.min(log10_ber), target) - 2, -40), 0)
    axes.set_xlabel("phase from sampling instant (UI)")
    axes.set_ylabel("log10 BER, estimated")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def fold(time, vdiff, ui, t_first, count):
    """One UI of vdiff from t_first + k ui for each of count UIs, as (phase in UI, volts) rows."""
    phases = np.linspace(0.0, 1.0, 81)
    instants = t_first + (np.arange(count)[:, None] + phases[None, :]) * ui
    return phases, np.interp(instants, time, vdiff)


def plot_eyes(path, ui, count, model, transistor, title="Summer eye, model over transistors"):
    """Folded eyes of the model and the transistor lane; model and transistor are (time, vdiff, t_first)."""
    figure, axes = plt.subplots(figsize=SIZE)
    for (time, vdiff, t_first), colour, label in ((transistor, "tab:gray", "transistors"),
                                                  (model, "tab:blue", "model")):
        phases, rows = fold(np.asarray(time), np.asarray(vdiff), ui, t_first, count)
        axes.plot(phases, rows.T * 1e3, color=colour, linewidth=0.5, alpha=0.35)
        axes.plot([], [], color=colour, label=label)
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("summer output (mV)")
    axes.set_title(title)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

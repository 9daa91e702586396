"""Small PNG plots for the docs: the far-end eye with its height scan across the UI."""
import numpy as np


def eye(t, vdiff, bits, result, t_first, ui, skip_bits, path, title):
    """Fold the far-end waveform over two UI around the best sampling delay, for the compared
    bits, and show the eye height at each sampling phase (the margin scan) beside it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax, scan) = plt.subplots(1, 2, figsize=(9, 4), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    centre = t_first + (result.latency_ui + result.best_phase_ui) * ui
    grid = np.linspace(-ui, ui, 121)
    first = skip_bits
    last = skip_bits + result.bits_compared
    for k in range(first, last):
        times = centre + k * ui + grid
        if times[0] < t[0] or times[-1] > t[-1]:
            continue
        ax.plot(grid / ui, 1e3 * np.interp(times, t, vdiff), color="tab:blue", alpha=0.15, lw=0.7)
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the best sampling phase (UI)")
    ax.set_ylabel("far-end differential (mV)")
    ax.set_title(f"height {result.eye_height_mv:.0f} mV, width {result.eye_width_ui:.2f} UI, "
                 f"{result.bit_errors} errors", fontsize=9)
    scan.plot(result.phases_ui, result.heights_mv, marker=".", color="tab:red")
    scan.axhline(0, color="k", lw=0.6)
    scan.set_xlabel("sampling phase (UI)")
    scan.set_ylabel("eye height (mV)")
    scan.set_title("eye height at each phase", fontsize=9)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def lock_transient(path, times, errors, wave, title, model=None):
    """Phase error per reference cycle and vctrl of a settling run, as a small PNG."""
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80)
    top.plot(times * 1e6, errors * 1e12, ".-", markersize=2, linewidth=0.6, label="transistors")
    if model is not None:
        top.plot(model[0] * 1e6, model[1] * 1e12, linewidth=0.8, label="model")
        top.legend(fontsize=7)
    top.set_ylabel("fb - ref (ps)")
    top.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    bottom.plot(wave["time"] * 1e6, wave["v(vctrl)"], linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def phase_noise(path, offsets, sources, title):
    """Phase noise in dBc/Hz of each source against offset, as a small PNG."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    for name, dbc in sources.items():
        axes.semilogx(offsets, dbc, linewidth=1.0, label=name)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 1244.16 MHz (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

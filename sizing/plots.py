"""Figures 2 and 4 redone at 5.5 GHz, as PNG files."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sizing.sweeps import BAND  # noqa: E402


def draw(curves, labels, frequencies, path, title):
    figure, (loss, isolation) = plt.subplots(1, 2, figsize=(10, 4), constrained_layout=True)
    gigahertz = frequencies / 1e9
    for key, label in labels.items():
        loss.plot(gigahertz, curves[key]["insertion_db"], label=label)
        isolation.plot(gigahertz, curves[key]["isolation_db"], label=label)
    for axes, name in ((loss, "insertion loss (dB)"), (isolation, "isolation (dB)")):
        axes.axvspan(BAND[0] / 1e9, BAND[-1] / 1e9, color="0.9", zorder=0)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(name)
        axes.set_xlim(gigahertz[0], gigahertz[-1])
        axes.grid(True, color="0.8", linewidth=0.5)
    loss.legend(fontsize="small")
    figure.suptitle(title)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def stage_plot(sweep, path):
    labels = {}
    for choice in sweep.choices:
        net = choice.network
        labels[f"n{choice.stages}"] = (f"n = {choice.stages}, {net.device.width_um:g} um, "
                                       f"line {net.line_inductance * 1e9:.2f} nH")
    return draw(sweep.curves, labels, sweep.frequencies, path,
                "Stage count, ideal line, devices at tt")


def coupling_plot(sweep, path):
    labels = {}
    for point in sweep.points:
        labels[f"k{point.coupling:.1f}"] = f"k = {point.coupling:.1f}, L = {point.network.inductance * 1e9:.3f} nH"
    return draw(sweep.curves, labels, sweep.frequencies, path,
                f"Coupled halves, 3 x {sweep.width_um:g} um at tt, centre 5.5 GHz")

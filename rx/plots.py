# =============================================================================
# plots.py                     Eye plot of the lane's preamp output
# =============================================================================

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rx.rawfile import read_raw


def plot_eye(time_s, diff_v, ui_s, t_start_s, t_stop_s, centre_phase_s, path, title):
    """Overlay two-UI traces of a differential waveform, centred on the eye."""
    span = 2 * ui_s
    origin = centre_phase_s - ui_s
    first = np.ceil((t_start_s - origin) / span)
    last = np.floor((t_stop_s - origin) / span) - 1
    if last < first:
        raise ValueError("the window holds no whole trace")

    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    for index in np.arange(first, last + 1):
        start = origin + index * span
        grid = np.linspace(start, start + span, 200)
        axes.plot((grid - start) * 1e12, np.interp(grid, time_s, diff_v) * 1e3,
                  color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axvline(ui_s * 1e12, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("preamp output (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Eye at the preamp output from a lane run")
    parser.add_argument("run", help="the lane's run folder (holds lane/lane.raw and figures.json)")
    parser.add_argument("png")
    arguments = parser.parse_args()

    run = Path(arguments.run)
    window = json.loads((run / "eye_window.json").read_text())
    raw = read_raw(run / "lane" / "lane.raw")
    diff = raw[f"v({window['positive']})"] - raw[f"v({window['negative']})"]
    plot_eye(raw["time"], diff, window["ui_s"], window["start_s"], window["stop_s"],
             window["centre_s"], arguments.png, window["title"])


if __name__ == "__main__":
    main()

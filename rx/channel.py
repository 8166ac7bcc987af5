# =============================================================================
# channel.py                   Channel S-parameters and pulse response
# =============================================================================

import argparse
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
CHANNEL_DECK = ROOT / "channel" / "channel.sp"

Z0_OHM     = 40.0
UI_S       = 625e-12
EDGE_S     = 150e-12
NYQUIST_HZ = 800e6

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"


class SimulationError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

def run_ngspice(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise SimulationError(f"ngspice failed on {deck}:\n" + "\n".join(tail))
    return folder


def read_wrdata(path, columns):
    """Numeric columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no simulation output at {path}")

    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"simulation output {path} holds fewer than two rows")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"garbled simulation output {path}: {error}") from None

    if table.ndim != 2 or table.shape[1] != columns:
        raise SimulationError(f"simulation output {path} has rows of the wrong width")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"simulation output {path} holds a non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError(f"simulation output {path} has a scale that does not increase")
    return table


def _folder(folder):
    if folder is not None:
        return Path(folder), None
    holder = tempfile.TemporaryDirectory(prefix="channel-")
    return Path(holder.name), holder


# -----------------------------------------------------------------------------
# S-parameters
# -----------------------------------------------------------------------------

def _simulate_table(deck, name, columns, folder):
    """Run a deck that writes NAME.txt with wrdata, and read its table."""
    work, holder = _folder(folder)
    try:
        run_ngspice(deck, work, name)
        return read_wrdata(work / f"{name}.txt", columns)
    finally:
        if holder is not None:
            holder.cleanup()


def includes(board=None):
    """The sign-off channel deck, which holds the ladder section, and the board's own deck."""
    decks = [CHANNEL_DECK]
    if board is not None and board.deck != CHANNEL_DECK:
        decks.append(board.deck)
    return "\n".join(f".include {path}" for path in decks)


def ac_network(start_hz, stop_hz, points, sweep="lin", folder=None, board=None):
    """Two-port of the channel (the board's, when given) in a 40 ohm system, from one ngspice .ac run."""
    if sweep not in ("lin", "dec"):
        raise ValueError("sweep must be lin or dec")
    if points < 2 or stop_hz <= start_hz or start_hz < 0:
        raise ValueError("the sweep needs a rising span and at least two points")

    # Both ports are driven in turn, so S22 and S12 come from the same run.
    channel = "channel" if board is None else board.channel
    deck = f"""channel two-port in {Z0_OHM:g} ohm
{includes(board)}
vs1  a1  0   dc 0 ac 1
rs1  a1  p1  {Z0_OHM:g}
x1   p1  q1  {channel}
rl1  q1  0   {Z0_OHM:g}
vs2  a2  0   dc 0 ac 1
rs2  a2  q2  {Z0_OHM:g}
x2   p2  q2  {channel}
rl2  p2  0   {Z0_OHM:g}
.control
ac {sweep} {points} {start_hz:.9g} {stop_hz:.9g}
set wr_vecnames
set wr_singlescale
wrdata ac.txt v(p1) v(q1) v(p2) v(q2)
.endc
.end
"""
    table = _simulate_table(deck, "ac", 9, folder)

    volts = table[:, 1::2] + 1j * table[:, 2::2]
    s = np.empty((len(table), 2, 2), complex)
    s[:, 0, 0] = 2 * volts[:, 0] - 1
    s[:, 1, 0] = 2 * volts[:, 1]
    s[:, 0, 1] = 2 * volts[:, 2]
    s[:, 1, 1] = 2 * volts[:, 3] - 1
    frequency = skrf.Frequency.from_f(table[:, 0], unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0_OHM, name="channel")


def loss_db(network, f_hz):
    """Insertion loss -20 log10 |S21| in the 40 ohm system, interpolated in dB."""
    f = network.f
    if not f[0] <= f_hz <= f[-1]:
        raise ValueError(f"{f_hz:g} Hz lies outside the sweep")
    return -float(np.interp(f_hz, f, network.s_db[:, 1, 0]))


# -----------------------------------------------------------------------------
# Pulse response
# -----------------------------------------------------------------------------

def terminated_transfer(network, source_ohm=Z0_OHM, source_f=0.0, load_ohm=Z0_OHM, load_f=0.0):
    """Vout/Vsource with a Thevenin source (R, then C to ground) and an R||C load."""
    omega = 2 * np.pi * network.f
    abcd = network.a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]

    # source capacitor across port 1, then the series source resistor
    y_source = 1j * omega * source_f
    c, d = c + y_source * a, d + y_source * b
    a, b = a + source_ohm * c, b + source_ohm * d

    z_load = 1 / (1 / load_ohm + 1j * omega * load_f)
    return z_load / (a * z_load + b)


def pulse_spectrum(f_hz, width_s=UI_S, edge_s=EDGE_S, start_s=0.0):
    """Trapezoid of unit height, linear edges of edge_s (0 to 100%), width_s at 50%."""
    centre_s = start_s + edge_s / 2 + width_s / 2
    return width_s * np.sinc(f_hz * width_s) * np.sinc(f_hz * edge_s) * np.exp(-2j * np.pi * f_hz * centre_s)


def pulse_response(network, width_s=UI_S, edge_s=EDGE_S, amplitude_v=1.0, start_s=0.0,
                   step_s=1e-12, source_ohm=Z0_OHM, source_f=0.0, load_ohm=Z0_OHM, load_f=0.0):
    """Far-end voltage for a source pulse, by inverse FFT of the terminated S21."""
    f = network.f
    spacing = np.diff(f)
    if f[0] != 0 or not np.allclose(spacing, spacing[0], rtol=1e-6):
        raise ValueError("the pulse response needs a linear sweep that starts at 0 Hz")

    df = spacing[0]
    samples = int(round(1 / (df * step_s)))
    if samples < 2 * (len(f) - 1):
        raise ValueError("step_s is coarser than the sweep supports")

    transfer = terminated_transfer(network, source_ohm, source_f, load_ohm, load_f)
    spectrum = transfer * pulse_spectrum(f, width_s, edge_s, start_s) * amplitude_v
    step = 1 / (samples * df)
    volts = np.fft.irfft(spectrum, samples) / step
    return np.arange(samples) * step, volts


def simulate_pulse(width_s=UI_S, edge_s=EDGE_S, amplitude_v=1.0, start_s=0.0, stop_s=6e-9,
                   step_s=1e-12, source_ohm=Z0_OHM, source_f=0.0, load_ohm=Z0_OHM, load_f=0.0,
                   folder=None):
    """The same pulse through the channel in an ngspice transient."""
    corners = [start_s, start_s + edge_s, start_s + width_s, start_s + width_s + edge_s]
    levels = [0.0, amplitude_v, amplitude_v, 0.0]
    points = [(0.0, 0.0)]
    for time_s, level in zip(corners, levels):
        if time_s > points[-1][0]:
            points.append((time_s, level))
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    capacitors = ""
    if source_f > 0:
        capacitors += f"cs   in   0    {source_f:.6g}\n"
    if load_f > 0:
        capacitors += f"cl   out  0    {load_f:.6g}\n"

    deck = f"""channel pulse transient
.include {CHANNEL_DECK}
vs   src  0    pwl({pwl})
rs   src  in   {source_ohm:g}
x1   in   out  channel
rl   out  0    {load_ohm:g}
{capacitors}.control
tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}
set wr_vecnames
set wr_singlescale
wrdata tran.txt v(out)
.endc
.end
"""
    table = _simulate_table(deck, "tran", 2, folder)
    return table[:, 0], table[:, 1]


# -----------------------------------------------------------------------------
# Loss plot
# -----------------------------------------------------------------------------

# `python -m rx.channel --plot doc/plots/channel_loss.png` makes the plot in doc/.

def plot_loss(path, folder=None):
    """Writes the |S21| plot from 10 MHz to 5 GHz and returns the loss at 800 MHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    network = ac_network(10e6, 5e9, 60, sweep="dec", folder=folder)
    nyquist = ac_network(NYQUIST_HZ - 100e6, NYQUIST_HZ + 100e6, 21, folder=folder)
    loss = loss_db(nyquist, NYQUIST_HZ)

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogx(network.f, network.s_db[:, 1, 0], color="tab:blue")
    axes.plot([NYQUIST_HZ], [-loss], "o", color="tab:red")
    axes.annotate(f"{loss:.2f} dB at 800 MHz", (NYQUIST_HZ, -loss), textcoords="offset points",
                  xytext=(8, 6), fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|S21| (dB), 40 ohm ports")
    axes.set_title("Read channel insertion loss", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return loss


def main():
    parser = argparse.ArgumentParser(description="Channel loss and plot")
    parser.add_argument("--plot", help="PNG to write the |S21| plot to")
    arguments = parser.parse_args()

    if arguments.plot:
        loss = plot_loss(arguments.plot)
    else:
        loss = loss_db(ac_network(NYQUIST_HZ - 100e6, NYQUIST_HZ + 100e6, 21), NYQUIST_HZ)
    print(f"loss_800mhz_db = {loss:.3f}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# noise.py    phase noise by source, from sensitivities and device noise
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 100e6)
GRID = 64


class NoiseError(Exception):
    """Inputs that cannot give a noise figure."""


def _positive_curve(frequency, psd, name):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != psd.shape[-1:]:
        raise NoiseError(f"{name}: frequency and density do not match")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{name}: frequencies must rise from above zero")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError(f"{name}: the density holds negative or non-finite values")
    return frequency, psd


def log_interp(offsets, frequency, psd):
    """Density at the offsets, interpolated in log-log, held flat beyond the ends."""
    floor = np.maximum(psd, 1e-300)
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(floor)))


# ----------------------------------------------------------------------------
# Loop transfer
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Transfer:
    """Open-loop gain and the paths from each source to the output phase."""

    offsets: np.ndarray
    gain: np.ndarray
    vco: np.ndarray
    pump: np.ndarray
    resistor: np.ndarray
    edge: np.ndarray


def transfer(parameters, offsets):
    """Continuous-time loop of PFD/DAC gain Icp/2pi, the filter, Kvco/s and 1/N."""
    p = parameters
    s = 2j * np.pi * np.asarray(offsets, dtype=float)
    series = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    impedance = (1 + s * p.r_ohm * p.c1_f) / (s * (p.c1_f + p.c2_f) * (1 + s * p.r_ohm * series))
    oscillator = 2 * np.pi * p.kvco_hz_per_v / s
    gain = p.icp_a / (2 * np.pi) * impedance * oscillator / p.exact_ratio
    closed = 1 / (1 + gain)
    divider = p.c1_f / (p.c1_f + p.c2_f + s * p.r_ohm * p.c1_f * p.c2_f)
    return Transfer(
        offsets=np.asarray(offsets, dtype=float),
        gain=gain,
        vco=np.abs(closed) ** 2,
        pump=np.abs(impedance * oscillator * closed) ** 2,
        resistor=np.abs(divider * oscillator * closed) ** 2,
        edge=np.abs(2 * np.pi * p.f_lock_hz * gain * closed) ** 2,
    )


def unity_gain(parameters):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    offsets = np.logspace(4, 9, 2001)
    gain = transfer(parameters, offsets).gain
    index = np.nonzero(np.abs(gain) < 1)[0]
    if index.size == 0 or index[0] == 0:
        raise NoiseError("the open loop has no unity-gain crossing between 10 kHz and 1 GHz")
    first = index[0]
    before, after = math.log(abs(gain[first - 1])), math.log(abs(gain[first]))
    fraction = -before / (after - before)
    crossing = offsets[first - 1] * (offsets[first] / offsets[first - 1]) ** fraction
    phase = np.degrees(np.angle(transfer(parameters, [crossing]).gain[0]))
    return crossing, 180 + phase


# ----------------------------------------------------------------------------
# Ring oscillator
# ----------------------------------------------------------------------------

def periodic(phases, values, grid):
    """Values sampled at phases in [0, 1), linearly interpolated around the cycle."""
    order = np.argsort(phases)
    x = np.asarray(phases)[order]
    y = np.asarray(values)[order]
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(grid, x, y)


def ring_phase_psd(offsets, sensitivity, current_psd, frequency, ground_psd=None,
                   ground_gain_hz_per_a=0.0):
    """Free-running phase noise (rad^2/Hz) of a ring from its impulse sensitivity.

    sensitivity maps each node to (kick phases, rad/C), and current_psd maps it
    to (bias-point phases, A^2/Hz at each point and frequency). White noise
    enters as the cycle mean of h^2 S, and flicker, the excess over the top
    frequency's density, through the square of the cycle mean of h sqrt(S).
    The held ground node enters as frequency noise through the starving legs.
    """
    offsets = np.asarray(offsets, dtype=float)
    grid = (np.arange(GRID) + 0.5) / GRID
    rate = np.zeros(offsets.size)
    if not sensitivity:
        raise NoiseError("no node sensitivities")
    for node, (kick_phases, shifts) in sensitivity.items():
        if node not in current_psd:
            raise NoiseError(f"no device noise for node {node}")
        if len(kick_phases) < 3 or not np.all(np.isfinite(shifts)):
            raise NoiseError(f"node {node}: too few or non-finite kicks")
        point_phases, psd = current_psd[node]
        frequency, psd = _positive_curve(frequency, psd, node)
        h = periodic(kick_phases, shifts, grid)
        white = psd[:, -1]
        excess = np.maximum(psd - white[:, None], 0.0)
        white_grid = periodic(point_phases, white, grid)
        rate += np.mean(h ** 2 * white_grid)
        flicker = np.array([log_interp(offsets, frequency, row) for row in excess])
        root = np.sqrt(np.array([periodic(point_phases, flicker[:, index], grid)
                                 for index in range(offsets.size)]))
        rate += np.mean(h[None, :] * root, axis=1) ** 2
    if ground_psd is not None:
        point_phases, psd = ground_psd
        frequency, psd = _positive_curve(frequency, psd, "vs")
        mean = np.mean(psd, axis=0)
        rate += (2 * np.pi * ground_gain_hz_per_a) ** 2 * log_interp(offsets, frequency, mean)
    return rate / (2 * np.pi * offsets) ** 2


# ----------------------------------------------------------------------------
# Sum over sources
# ----------------------------------------------------------------------------

def integrate(offsets, psd, band=JITTER_BAND):
    """Integral of a one-sided density over the band, trapezoid in linear frequency."""
    offsets = np.asarray(offsets, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if offsets[0] > band[0] or offsets[-1] < band[1]:
        raise NoiseError("the offsets do not cover the integration band")
    keep = (offsets >= band[0]) & (offsets <= band[1])
    return float(np.trapezoid(psd[keep], offsets[keep]))


def jitter_s(offsets, psd, carrier_hz, band=JITTER_BAND):
    """rms jitter (s) of an output phase density (rad^2/Hz, one-sided) over the band."""
    if not carrier_hz > 0:
        raise NoiseError("the carrier frequency must be positive")
    return math.sqrt(integrate(offsets, psd, band)) / (2 * math.pi * carrier_hz)


@dataclasses.dataclass
class Budget:
    offsets: np.ndarray
    sources: dict
    jitter_ps: dict

    @property
    def total_psd(self):
        return sum(self.sources.values())

    @property
    def total_ps(self):
        return math.sqrt(sum(value ** 2 for value in self.jitter_ps.values()))


def budget(parameters, offsets, vco_psd, pump_psd, edge_psd, quantization_psd, temperature_c):
    """Output phase density of every source in the closed loop, and its jitter.

    vco_psd is the free-running ring (rad^2/Hz), pump_psd the pump's current
    noise averaged over a cycle (A^2/Hz), edge_psd the time noise at the
    detector (s^2/Hz), and quantization_psd the model's own output density.
    """
    paths = transfer(parameters, offsets)
    resistor = 4 * BOLTZMANN * (temperature_c + 273.15) * parameters.r_ohm
    sources = {
        "oscillator": paths.vco * vco_psd,
        "pump": paths.pump * pump_psd,
        "filter resistor": paths.resistor * resistor,
        "buffer and retimer": paths.edge * edge_psd,
        "quantization": np.asarray(quantization_psd, dtype=float),
    }
    carrier = parameters.f_lock_hz
    jitter = {name: jitter_s(offsets, psd, carrier) * 1e12 for name, psd in sources.items()}
    return Budget(np.asarray(offsets), sources, jitter)


# ----------------------------------------------------------------------------
# Table and plot
# ----------------------------------------------------------------------------

def write_table(budget, path):
    names = list(budget.sources)
    rows = [",".join(["offset_hz"] + [name.replace(" ", "_") for name in names] + ["total"])]
    total = budget.total_psd
    for index, offset in enumerate(budget.offsets):
        values = [budget.sources[name][index] for name in names] + [total[index]]
        rows.append(",".join([f"{offset:.6g}"] + [f"{value:.6g}" for value in values]))
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def read_table(path):
    lines = [line.split(",") for line in open(path).read().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0] != "offset_hz":
        raise NoiseError(f"{path} is not a phase noise table")
    data = np.array([[float(value) for value in line] for line in lines[1:]])
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(lines[0][1:])}


def plot_table(table, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets, columns = read_table(table)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=72)
    for name, psd in columns.items():
        # L(f) = S_phi(f) / 2 for small phase noise
        level = 10 * np.log10(np.maximum(psd / 2, 1e-30))
        axes.semilogx(offsets, level, linewidth=2.2 if name == "total" else 1.2,
                      color="black" if name == "total" else None, label=name.replace("_", " "))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Plot a phase noise table written by the model bench")
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", default="ORPAL phase noise at 3.2 GHz by source, model estimate")
    arguments = parser.parse_args()
    plot_table(arguments.table, arguments.png, arguments.title)

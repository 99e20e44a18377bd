# ----------------------------------------------------------------------------
# test_mismatch.py    seeded draw, cell sigma and path skew figures
# ----------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np
import pytest

from orpal.loop_bench import BenchError
from orpal.mismatch import (
    FRAME_CYCLES,
    SIGMA_ONE_FIN,
    TVCO,
    Draw,
    cell_statistics,
    frame_skew,
    ngspice_cpu_seconds,
    parse_library,
    pooled_sigma_over_mean,
    read_figures,
    read_library,
    read_node_voltages,
    skew_statistics,
    skew_stimulus,
    worst_magnitude,
)

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 0.7

PAIR = """
.subckt pair vdd vss a y
N1 y a vss vss nmos_rvt l=20n nfin=1
N2 y a vdd vdd pmos_slvt l=20n nfin=16
Cw y vss {cwire}
.ends pair
"""

NESTED = PAIR + """
.subckt parasitics vss a
r1 a vss 10
.ends parasitics
.subckt top vdd vss a y
X1 vdd vss a m pair
X2 vdd vss m y pair
Xp vss m parasitics
.ends top
"""


def offsets_of(netlist):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", netlist)]


# ----------------------------------------------------------------------------
# Seeded draw
# ----------------------------------------------------------------------------

def test_draw_sigma_follows_fin_count():
    draw = Draw(parse_library(PAIR), seed=7)
    for index in range(4000):
        draw.place("pair", f"x{index}")
    one = np.array([value for path, fins, value in draw.offsets if fins == 1])
    sixteen = np.array([value for path, fins, value in draw.offsets if fins == 16])
    assert one.size == sixteen.size == 4000
    assert np.std(one) == pytest.approx(SIGMA_ONE_FIN, rel=0.04)
    assert np.std(sixteen) == pytest.approx(SIGMA_ONE_FIN / 4, rel=0.04)
    assert abs(np.mean(one)) < 4 * SIGMA_ONE_FIN / math.sqrt(4000)


def test_fixed_seed_repeats_exactly():
    netlists = []
    for seed in (3, 3, 4):
        draw = Draw(parse_library(NESTED), seed)
        draw.place("top", "xdut")
        netlists.append(draw.netlist())
    assert netlists[0] == netlists[1]
    assert netlists[0] != netlists[2]


def test_every_instance_gets_its_own_copy():
    draw = Draw(parse_library(NESTED), seed=1)
    first = draw.place("top", "xa")
    second = draw.place("top", "xb")
    netlist = draw.netlist()
    assert first != second
    # two tops of two pairs of two FinFETs, and the device-free child shared
    assert len(offsets_of(netlist)) == 8
    assert len(set(offsets_of(netlist))) == 8
    assert netlist.count(".subckt parasitics") == 0
    assert re.search(r"^Xp vss m parasitics$", netlist, re.MULTILINE)
    with pytest.raises(BenchError):
        draw.place("top", "xa")


def test_draw_covers_every_device_of_the_retimer():
    library = read_library(ROOT / "spice" / "retimer.sp")
    draw = Draw(library, seed=1)
    name = draw.place("retimer", "xret")
    netlist = draw.netlist()
    devices = [line for line in netlist.splitlines() if line[:1] in "Nn"]
    assert len(devices) == 22
    assert all("delvtrand=" in line for line in devices)
    assert netlist.splitlines()[0].split()[:2] == [".subckt", name]


@pytest.mark.parametrize("line", [
    "N1 y a vss vss nmos_rvt l=20n",
    "N1 y a vss vss nmos_rvt l=20n nfin=0",
    "N1 y a vss vss nmos_rvt l=20n nfin=1.5",
    "N1 y a vss vss nmos_rvt l=20n nfin=two",
    "N1 y a vss vss nokit_nfet l=20n nfin=2",
    "N1 y a vss vss nmos_rvt l=20n nfin=2 delvtrand=0.01",
    "N1 y a vss nmos_rvt l=20n nfin=2",
    "N1 y a vss vss nmos_rvt l= nfin=2",
])
def test_garbled_device_fails(line):
    library = parse_library(f".subckt bad a y vss vdd\n{line}\n.ends bad\n")
    with pytest.raises(BenchError):
        Draw(library, seed=1).place("bad", "xbad")


@pytest.mark.parametrize("text", [
    "",
    ".subckt open a b\nN1 a b 0 0 nmos_rvt nfin=1\n",
    ".ends\n",
    ".subckt outer a\n.subckt inner b\n.ends inner\n.ends outer\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(BenchError):
        parse_library(text)


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(BenchError):
        Draw(parse_library(PAIR), seed=1).place("retimer", "xret")
    with pytest.raises(BenchError):
        Draw(parse_library(".subckt top a\nX1 a absent\n.ends top\n"), seed=1).place("top", "x")
    with pytest.raises(BenchError):
        read_library(tmp_path / "absent.sp")


# ----------------------------------------------------------------------------
# Worst and sigma
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [
    ([1.0, -2.5], -2.5),
    ([-2.5, 1.0], -2.5),
    ([2.5, -1.0], 2.5),
    ([-1.0, 2.5], 2.5),
])
def test_worst_magnitude_in_both_orders(values, worst):
    assert worst_magnitude(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_magnitude_of_nothing_fails(values):
    with pytest.raises(BenchError):
        worst_magnitude(values)


def alternating(scale, share):
    return scale * (1 + share * np.array([1, -1] * 8))


def test_pooled_sigma_of_known_spread():
    # two pumps of different gain, each cell 3 % off its pump's mean
    currents = [alternating(6.25, 0.03), alternating(12.5, 0.03)]
    sigma, per_seed = pooled_sigma_over_mean(currents)
    expected = 3.0 * math.sqrt(16 / 15)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert per_seed == pytest.approx([expected, expected], rel=1e-9)


@pytest.mark.parametrize("up_share, down_share", [(0.03, 0.01), (0.01, 0.03)])
def test_cell_figure_is_worse_of_up_and_down(up_share, down_share):
    up = [alternating(6.2, up_share)] * 2
    down = [alternating(6.1, down_share)] * 2
    figures = cell_statistics([1, 2], up, down, 0.0)
    assert figures.sigma_pct == pytest.approx(3.0 * math.sqrt(16 / 15), rel=1e-9)
    assert min(figures.up_pct, figures.down_pct) == pytest.approx(math.sqrt(16 / 15), rel=1e-9)


def test_pooled_sigma_of_equal_cells_is_zero():
    sigma, per_seed = pooled_sigma_over_mean([[6.0] * 16])
    assert sigma == 0.0 and per_seed == pytest.approx([0.0])


@pytest.mark.parametrize("currents", [
    np.zeros((2, 16)),
    [[6.0, float("nan")] + [6.0] * 14],
    [6.0] * 16,
    [[6.0]],
])
def test_pooled_sigma_of_bad_currents_fails(currents):
    with pytest.raises(BenchError):
        pooled_sigma_over_mean(currents)


def test_cell_statistics_rejects_seed_count():
    with pytest.raises(BenchError):
        cell_statistics([1, 2, 3], [alternating(6.2, 0.01)] * 2, [alternating(6.1, 0.01)] * 2, 0.0)


@pytest.mark.parametrize("inputs, pfds, worst", [
    ([0.5, -1.2], [0.3, -0.6], 1.8),
    ([-1.2, 0.5], [-0.6, 0.3], 1.8),
    ([2.0, -0.2], [0.1, 0.3], 2.1),
    ([-0.2, 2.0], [0.3, 0.1], 2.1),
])
def test_skew_is_worst_over_seeds_in_both_orders(inputs, pfds, worst):
    figures = skew_statistics([1, 2], inputs, pfds, 0.0)
    assert figures.skew_ps == pytest.approx(worst)
    assert figures.skew_per_seed_ps == pytest.approx(np.add(inputs, pfds))


def test_skew_statistics_rejects_missing_seed():
    with pytest.raises(BenchError):
        skew_statistics([1, 2], [0.1], [0.2], 0.0)


# ----------------------------------------------------------------------------
# Frame skew
# ----------------------------------------------------------------------------

def square(time, rises, width, slope=10e-12):
    """A 0 to VDD wave with linear ramps that cross VDD/2 at the given times."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / slope + 0.5, 0, 1)
        down = np.clip((time - rise - width) / slope + 0.5, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


def skew_wave(frame, pa_delay, pb_delay, dn_a_delay, dn_b_delay, pb_cycles=2, drop=None):
    time = np.arange(0.0, (frame + 1) * FRAME_CYCLES * TVCO, 0.25e-12)
    start = frame * FRAME_CYCLES * TVCO
    clock = np.arange(0, (frame + 1) * FRAME_CYCLES + 1) * TVCO + 25e-12
    pa = start + 2 * TVCO + 25e-12 + pa_delay
    pb = start + (2 + pb_cycles) * TVCO + 25e-12 + pb_delay
    wave = {
        "time": time,
        "v(ck)": square(time, clock, TVCO / 2),
        "v(pa)": square(time, [pa], 2 * TVCO),
        "v(pb)": square(time, [pb], 2 * TVCO),
        "v(dn_a)": square(time, [pa + dn_a_delay], TVCO),
        "v(dn_b)": square(time, [pb + dn_b_delay], TVCO),
    }
    if drop:
        wave[drop] = np.zeros_like(time)
    return wave


@pytest.mark.parametrize("pb_extra, dn_b_extra, expected_inputs, expected_pfd", [
    (3e-12, 1e-12, 3e-12, 1e-12),
    (-3e-12, -1e-12, -3e-12, -1e-12),
    (0.0, 2e-12, 0.0, 2e-12),
])
def test_frame_skew_known_answer(pb_extra, dn_b_extra, expected_inputs, expected_pfd):
    wave = skew_wave(1, 20e-12, 20e-12 + pb_extra, 30e-12, 30e-12 + dn_b_extra)
    inputs, pfd = frame_skew(wave, VDD, 1)
    assert inputs == pytest.approx(expected_inputs, abs=0.02e-12)
    assert pfd == pytest.approx(expected_pfd, abs=0.02e-12)


@pytest.mark.parametrize("drop", ["v(pa)", "v(pb)", "v(dn_a)", "v(dn_b)", "v(ck)"])
def test_frame_skew_missing_edge_fails(drop):
    wave = skew_wave(1, 20e-12, 20e-12, 30e-12, 30e-12, drop=drop)
    with pytest.raises(BenchError):
        frame_skew(wave, VDD, 1)


def test_frame_skew_wrong_capture_cycle_fails():
    wave = skew_wave(1, 20e-12, 20e-12, 30e-12, 30e-12, pb_cycles=1)
    with pytest.raises(BenchError):
        frame_skew(wave, VDD, 1)


def test_stimulus_times_rise():
    for source in skew_stimulus():
        body = source[source.index("PWL(") + 4:-1].split()
        times = [float(word) for word in body[0::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

LOG = """up_0 = 6.25
down_0 = 6.10
Netlist loading time = 0.5
Subckt and Param expansion time = 0.25
Netlist parsing time = 0.125
Total analysis time (seconds) = 2
"""


def test_figures_and_cpu_from_log():
    assert read_figures(LOG, ["up_0", "down_0"]) == {"up_0": 6.25, "down_0": 6.10}
    assert ngspice_cpu_seconds(LOG) == pytest.approx(2.875)


@pytest.mark.parametrize("text", [
    LOG.replace("up_0 = 6.25", ""),
    LOG.replace("6.25", "abc"),
    LOG.replace("6.25", "nan"),
    LOG + "up_0 = 6.3\n",
])
def test_garbled_figures_fail(text):
    with pytest.raises(BenchError):
        read_figures(text, ["up_0", "down_0"])


def test_log_without_rusage_fails():
    with pytest.raises(BenchError):
        ngspice_cpu_seconds(LOG.replace("Total analysis time (seconds) = 2\n", ""))


def test_node_voltages(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vbn = 3.1e-01\nxup0.p = 3.6e-01\nn.xben.nm0#di = 1e-07\n"
                    "vdd#branch = -1e-05\nup_0 = 6.2\n")
    assert read_node_voltages(path) == {"vbn": 0.31, "xup0.p": 0.36}
    path.write_text("vbn = garbled\n")
    with pytest.raises(BenchError):
        read_node_voltages(path)
    path.write_text("")
    with pytest.raises(BenchError):
        read_node_voltages(path)
    with pytest.raises(BenchError):
        read_node_voltages(tmp_path / "absent.txt")

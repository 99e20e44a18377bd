# ----------------------------------------------------------------------------
# mismatch.py    seeded threshold mismatch, cell sigma and path skew
# ----------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import re

import numpy as np

from orpal import measure
from orpal.loop_bench import (BenchError, _logical_lines, pump_shifters, pump_switch, run_ngspice,
                               transient_cost, write_spiceinit)

# The kit has no mismatch models. Every FinFET gets its own delvtrand, drawn
# from a normal distribution of 20 mV over the square root of its fin count,
# whatever its length.
SIGMA_ONE_FIN = 0.020
FINFET_MODEL = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$", re.IGNORECASE)

SEEDS = tuple(range(1, 21))
CELLS = 16
VCTRL = 0.35


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Subcircuit:
    name: str
    header: list
    body: list


def parse_library(text):
    """Subcircuits of a netlist, keyed by lower-case name."""
    library = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} is defined inside {current.name}")
            if len(words) < 2:
                raise BenchError("a .subckt line has no name")
            current = Subcircuit(words[1], words, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            library[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    if not library:
        raise BenchError("the netlist defines no subcircuit")
    return library


def read_library(*paths):
    library = {}
    for path in paths:
        try:
            text = pathlib.Path(path).read_text()
        except OSError as error:
            raise BenchError(f"cannot read netlist {path}: {error}") from error
        library.update(parse_library(text))
    return library


def finfet_fins(line):
    """Fin count of a FinFET device line, or None for any other line."""
    words = line.split()
    if words[0][0].lower() not in "nm":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or not FINFET_MODEL.match(positional[4]):
        raise BenchError(f"device {words[0]} is no FinFET of the kit: {line}")
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise BenchError(f"device {words[0]} has a garbled parameter {word!r}")
            values[key.lower()] = value
    if "delvtrand" in values:
        raise BenchError(f"device {words[0]} already carries a delvtrand")
    if "nfin" not in values:
        raise BenchError(f"device {words[0]} has no nfin")
    try:
        fins = float(values["nfin"])
    except ValueError as error:
        raise BenchError(f"device {words[0]} has nfin = {values['nfin']!r}") from error
    if fins < 1 or fins != int(fins):
        raise BenchError(f"device {words[0]} has nfin = {values['nfin']}")
    return int(fins)


def instance_target(line):
    """Subcircuit name of an instance line."""
    positional = [word for word in line.split()[1:] if "=" not in word]
    if not positional:
        raise BenchError(f"instance without a subcircuit: {line}")
    return positional[-1]


# ----------------------------------------------------------------------------
# Seeded draw
# ----------------------------------------------------------------------------

class Draw:
    """Copies of subcircuits in which every FinFET carries its own delvtrand.

    The generator is numpy's default one on the seed, and devices are drawn in
    the order in which the bench places its instances, so a seed repeats
    exactly.
    """

    def __init__(self, library, seed, sigma_one_fin=SIGMA_ONE_FIN):
        self.library = library
        self.seed = seed
        self.sigma_one_fin = sigma_one_fin
        self.rng = np.random.default_rng(seed)
        self.definitions = {}
        self.offsets = []

    def _has_finfets(self, name, depth=0):
        if depth > 20:
            raise BenchError(f"subcircuit nesting too deep at {name}")
        entry = self.library.get(name.lower())
        if entry is None:
            raise BenchError(f"subcircuit {name} is not in the netlist")
        for line in entry.body:
            kind = line[0].lower()
            if kind in "nm":
                return True
            if kind == "x" and self._has_finfets(instance_target(line), depth + 1):
                return True
        return False

    def place(self, cell, path):
        """Name of a drawn copy of cell for the instance at path."""
        entry = self.library.get(cell.lower())
        if entry is None:
            raise BenchError(f"subcircuit {cell} is not in the netlist")
        name = f"{entry.name}_mm_{path}".replace(".", "_")
        if name.lower() in self.definitions:
            raise BenchError(f"instance {path} is placed twice")

        lines = [" ".join([entry.header[0], name] + entry.header[2:])]
        for line in entry.body:
            kind = line[0].lower()
            fins = finfet_fins(line)
            if fins is not None:
                sigma = self.sigma_one_fin / math.sqrt(fins)
                offset = float(self.rng.normal(0.0, sigma))
                self.offsets.append((f"{path}.{line.split()[0]}", fins, offset))
                line = f"{line} delvtrand={offset:.6e}"
            elif kind == "x":
                target = instance_target(line)
                if self._has_finfets(target):
                    words = line.split()
                    child = self.place(target, f"{path}_{words[0]}")
                    index = max(i for i, word in enumerate(words) if word == target)
                    words[index] = child
                    line = " ".join(words)
            lines.append(line)
        lines.append(f".ends {name}")
        self.definitions[name.lower()] = "\n".join(lines)
        return name

    def netlist(self):
        return "\n\n".join(self.definitions.values()) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values:
        raise BenchError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"non-finite value among {values}")
    return max(values, key=abs)


def pooled_sigma_over_mean(currents):
    """Cell sigma over mean, each pump normalized to its own mean.

    currents holds one row of cells for each seed. A pump's own mean is a
    common gain that the bias sets for all its cells, so it is taken out, and
    the pooled variance keeps n - 1 degrees of freedom a pump.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] < 2 or currents.shape[0] < 1:
        raise BenchError(f"cell currents must be seeds by cells, not {currents.shape}")
    if not np.all(np.isfinite(currents)):
        raise BenchError("non-finite cell current")
    means = currents.mean(axis=1, keepdims=True)
    if np.any(means <= 0):
        raise BenchError("a pump's mean cell current is not positive")
    relative = currents / means - 1.0
    variance = np.sum(relative**2) / (currents.size - currents.shape[0])
    per_seed = np.std(relative, axis=1, ddof=1)
    return 100.0 * math.sqrt(variance), 100.0 * per_seed


def read_figures(text, names):
    """Values printed as 'name = number' in a log, every name required."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the log prints {name} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError as error:
            raise BenchError(f"{name} = {found[0]!r} is not a number") from error
        if not math.isfinite(value):
            raise BenchError(f"{name} = {found[0]} is not finite")
        figures[name] = value
    return figures


def ngspice_cpu_seconds(text):
    """ngspice's own CPU time from rusage all: set-up and every analysis."""
    total = 0.0
    for label in ("Netlist loading time", "Subckt and Param expansion time",
                  "Netlist parsing time", "Total analysis time \\(seconds\\)"):
        found = re.findall(rf"^{label}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the log has {len(found)} '{label}' lines from rusage, not one")
        total += float(found[0])
    return total


# ----------------------------------------------------------------------------
# Unit-cell current
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class CellSigma:
    sigma_pct: float
    up_pct: float
    down_pct: float
    seeds: list
    up_ua: np.ndarray
    down_ua: np.ndarray
    up_per_seed_pct: np.ndarray
    down_per_seed_pct: np.ndarray
    cpu_seconds: float


def cell_deck(corner, draw):
    """Bias and one pump's 16 cells, each cell's output held at mid-window.

    Each drawn cell is placed twice, once with its up input held on and once
    with its down input, so one operating point gives both currents. The
    bias sees two pumps of gates, which draw no current at DC.

    Every placement reaches its held output through a one-cell copy of the
    pump's enable switch, and one level shifter pair of the pump's own size,
    driven from the held level, sets the dump followers' gates of all of
    them. These pump-level parts are common to the pump's cells, so they are
    not drawn, and the dumps carry no measured current.
    """
    kit = "HB1xp67_ASAP7_75t_R"
    lines = [
        f"* ORPAL cell currents, seed {draw.seed}",
        f".include {pathlib.Path(corner.header).resolve()}",
        f".include {pathlib.Path(corner.netlist).resolve()}",
        "",
        "Vdd    vdd    0 {vdd}",
        "Ven    en_in  0 {vdd}",
        "Von    on_in  0 {vdd}",
        "Voff   off_in 0 0",
        f"Xben   0 vdd en_in  en  {draw.place(kit, 'xben')}",
        f"Xbon   0 vdd on_in  on  {draw.place(kit, 'xbon')}",
        f"Xboff  0 vdd off_in off {draw.place(kit, 'xboff')}",
        f"Xbias  vdd 0 en vbn vbp vmid vlo vhi {draw.place('bias', 'xbias')}",
        f"Vheld  held 0 {VCTRL}",
        *pump_shifters("", CELLS, "held", "gu", "gd"),
    ]
    for cell in range(CELLS):
        name = draw.place("cp_cell", f"xcell{cell}")
        lines += [
            f"Xup{cell} vdd 0 vbn vbp off on gu gd on  off off off pup{cell} {name}",
            f"Xdn{cell} vdd 0 vbn vbp off on gu gd off on  off off pdn{cell} {name}",
            *pump_switch(f"up{cell}", 1, f"pup{cell}", f"up{cell}"),
            *pump_switch(f"dn{cell}", 1, f"pdn{cell}", f"dn{cell}"),
            f"Vup{cell} up{cell} 0 {VCTRL}",
            f"Vdn{cell} dn{cell} 0 {VCTRL}",
        ]
    lines += [
        "",
        draw.netlist(),
        "* rshunt gives the islands behind an open select a DC level. At 1e12 the",
        "* fast corner's operating point fails on the bias's long pull-down, and",
        "* 1e10 moves a cell current by less than 0.01 %.",
        ".options abstol=1e-10 chgtol=1e-16 rshunt=1e10 klu",
        ".control",
        "op",
    ]
    for cell in range(CELLS):
        lines += [f"let cell = 1e6 * i(vup{cell})", f"echo \"up_{cell} = $&cell\"",
                  f"let cell = -1e6 * i(vdn{cell})", f"echo \"down_{cell} = $&cell\""]
    lines += ["rusage all", "echo orpal run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_node_voltages(path):
    """Node voltages of an operating point printed by 'print all', as nodesets."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the operating point {path}: {error}") from error
    nodes = {}
    for line in lines:
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if "#" in name or name.startswith(("up_", "down_")) or name == "cell":
            continue
        try:
            nodes[name] = float(value)
        except ValueError as error:
            raise BenchError(f"{path}: {name} = {value!r} is not a number") from error
    if not nodes:
        raise BenchError(f"{path} holds no node voltage")
    return nodes


def cell_sigma(corner, folder, seeds=SEEDS, sigma_one_fin=SIGMA_ONE_FIN):
    """Unit-cell current sigma over mean before averaging, over fixed seeds.

    Every seed is one pump of 16 cells on one bias, each device drawn once,
    and the 16 cells of every seed count as samples.
    """
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    library = read_library(corner.netlist)
    seeds = list(seeds)
    if not seeds:
        raise BenchError("no seeds")
    names = [f"up_{cell}" for cell in range(CELLS)] + [f"down_{cell}" for cell in range(CELLS)]

    # Undrawn pump first. Its node voltages are the nodesets of every seed,
    # which converge in a few iterations where a cold start needs gmin
    # stepping through more than a thousand.
    deck = folder / "cells_nominal.sp"
    text = cell_deck(corner, Draw(library, 0, 0.0))
    deck.write_text(text.replace("rusage all", "print all > cells_nominal.txt\nrusage all", 1))
    cpu = ngspice_cpu_seconds(run_ngspice(deck, folder))
    nodesets = "\n".join(f".nodeset v({name})={value:.9g}"
                          for name, value in read_node_voltages(folder / "cells_nominal.txt").items())

    up, down = [], []
    for seed in seeds:
        draw = Draw(library, seed, sigma_one_fin)
        deck = folder / f"cells_seed{seed}.sp"
        deck.write_text(cell_deck(corner, draw).replace(".control", nodesets + "\n.control", 1))
        text = run_ngspice(deck, folder)
        cpu += ngspice_cpu_seconds(text)
        figures = read_figures(text, names)
        up.append([figures[f"up_{cell}"] for cell in range(CELLS)])
        down.append([figures[f"down_{cell}"] for cell in range(CELLS)])
    return cell_statistics(seeds, up, down, cpu)


def cell_statistics(seeds, up, down, cpu_seconds):
    """Figures of the cell currents, up and down each seeds by cells in uA."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.shape != down.shape or up.shape[0] != len(seeds):
        raise BenchError(f"{len(seeds)} seeds, up currents {up.shape}, down currents {down.shape}")
    up_pct, up_seed = pooled_sigma_over_mean(up)
    down_pct, down_seed = pooled_sigma_over_mean(down)
    return CellSigma(max(up_pct, down_pct), up_pct, down_pct, list(seeds), up, down,
                     up_seed, down_seed, cpu_seconds)


# ----------------------------------------------------------------------------
# Phase-path skew
# ----------------------------------------------------------------------------

# Timing of the skew run at 3.9 GHz, in VCO cycles of a six-cycle frame. div
# rises after clock edge 1 and lasts two cycles, the delay cell makes dly two
# cycles later, and swap is held low, so path a retimes div on edge 2 and
# path b retimes dly on edge 4. Frame 0 starts the flops with the PFDs held
# in reset. In frame 1 the reference rises between pa and pb, as in lock at
# m = 8. In frame 2 it rises after pb, so both PFDs see their phase input
# first and their fb-side delays are compared under equal conditions.
TVCO = 1.0 / 3.9e9
FRAME_CYCLES = 6
FRAMES = 3
EDGE = 18e-12
DIV_LAG = 70e-12
REF_CYCLE = {1: 3.0, 2: 5.0}
RESET_END_CYCLE = 5.5
STOP_CYCLES = (FRAMES - 1) * FRAME_CYCLES + 6.0
STEP = 2e-12
PUMP_LOAD = "{16*(1.5f+cwire)}"
SKEW_COLUMNS = ["v(ck)", "v(pa)", "v(pb)", "v(dn_a)", "v(dn_b)"]


@dataclasses.dataclass
class PathSkew:
    skew_ps: float
    seeds: list
    skew_per_seed_ps: np.ndarray
    input_per_seed_ps: np.ndarray
    pfd_per_seed_ps: np.ndarray
    sigma_ps: float
    input_worst_ps: float
    pfd_worst_ps: float
    cpu_seconds: float


def _pwl(name, node, edges, vdd_high_first=False):
    """A PWL source of EDGE-long ramps at the given (time, level) steps."""
    level = 1 if vdd_high_first else 0
    points = [f"0 {'{vdd}' if level else '0'}"]
    for time, new in edges:
        if new == level:
            raise BenchError(f"source {name} steps to the level it holds at {time}")
        points.append(f"{time:.4e} {'{vdd}' if level else '0'}")
        points.append(f"{time + EDGE:.4e} {'{vdd}' if new else '0'}")
        level = new
    return f"{name} {node} 0 PWL({' '.join(points)})"


def skew_stimulus():
    """Inverted sources for the kit inverters that drive osc, div, ref and rst."""
    osc, div, ref = [], [], []
    for cycle in range(int(STOP_CYCLES) + 1):
        osc += [(cycle * TVCO - EDGE / 2, 0), ((cycle + 0.5) * TVCO - EDGE / 2, 1)]
    for frame in range(FRAMES):
        start = frame * FRAME_CYCLES * TVCO
        rise = start + TVCO + DIV_LAG
        div += [(rise, 0), (rise + 2 * TVCO, 1)]
        if frame in REF_CYCLE:
            rise = start + REF_CYCLE[frame] * TVCO
            ref += [(rise, 0), (rise + 2 * TVCO, 1)]
    reset = [(RESET_END_CYCLE * TVCO, 1)]
    return [
        _pwl("Vosc", "osc_n", osc[1:], vdd_high_first=False),
        _pwl("Vdiv", "div_n", div, vdd_high_first=True),
        _pwl("Vref", "ref_n", ref, vdd_high_first=True),
        _pwl("Vrst", "rst_n", reset, vdd_high_first=False),
    ]


def skew_deck(corner, draw):
    """Clock buffer, delay cell, muxes, retimer and both PFDs, swap held."""
    kit = "INVx1_ASAP7_75t_R"
    lines = [
        f"* ORPAL phase-path skew, seed {draw.seed}",
        f".include {pathlib.Path(corner.header).resolve()}",
        f".include {pathlib.Path(corner.netlist).resolve()}",
        "",
        "Vdd    vdd    0 {vdd}",
        "Vswap  swap_n 0 {vdd}",
        *skew_stimulus(),
        f"Xdosc  0 vdd osc_n  osc  {draw.place(kit, 'xdosc')}",
        f"Xddiv  0 vdd div_n  div  {draw.place(kit, 'xddiv')}",
        f"Xdref  0 vdd ref_n  ref  {draw.place(kit, 'xdref')}",
        f"Xdrst  0 vdd rst_n  rst  {draw.place(kit, 'xdrst')}",
        f"Xdswap 0 vdd swap_n swap {draw.place(kit, 'xdswap')}",
        "",
        f"Xclk   vdd 0 osc ck ck_out {draw.place('clkbuf', 'xclk')}",
        f"Xdelay vdd 0 ck div dly {draw.place('delay_cell', 'xdelay')}",
        f"Xmux   vdd 0 div dly swap da db {draw.place('swap_mux', 'xmux')}",
        f"Xret   vdd 0 ck da db pa pb {draw.place('retimer', 'xret')}",
        f"Xpfd_a vdd 0 ref pa rst up_a dn_a {draw.place('pfd', 'xpfd_a')}",
        f"Xpfd_b vdd 0 ref pb rst up_b dn_b {draw.place('pfd', 'xpfd_b')}",
        f"Xtap_a 0 vdd pa tap_a {draw.place(kit, 'xtap_a')}",
        f"Xtap_b 0 vdd pb tap_b {draw.place(kit, 'xtap_b')}",
        "",
        "* The divider's clock pins and the repeater on ck_out",
        "Cdivck ck     0 {1.0f+cwire}",
        "Cout   ck_out 0 4.5f",
        f"Cup_a  up_a   0 {PUMP_LOAD}",
        f"Cdn_a  dn_a   0 {PUMP_LOAD}",
        f"Cup_b  up_b   0 {PUMP_LOAD}",
        f"Cdn_b  dn_b   0 {PUMP_LOAD}",
        "Cwtapa tap_a  0 {cwire}",
        "Cwtapb tap_b  0 {cwire}",
        "",
        draw.netlist(),
        "* abstol as in the block benches, whose kit cells carry branch noise near",
        "* the default. The dynamic flops have no DC operating point, so uic.",
        ".options abstol=1e-10",
        ".control",
        f"tran {STEP * 0.5:.3e} {STOP_CYCLES * TVCO:.4e} 0 {STEP:.3e} uic",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata skew.txt {' '.join(SKEW_COLUMNS)}",
        "echo orpal run complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _first_after(edges, start, stop, what):
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size != 1:
        raise BenchError(f"{inside.size} {what} edges between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns, not one")
    return float(inside[0])


def _last_before(edges, time, window, what):
    inside = edges[(edges < time) & (edges > time - window)]
    if inside.size != 1:
        raise BenchError(f"{inside.size} {what} edges in the {window * 1e12:.0f} ps "
                         f"before {time * 1e9:.4f} ns, not one")
    return float(inside[0])


def frame_skew(wave, vdd, frame):
    """Skew of path b against path a in one frame, in seconds.

    Returns the skew at the PFD inputs (capturing clock edge to pa and pb)
    and the skew of the PFDs' fb-side delays (pa to dn_a against pb to
    dn_b). Path b must retime two cycles after path a.
    """
    time = wave["time"]
    half = vdd / 2
    start = frame * FRAME_CYCLES * TVCO
    stop = start + FRAME_CYCLES * TVCO
    ck = measure.crossings(time, wave["v(ck)"], half, "rise")
    pa = _first_after(measure.crossings(time, wave["v(pa)"], half, "rise"), start, stop, "pa")
    pb = _first_after(measure.crossings(time, wave["v(pb)"], half, "rise"), start, stop, "pb")
    if not 1.5 * TVCO < pb - pa < 2.5 * TVCO:
        raise BenchError(f"pb follows pa by {(pb - pa) * 1e12:.1f} ps in frame {frame}, "
                         "not two cycles")
    ck_a = _last_before(ck, pa, TVCO / 2, "clock")
    ck_b = _last_before(ck, pb, TVCO / 2, "clock")
    dn_a = _first_after(measure.crossings(time, wave["v(dn_a)"], half, "rise"),
                        pa, pa + TVCO / 2, "dn_a")
    dn_b = _first_after(measure.crossings(time, wave["v(dn_b)"], half, "rise"),
                        pb, pb + TVCO / 2, "dn_b")
    return (pb - ck_b) - (pa - ck_a), (dn_b - pb) - (dn_a - pa)


def path_skew(corner, folder, seeds=SEEDS, sigma_one_fin=SIGMA_ONE_FIN):
    """Skew between the retimed phase paths, swap held, over fixed seeds.

    A seed's skew runs from the capturing clock edge through the muxes and
    the retimer to the PFD inputs (frame 1, as in lock), plus the difference
    of the two PFDs' fb-side delays to their dn outputs (frame 2). skew_ps is
    the worst magnitude over the seeds.
    """
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    library = read_library(corner.netlist)
    seeds = list(seeds)
    if not seeds:
        raise BenchError("no seeds")
    inputs, pfds, cpu = [], [], 0.0
    for seed in seeds:
        draw = Draw(library, seed, sigma_one_fin)
        deck = folder / f"skew_seed{seed}.sp"
        deck.write_text(skew_deck(corner, draw))
        text = run_ngspice(deck, folder)
        cpu += ngspice_cpu_seconds(text)
        transient_cost(text)
        wave = measure.load_wrdata(folder / "skew.txt", SKEW_COLUMNS)
        (folder / "skew.txt").unlink()
        if wave["time"][-1] < 0.999 * STOP_CYCLES * TVCO:
            raise BenchError(f"seed {seed}: the run stopped at {wave['time'][-1] * 1e9:.3f} ns")
        inputs.append(frame_skew(wave, corner.vdd, 1)[0] * 1e12)
        pfds.append(frame_skew(wave, corner.vdd, 2)[1] * 1e12)
    return skew_statistics(seeds, inputs, pfds, cpu)


def skew_statistics(seeds, inputs_ps, pfds_ps, cpu_seconds):
    """Figures of the per-seed skews, signed, path b late positive."""
    inputs = np.asarray(inputs_ps, dtype=float)
    pfds = np.asarray(pfds_ps, dtype=float)
    if inputs.shape != (len(seeds),) or pfds.shape != (len(seeds),):
        raise BenchError(f"{len(seeds)} seeds, {inputs.shape} input skews, {pfds.shape} PFD skews")
    total = inputs + pfds
    return PathSkew(
        skew_ps=abs(worst_magnitude(total)),
        seeds=list(seeds),
        skew_per_seed_ps=total,
        input_per_seed_ps=inputs,
        pfd_per_seed_ps=pfds,
        sigma_ps=float(np.std(total, ddof=1)) if total.size > 1 else float("nan"),
        input_worst_ps=abs(worst_magnitude(inputs)),
        pfd_worst_ps=abs(worst_magnitude(pfds)),
        cpu_seconds=cpu_seconds,
    )

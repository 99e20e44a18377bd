# ----------------------------------------------------------------------------
# loop_bench.py    closed-loop transistor runs of the ORPAL core
# ----------------------------------------------------------------------------

import dataclasses
import os
import pathlib
import re
import subprocess

import numpy as np

from orpal import measure, preroll

ROOT = pathlib.Path(__file__).resolve().parents[2]
COSIM = ROOT / "build" / "cosim" / "orpal_loop_cosim.so"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

FREF = 250e6
TREF = 1.0 / FREF
FRAC_BITS = 20


class BenchError(Exception):
    """A loop run that cannot give its figures."""


# ----------------------------------------------------------------------------
# Corner and set-up
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: pathlib.Path
    netlist: pathlib.Path
    run_dir: pathlib.Path


def corner_from_env():
    """The corner that signoff runs, from its SIGNOFF_* variables."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        header=pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        netlist=pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        run_dir=pathlib.Path(os.environ["SIGNOFF_DIR"]),
    )


@dataclasses.dataclass
class LoopSetup:
    nint: int = 15
    frac_word: int = round(0.6 * 2**FRAC_BITS)
    cancel: bool = True
    swap: bool = False
    lut: bool = True
    dwa: bool = True
    phase_error: float = 50e-12
    closed_ns: float = 800.0
    band: int = None
    vctrl: float = None

    @property
    def frac_forced(self):
        return self.frac_word | 1

    @property
    def ratio(self):
        return self.nint + self.frac_forced / 2**FRAC_BITS

    @property
    def target_hz(self):
        return self.ratio * FREF


# ----------------------------------------------------------------------------
# Sequence and integration
# ----------------------------------------------------------------------------

# Times in ns. The reference rises at REF_DELAY + j*4 ns, and the logic
# leaves reset before its first falling edge, so the carry and the cell code
# are set before the close request is taken at rising edge CLOSE_EDGE.
T_LOGIC = 1.0
REF_DELAY = 0.2
CLOSE_EDGE = 1
CLOSE_LEAD = 1.0

# Gear, because trap rang on the dynamic flops' floating nodes (7.4 Newton
# iterations a step against 3.8). The step has a fixed ceiling and the
# default charge tolerance. A step that spans a whole clock edge of the
# flops and buffers leaves Newton without convergence under the kit's
# gate-tunnelling model (igcmod = 1), and the step then collapses to
# nothing; the ceiling keeps every edge at two steps or more. The fast
# corner's edges need the shorter one. A charge tolerance of 1e-16 held the
# step down instead, through every 0.15 fF wire load, at 1.5 ps on average
# with 30 % of the time points rejected. The tolerances are those of the
# settling run, which took 7 % fewer Newton iterations and 8 % less CPU
# than the defaults on a 14 ns prefix of the tt ten-cycle run.
SPICE_OPTIONS = "method=gear klu reltol=3e-3 vntol=1e-5 abstol=1e-9"
STEP_PS = {"tt": 4.0, "ss": 4.0, "ff": 2.5}

# Every run ramps its supplies from zero in 50 ps, because the operating
# point of the kit cells' extracted netlists does not converge at full
# supply. Runs that set node levels skip the operating point (uic), which
# failed at ff with those levels held, and every other node starts at zero
# as it would there. The bias needs 48 ns at tt and over 100 ns at ss to
# settle from zero, so the core runs start its nodes, vctrl and c1 from
# levels that the ramp carries to the settled state (see bias_state). The
# core is enabled with the ramp, so the ring starts with the supply and the
# bias is never disabled.

# Every stop lies off the step grid. A run that ended on it took a last step
# far below a femtosecond, on which Newton failed.
OFF_GRID_NS = 0.0013


# The bias settling from zero without the parked cells ran at 20 ps at tt
# and ss, but its supply ramp collapsed the step at 20 ps on the enable net
# at ff, where 10 ps ran.
BIAS_STEP_PS = {"tt": 20.0, "ss": 20.0, "ff": 10.0}


def _corner_value(table, corner):
    key = corner.name if corner.name in table else corner.name[:2]
    if key not in table:
        raise BenchError(f"no step ceiling for corner {corner.name}")
    return table[key]


def step_ps(corner):
    """Step ceiling of a corner, by its process letters."""
    return _corner_value(STEP_PS, corner)


# ----------------------------------------------------------------------------
# Run budget
# ----------------------------------------------------------------------------

# Each step takes about four Newton iterations of every device at about
# 11 us a device (measured on the whole core). The budget in device-steps is
# the 60-minute limit of the whole-loop bench at that rate, less a fifth for
# a loaded machine, so the check is made by count.
NEWTON_PER_STEP = 4
DEVICE_SECONDS = 11e-6
BENCH_MINUTES = 60
DEVICE_STEP_BUDGET = int(0.8 * BENCH_MINUTES * 60 / (NEWTON_PER_STEP * DEVICE_SECONDS))


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Device lines and instance names of every subcircuit in the given files."""
    subcircuits = {}
    current = None
    for path in paths:
        for line in _logical_lines(pathlib.Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                target = words[1].strip("'\"")
                subcircuits.update(read_subcircuits([target]))
            elif keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = {"devices": 0, "instances": []}
            elif keyword == ".ends":
                current = None
            elif current is not None:
                kind = keyword[0]
                if kind in "nm":
                    subcircuits[current]["devices"] += 1
                elif kind == "x":
                    cell = [word for word in words[1:] if "=" not in word][-1].lower()
                    subcircuits[current]["instances"].append(cell)
    return subcircuits


def count_devices(subcircuits, top):
    """Transistors under one subcircuit, its instances expanded."""
    def count(name, depth):
        if depth > 20:
            raise BenchError(f"subcircuit nesting too deep at {name}")
        if name not in subcircuits:
            raise BenchError(f"subcircuit {name} is not defined")
        entry = subcircuits[name]
        return entry["devices"] + sum(count(child, depth + 1) for child in entry["instances"])
    return count(top.lower(), 0)


def planned_steps(setup, step=4.0):
    """Steps of the alignment run and the closed run at a step ceiling in ps."""
    align = close_time_ns() + TREF * 1e9 + 1.0
    closed = close_time_ns() + TREF * 1e9 + setup.closed_ns
    return int((align + closed) * 1e3 / step)


def check_budget(corner, setup):
    """Device-steps of the two core runs against the whole-loop bench's budget."""
    subcircuits = read_subcircuits([corner.netlist, ROOT / "spice" / "pfd_dac.sp",
                                    ROOT / "spice" / "orpal_loop.sp",
                                    ROOT / "spice" / "orpal_core.sp"])
    devices = count_devices(subcircuits, "orpal_core")
    steps = planned_steps(setup, step_ps(corner))
    return devices, steps, devices * steps


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def write_spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {OSDI}\n"
    )


def run_ngspice(deck, folder):
    """Run one deck in batch mode and return its log; a run that did not end fails."""
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    if "orpal run complete" not in text:
        raise BenchError(f"ngspice did not finish {deck}; see {log}")
    check_log(text, deck, log)
    return text


LOG_FAULTS = (r"^Error", r"timestep too small", r"simulation\(s\) aborted")


def check_log(text, deck, log):
    for pattern in LOG_FAULTS:
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"ngspice reported '{pattern}' on {deck}; see {log}")


def transient_cost(log_text):
    """CPU seconds of the transient and its accepted time points, from rusage."""
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text)
    points = re.search(r"Accepted timepoints\s*=\s*([0-9]+)", log_text)
    if not seconds or not points:
        raise BenchError("the log has no rusage figures for the transient")
    return float(seconds.group(1)), int(points.group(1))


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


CPU_LINES = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time",
             r"Total analysis time \(seconds\)")


def cpu_seconds(log_text):
    """ngspice's own CPU time of a run, set-up and every analysis, from rusage."""
    total = 0.0
    for label in CPU_LINES:
        found = re.search(rf"^{label}\s*=\s*([0-9.eE+-]+)", log_text, re.MULTILINE)
        if not found:
            raise BenchError(f"the log has no '{label}' line from rusage")
        total += float(found.group(1))
    return total


@dataclasses.dataclass
class Cost:
    """ngspice's own CPU time of whole runs, and the transient time and steps."""
    seconds: float = 0.0
    transient: float = 0.0
    steps: int = 0

    def add(self, log_text):
        seconds, points = transient_cost(log_text)
        self.seconds += cpu_seconds(log_text)
        self.transient += seconds
        self.steps += points
        return seconds, points

    def merge(self, other):
        self.seconds += other.seconds
        self.transient += other.transient
        self.steps += other.steps


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _band_sources(band):
    """The band code, inverted, as the logic hands it to the core's kit inverters."""
    lines = []
    for bit, level in zip(range(5, -1, -1), bits(band, 6)):
        lines.append(f"Vband{bit} lband_n{bit} 0 {{{1 - level}*vdd}}")
    return lines


def save_lines(columns, per_line=6):
    """A .save card for the columns that a run writes out.

    Only these vectors are kept, instead of every node at every step: the
    ff settling run of CI at commit a617ab0 held about 7 GB of them, and
    its tt alignment deck ran 5 % faster with the card, its waveform
    unchanged.
    """
    columns = list(columns)
    lines = [".save " + " ".join(columns[:per_line])]
    for start in range(per_line, len(columns), per_line):
        lines.append("+ " + " ".join(columns[start:start + per_line]))
    return lines


def _pwl(name, nodes, points, per_line=6):
    """A PWL source over continuation lines."""
    pairs = [f"{time:.6f}n {value}" for time, value in points]
    lines = [f"{name} {nodes} PWL("]
    for start in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[start:start + per_line]))
    lines[-1] += ")"
    return lines


def reference_rises(count, shift_from=None, shift_ns=0.0):
    """Rising edges of the reference in ns, those from index shift_from on moved by shift_ns."""
    rises = REF_DELAY + np.arange(count) * TREF * 1e9
    if shift_from is not None:
        rises[shift_from:] += shift_ns
    return rises


def reference_points(rises, edge_ns=0.02):
    """PWL corners of a 50 % reference with the given rising edges."""
    half = TREF * 1e9 / 2
    points = [(0.0, 0)]
    for rise in rises:
        fall = rise + half
        points += [(rise, 0), (rise + edge_ns, "{vdd}"), (fall, "{vdd}"), (fall + edge_ns, 0)]
    return points


def close_time_ns():
    """Rising edge at which the close request is taken."""
    return float(reference_rises(CLOSE_EDGE + 1)[CLOSE_EDGE])


def oscillator_deck(corner, band, vctrl, stop_ns=8.0):
    """Oscillator, clock buffer and their clock loads alone, at a fixed band and vctrl."""
    step = step_ps(corner)
    lines = [
        f"* ORPAL oscillator calibration, band {band}, vctrl {vctrl:.4f} V",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "Vdd      vdd       0 PWL(0 0 50p {vdd})",
        "Vbench   vdd_bench 0 PWL(0 0 50p {vdd})",
        f"Vctrl    vctrl_src 0 {vctrl}",
        "Rctrl    vctrl_src vctrl 1k",
        "Cctrl    vctrl 0 3.3p",
        "Ven      en_src 0 PWL(0 0 0.1n 0 0.12n {vdd})",
        "Ren      en_src en 200",
        "Vrst     rst_src 0 {vdd}",
        "Rrst     rst_src rst 200",
        "Vzero    zero 0 0",
        *_band_sources(band),
        *[f"Xbband{bit} 0 vdd lband_n{bit} band{bit} INVxp67_ASAP7_75t_R" for bit in range(5, -1, -1)],
        "Xvco     vdd 0 en vctrl band5 band4 band3 band2 band1 band0 osc vco",
        "Xclkbuf  vdd 0 osc ck_div ck_out clkbuf",
        "Xdivider vdd 0 ck_div rst zero zero zero zero zero div divider",
        "Xdelay   vdd 0 ck_div div dly delay_cell",
        "Xretime  vdd 0 ck_div div dly pa pb retimer",
        "Xload    0 vdd_bench ck_out ck_load INVx1_ASAP7_75t_R",
        "",
        f".options {SPICE_OPTIONS}",
        f".tran {step}p {stop_ns}n 0 {step}p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata osc.txt v(ck_div)",
        "echo orpal run complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


BIAS_PORTS = ["vbn", "vbp", "vmid", "vlo", "vhi"]
BIAS_STOP_NS = 200.0
BIAS_SETTLED = 2e-3
BIAS_CHECK_NS = 12.0
BIAS_READY_NS = 8.0
BIAS_STARTED = 1e-2
RAMP_LANDING_NS = 1.0
RAMP_ATTEMPTS = 4
RAMP_TOLERANCE = 1e-3
PARKED_CELLS = 14


def pump_switch(name, cells, node, out, enable="en"):
    """The pump's enable switch, scaled to the cells it serves."""
    return [f"NE{name}  {node} {enable} {out} 0 nmos_slvt l=20n nfin={96 * cells}"]


def pump_shifters(name, cells, node, gate_up, gate_down):
    """The pump's two level shifters, scaled to the cells whose dump followers they drive."""
    degeneration = f"{{{27 / cells:.6g}k*rfac}}"
    return [
        f"NG{name}  vdd {node} {gate_up} 0 nmos_slvt l=20n nfin={4 * cells}",
        f"NGB{name} {gate_up} vbn gs{name} 0 nmos_rvt l=160n nfin={100 * cells}",
        f"RGB{name} gs{name} 0 {degeneration}",
        f"NH{name}  0 {node} {gate_down} vdd pmos_slvt l=20n nfin={4 * cells}",
        f"NHB{name} {gate_down} vbp hs{name} vdd pmos_rvt l=160n nfin={100 * cells}",
        f"RHB{name} vdd hs{name} {degeneration}",
    ]


def pump_parts(name, cells, node, out, gate_up, gate_down):
    """Switch and level shifters for a bench that holds fewer cells than the pump on one output.

    The pump's own are sized for its sixteen cells. A copy with fins in
    proportion gives each cell the switch drop and the follower gate
    impedance that it sees in the pump.
    """
    return pump_switch(name, cells, node, out) + pump_shifters(name, cells, node, gate_up, gate_down)


def bias_deck(corner, vctrl, stop_ns, initial=None, core_loads=True):
    """The bias with the sixteen unit cells, one steering up and one down into vctrl.

    core_loads puts the fourteen other cells on vbn and vbp and the filter's
    4 pF on vmid, as in the core. Each output has its own copy of the pump's
    switch and level shifters, scaled to its cells, so the up and down
    currents are read apart. The bias's start-up waits for vlo through
    that capacitor, so the run that settles the bias from zero leaves both
    out; they do not change the settled levels. Runs that start from set
    levels keep the core runs' ceiling, which a 20 ps step collapsed during
    the supply ramp. The run from zero settles the bias and the two measured
    cells for 200 ns at BIAS_STEP_PS, four to five times fewer steps.
    """
    step = step_ps(corner) if initial else _corner_value(BIAS_STEP_PS, corner)
    lines = [
        "* ORPAL bias and unit cells",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "Vdd      vdd  0 PWL(0 0 50p {vdd})",
        "Ven      en_src 0 PWL(0 0 50p {vdd})",
        "Ren      en_src en 200",
        "Vhigh    high 0 {vdd}",
        "Vzero    zero 0 0",
        "Xbias    vdd 0 en vbn vbp vmid vlo vhi bias",
        *(["Cmid     vmid 0 {4p*cfac}"] if core_loads else []),
        "Xup      vdd 0 vbn vbp zero high gu_up gd_up high zero zero zero pump_up cp_cell",
        "Xdown    vdd 0 vbn vbp zero high gu_down gd_down zero high zero zero pump_down cp_cell",
        *pump_parts("up", 1, "pump_up", "out_up", "gu_up", "gd_up"),
        *pump_parts("down", 1, "pump_down", "out_down", "gu_down", "gd_down"),
        *[f"Xpark{index} vdd 0 vbn vbp zero high gu_park gd_park zero zero zero zero pump_park cp_cell"
          for index in range(PARKED_CELLS if core_loads else 0)],
        *(pump_parts("park", PARKED_CELLS, "pump_park", "out_park", "gu_park", "gd_park")
          if core_loads else []),
        f"Vup      out_up 0 {vctrl:.6f}",
        f"Vdown    out_down 0 {vctrl:.6f}",
        *([f"Vpark    out_park 0 {vctrl:.6f}"] if core_loads else []),
        "",
    ]
    if initial:
        names = list(initial)
        for start in range(0, len(names), 4):
            lines.append(".ic " + " ".join(f"v({name})={initial[name]:.6f}"
                                           for name in names[start:start + 4]))
    lines += [
        f".options {SPICE_OPTIONS}",
        f".tran {step}p {stop_ns + OFF_GRID_NS}n 0 {step}p" + (" uic" if initial else ""),
        ".control",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata cells.txt i(vup) i(vdown)",
        "wrdata bias.txt all",
        "echo orpal run complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _bias_nodes(folder, at_ns=None):
    """Bias node voltages from a bias run, at a time or at its end."""
    with open(folder / "bias.txt") as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise BenchError("the bias run wrote no state")
    try:
        times = np.array([float(row[0]) for row in rows])
    except ValueError as error:
        raise BenchError(f"the bias run wrote a garbled time: {error}") from error
    index = len(rows) - 1 if at_ns is None else int(np.searchsorted(times, at_ns * 1e-9))
    try:
        values = [float(field) for field in rows[min(index, len(rows) - 1)]]
    except ValueError as error:
        raise BenchError(f"the bias run wrote a garbled state: {error}") from error
    if len(values) != len(names):
        raise BenchError("the bias run wrote a row of the wrong width")
    nodes = {}
    for name, value in zip(names, values):
        if name in BIAS_PORTS or (name.startswith("xbias.") and "#" not in name):
            nodes[name] = value
    missing = [name for name in BIAS_PORTS if name not in nodes]
    if missing:
        raise BenchError(f"the bias state lacks {missing}")
    return nodes


def load_wave(path, columns):
    """A wrdata file, with a repeated last time dropped.

    The last step of a run can be shorter than the printed resolution, which
    prints its time twice.
    """
    lines = pathlib.Path(path).read_text().splitlines()
    kept, last = lines[:1], None
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0] != last:
            kept.append(line)
            last = fields[0]
    pathlib.Path(path).write_text("\n".join(kept) + "\n")
    return measure.load_wrdata(path, columns)


def _cell_currents(folder, start_ns, stop_ns):
    path = folder / "cells.txt"
    cells = load_wave(path, ["i(vup)", "i(vdown)"])
    window = (cells["time"] >= start_ns * 1e-9) & (cells["time"] <= stop_ns * 1e-9)
    if not np.any(window):
        raise BenchError(f"no cell current between {start_ns} and {stop_ns} ns")
    return float(np.mean(cells["i(vup)"][window])), float(-np.mean(cells["i(vdown)"][window]))


def bias_state(corner, vctrl, folder, cost):
    """Unit-cell current at vctrl, and bias node levels that land settled after the ramp.

    The first run settles the bias from zero. The supply ramp drags the
    nodes away from levels set at its start, so short runs correct the start
    levels by what they miss at RAMP_LANDING_NS, and a last run checks that
    they give the settled current within BIAS_STARTED from BIAS_READY_NS on,
    before the first comparison of a core run.
    """
    deck = folder / "bias.sp"
    deck.write_text(bias_deck(corner, vctrl, BIAS_STOP_NS, core_loads=False))
    cost.add(run_ngspice(deck, folder))
    up, down = _cell_currents(folder, BIAS_STOP_NS - 5.0, BIAS_STOP_NS)
    if up <= 0 or down <= 0:
        raise BenchError(f"unit cell current has the wrong sign: up {up:.3g} A, down {down:.3g} A")
    before, _ = _cell_currents(folder, BIAS_STOP_NS - 15.0, BIAS_STOP_NS - 10.0)
    if abs(up / before - 1) > BIAS_SETTLED:
        raise BenchError(f"the bias has not settled: up current moved {abs(up / before - 1):.2%} "
                         "in the last 10 ns")
    settled = _bias_nodes(folder)

    start = dict(settled)
    for attempt in range(RAMP_ATTEMPTS):
        deck = folder / "bias_ramp.sp"
        deck.write_text(bias_deck(corner, vctrl, RAMP_LANDING_NS + 0.05, start))
        cost.add(run_ngspice(deck, folder))
        landed = _bias_nodes(folder, RAMP_LANDING_NS)
        miss = {name: landed[name] - settled[name] for name in settled}
        if max(abs(value) for value in miss.values()) < RAMP_TOLERANCE:
            break
        start = {name: start[name] - miss[name] for name in settled}

    deck = folder / "bias_check.sp"
    deck.write_text(bias_deck(corner, vctrl, BIAS_CHECK_NS, start))
    cost.add(run_ngspice(deck, folder))
    early_up, early_down = _cell_currents(folder, BIAS_READY_NS, BIAS_CHECK_NS)
    for label, value, final in (("up", early_up, up), ("down", early_down, down)):
        if abs(value / final - 1) > BIAS_STARTED:
            raise BenchError(f"the bias started from its settled levels gives a {label} current "
                             f"{value / final - 1:+.2%} from settled after {BIAS_READY_NS} ns")
    initial = {f"xcore.xloop.{name}": value for name, value in start.items()}
    return (up + down) / 2, initial


def _whole_logic_lines(setup, band, rises, folder, output):
    """The whole logic, brought to its close request on the falling edge before rise CLOSE_EDGE.

    The pre-roll rows go to a file of their own beside the deck's output.
    """
    if not preroll.CYCLES_COSIM.exists():
        raise BenchError(f"{preroll.CYCLES_COSIM} is missing; run make cosim")
    if (setup.nint, setup.frac_word) != preroll.RESET_WORD:
        raise BenchError(f"the whole logic runs the reset word only, not N = {setup.ratio:.6f}")
    close_fall = float(rises[CLOSE_EDGE]) - TREF * 1e9 / 2
    try:
        events = preroll.preroll(setup, band, close_fall, float(rises[CLOSE_EDGE - 1]) + 0.02)
    except ValueError as error:
        raise BenchError(str(error)) from error
    stimulus = pathlib.Path(output).stem + "_preroll.txt"
    (pathlib.Path(folder) / stimulus).write_text(events.text)
    sources = {
        "d_ref": "ref", "d_ck": "xcore.ck_div", "d_pa": "pa", "d_pb": "pb",
        "d_up_a": "xcore.xloop.xpfd_dac.up_a", "d_dn_a": "xcore.xloop.xpfd_dac.dn_a",
        "d_up_b": "xcore.xloop.xpfd_dac.up_b", "d_dn_b": "xcore.xloop.xpfd_dac.dn_b",
        "d_mon_hi": "hi", "d_mon_lo": "lo",
    }
    # The filter's preset is held off. The pre-roll passes PRESET and SEARCH
    # in about 1 ns, which pulls vctrl to vmid and leaves c1 part way there,
    # a state that the circuit never reaches; the run starts from the
    # calibrated vctrl and c1 instead. lpreset is recorded and checked.
    return [
        "* Whole loop logic, pre-rolled to its close request",
        *preroll.logic_lines(sources, stimulus),
        "Rclose   lclose close 200",
        "Vpreset  preset_src 0 0",
        "Rpreset  preset_src preset 200",
    ]


def core_deck(corner, setup, band, vctrl, rises, close_ns, stop_ns, initial, columns,
              output="loop.txt", whole_logic=None):
    """The whole core with the loop logic co-simulated, closed at close_ns.

    rises are the reference's rising edges in ns. initial holds node
    voltages for the operating point, the bias among them. whole_logic is
    the run folder of a deck that carries the whole logic instead of the
    loop core; its sequencer then closes the loop at rise CLOSE_EDGE and
    close_ns is not used.
    """
    if whole_logic is not None:
        return _core_deck_lines(corner, setup, vctrl, rises, stop_ns, initial, columns, output,
                                _whole_logic_lines(setup, band, rises, whole_logic, output))
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing; run make cosim")
    constants = (
        bits(setup.frac_forced, 20)
        + bits(setup.nint, 4)
        + [int(setup.dwa), int(setup.lut), int(setup.swap), int(setup.cancel)]
    )
    din_constants = [f"d_din{index}" for index in range(29, 1, -1)]
    logic = [
        f"Vclose   close_src 0 PWL(0 0 {close_ns:.6f}n 0 {close_ns + 0.02:.6f}n {{vdd}})",
        "Rclose   close_src close 200",
        "Vpreset  preset_src 0 0",
        "Rpreset  preset_src preset 200",
        f"Vrstn    rstn_src 0 PWL(0 0 {T_LOGIC}n 0 {T_LOGIC + 0.02}n {{vdd}})",
        "",
        "* Loop logic",
        "Aadc     [ref rstn_src] [d_din0 d_din1] adc_logic",
        ".model   adc_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)",
    ]
    for name, level in zip(din_constants, constants):
        logic.append(f"Atie_{name} {name} {'tie_high' if level else 'tie_low'}")
    logic += [
        ".model   tie_high d_pullup",
        ".model   tie_low  d_pulldown",
        "Alogic   [" + " ".join(f"d_din{index}" for index in range(29, -1, -1)) + "]",
        "+        [" + " ".join(f"d_dout{index}" for index in range(25, -1, -1)) + "] logic",
        f'.model   logic d_cosim(simulation="{COSIM}" delay=10p)',
        "Adac     [" + " ".join(f"d_dout{index}" for index in range(25, -1, -1)) + "]",
        "+        [" + " ".join(
            [f"lnint{bit}" for bit in range(3, -1, -1)]
            + [f"mcode{bit}" for bit in range(3, -1, -1)]
            + ["lswap", "lcarry"]
            + [f"lsel{bit}" for bit in range(15, -1, -1)]
        ) + "] dac_logic",
        ".model   dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        *_band_sources(band),
    ]
    return _core_deck_lines(corner, setup, vctrl, rises, stop_ns, initial, columns, output, logic)


def _core_deck_lines(corner, setup, vctrl, rises, stop_ns, initial, columns, output, logic):
    """The core deck around the lines of its logic."""
    step = step_ps(corner)
    lines = [
        f"* ORPAL core at {corner.name}, N = {setup.ratio:.6f}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'pfd_dac.sp'}",
        f".include {ROOT / 'spice' / 'orpal_loop.sp'}",
        f".include {ROOT / 'spice' / 'orpal_core.sp'}",
        "",
        "Vdd       vdd       0 PWL(0 0 50p {vdd})",
        "Vbench    vdd_bench 0 PWL(0 0 50p {vdd})",
        "",
        "* Reference and controls, each through a 200 Ohm source impedance",
        *_pwl("Vref", "ref_src 0", reference_points(rises)),
        "Rref     ref_src ref 200",
        "Ven      en_src 0 PWL(0 0 50p {vdd})",
        "Ren      en_src en 200",
        *logic,
        "",
        "* Core",
        "Xcore vdd 0 ref en close preset",
        "+ " + " ".join(f"lsel{bit}" for bit in range(15, -1, -1)),
        "+ lcarry lswap lnint3 lnint2 lnint1 lnint0",
        "+ lband_n5 lband_n4 lband_n3 lband_n2 lband_n1 lband_n0",
        "+ ck_out vctrl hi lo pa pb orpal_core",
        "Xckload 0 vdd_bench ck_out ck_load INVx1_ASAP7_75t_R",
        "",
    ]
    held = {"vctrl": vctrl, "xcore.xloop.xfilter.c1": vctrl, **initial}
    names = list(held)
    for start in range(0, len(names), 4):
        lines.append(".ic " + " ".join(f"v({name})={held[name]:.6f}" for name in names[start:start + 4]))
    lines += save_lines(columns)
    lines += [
        f".options {SPICE_OPTIONS}",
        f".tran {step}p {stop_ns + OFF_GRID_NS:.4f}n 0 {step}p uic",
        ".control",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} " + " ".join(columns),
        "echo orpal run complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

OSC_STOP_NS = 4.5
OSC_FROM_NS = 1.5


def oscillator_frequency(corner, band, vctrl, folder, cost=None):
    deck = folder / f"osc_b{band}_v{vctrl:.4f}.sp"
    deck.write_text(oscillator_deck(corner, band, vctrl, OSC_STOP_NS).replace(
        "\nrun\n", "\nrun\nrusage all\n"))
    text = run_ngspice(deck, folder)
    if cost is not None:
        cost.add(text)
    wave = load_wave(folder / "osc.txt", ["v(ck_div)"])
    rises = measure.crossings(wave["time"], wave["v(ck_div)"], corner.vdd / 2, "rise")
    rises = rises[rises > OSC_FROM_NS * 1e-9]
    return 1.0 / measure.mean_period(rises, minimum=5)


def find_band_and_vctrl(corner, setup, folder, log, cost=None):
    """Binary band search at mid-window, then a secant on vctrl, as the logic would.

    Returns the band, vctrl and the frequency measured there (None where
    the setup gives vctrl, so that nothing was measured at it).
    """
    target = setup.target_hz
    middle = 0.35
    if setup.band is None:
        low, high = 0, 63
        while low < high:
            band = (low + high) // 2
            frequency = oscillator_frequency(corner, band, middle, folder, cost)
            log(f"band {band}: {frequency / 1e9:.4f} GHz at {middle} V")
            if frequency < target:
                low = band + 1
            else:
                high = band
        band = low
    else:
        band = setup.band

    if setup.vctrl is not None:
        return band, setup.vctrl, None
    v0, v1 = middle - 0.03, middle + 0.03
    f0 = oscillator_frequency(corner, band, v0, folder, cost)
    f1 = oscillator_frequency(corner, band, v1, folder, cost)
    for _ in range(3):
        if f1 == f0:
            raise BenchError("the oscillator does not tune with vctrl")
        v2 = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        if not 0.15 <= v2 <= 0.55:
            raise BenchError(f"band {band} would need vctrl = {v2:.3f} V for "
                             f"{target / 1e9:.4f} GHz, outside the control window")
        v0, f0 = v1, f1
        v1, f1 = v2, oscillator_frequency(corner, band, v2, folder, cost)
        log(f"band {band}: {f1 / 1e9:.5f} GHz at {v1:.4f} V")
        if abs(f1 / target - 1) < 2e-4:
            break
    if not 0.2 <= v1 <= 0.5:
        raise BenchError(f"band {band} needs vctrl = {v1:.3f} V, outside the control window")
    return band, v1, f1


# ----------------------------------------------------------------------------
# Phase measurements
# ----------------------------------------------------------------------------

def mcode_at(wave, times, vdd):
    """The cell code m at given times, from the observed mcode bits."""
    code = np.zeros(len(times), dtype=int)
    for bit in range(4):
        level = np.interp(times, wave["time"], wave[f"v(mcode{bit})"]) > vdd / 2
        code += level.astype(int) << bit
    return code


def interpolated_phase_error(wave, vdd, start):
    """Reference edge minus the charge-weighted feedback edge, one value per divider cycle.

    With m cells on the late path the PFD/DAC's net charge is zero when
    ref = ((16 - m) * early + m * late) / 16, so the difference is the loop's
    phase error. Each pa edge is paired with the nearest pb edge, two VCO cycles
    away, and the pair with its nearest reference edge, so the error is defined
    at any phase (an open loop included). The code is the one in force at the
    early edge, which is the one at the reference edge in lock because the code
    changes only on the reference's falling edge.
    """
    time = wave["time"]
    ref = measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    pa = measure.crossings(time, wave["v(pa)"], vdd / 2, "rise")
    pb = measure.crossings(time, wave["v(pb)"], vdd / 2, "rise")
    pa = pa[pa > start]
    if ref.size < 2 or pa.size < 2 or pb.size < 2:
        raise BenchError("too few reference or phase edges")

    # A run can stop between an early pa and its pb, so that last pa has
    # no partner in the record and would pair with the previous cycle's pb.
    if pa[-1] - pb[-1] > TREF / 4:
        pa = pa[:-1]
    partner = pa + measure.phase_error_series(pa, pb)
    early, late = np.minimum(pa, partner), np.maximum(pa, partner)
    m = mcode_at(wave, early, vdd)
    if np.any((m < 4) | (m > 12)):
        raise BenchError(f"cell code outside 4 to 12: {sorted(set(m.tolist()))}")
    feedback = ((16 - m) * early + m * late) / 16.0
    nearest = feedback + measure.phase_error_series(feedback, ref)
    return nearest, nearest - feedback


def circular_offset(error, period=TREF):
    """Mean of errors taken modulo the reference period, and each one's distance from it."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(error) / period)))
    offset = angle * period / (2 * np.pi)
    deviation = (np.asarray(error) - offset + period / 2) % period - period / 2
    return float(offset), deviation


def moving_mean(values, width):
    kernel = np.ones(width) / width
    return np.convolve(values, kernel, mode="valid")


# ----------------------------------------------------------------------------
# Start in lock
# ----------------------------------------------------------------------------

WAVE_COLUMNS = ["v(ck_out)", "v(ref)", "v(pa)", "v(pb)", "v(vctrl)",
                "v(mcode3)", "v(mcode2)", "v(mcode1)", "v(mcode0)", "i(vdd)"]
ALIGN_TAIL_NS = 0.8
RAMP_STOP_NS = 0.3
FIRST_ERROR_LIMIT = 2e-9


@dataclasses.dataclass
class Start:
    """The state every closed run starts from."""
    band: int
    vctrl: float
    cell_current: float
    initial: dict
    first_lag: float


def first_lag(wave, vdd, close_ns):
    """Charge-weighted feedback minus reference at the first comparison after the close."""
    time = wave["time"]
    after = (close_ns + 0.5 * TREF * 1e9) * 1e-9
    ref = measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    pa = measure.crossings(time, wave["v(pa)"], vdd / 2, "rise")
    pb = measure.crossings(time, wave["v(pb)"], vdd / 2, "rise")
    ref, pa, pb = ref[ref > after], pa[pa > after], pb[pb > after]
    if ref.size == 0 or pa.size == 0 or pb.size == 0:
        raise BenchError("no comparison after the close request")
    early = min(pa[0], pb[0])
    late = max(pa[0], pb[0])
    m = int(mcode_at(wave, [early], vdd)[0])
    if not 4 <= m <= 12:
        raise BenchError(f"cell code {m} outside 4 to 12 at the first comparison")
    feedback = ((16 - m) * early + m * late) / 16.0
    lag = float(feedback - ref[0])
    if abs(lag) > FIRST_ERROR_LIMIT:
        raise BenchError(f"the first comparison is {lag * 1e12:.0f} ps from lock; "
                         "the divider's release does not follow its reference edge")
    return lag


def prepare_start(corner, setup, folder, log, cost, whole_logic=False):
    """Band, vctrl, bias and the first comparison's lag of a run closed at CLOSE_EDGE.

    The lag comes from a short core run up to the first comparison, which
    every later run repeats exactly, so moving the reference edges after the
    close edge sets the starting phase error of those runs.
    """
    band, vctrl, _ = find_band_and_vctrl(corner, setup, folder, log, cost)
    log(f"start state: band {band}, vctrl {vctrl:.4f} V")
    current, initial = bias_state(corner, vctrl, folder, cost)
    log(f"unit cell current {current * 1e6:.3f} uA")

    # The ramp couples vctrl up by several millivolts, so vctrl starts that
    # much lower, and c1 at the calibrated level.
    close = close_time_ns()
    rises = reference_rises(CLOSE_EDGE + 3)
    logic_folder = folder if whole_logic else None
    deck = folder / "ramp.sp"
    deck.write_text(core_deck(corner, setup, band, vctrl, rises, close - CLOSE_LEAD, RAMP_STOP_NS,
                              initial, WAVE_COLUMNS, whole_logic=logic_folder))
    cost.add(run_ngspice(deck, folder))
    wave = load_wave(folder / "loop.txt", WAVE_COLUMNS)
    after = wave["time"] >= (RAMP_STOP_NS - 0.05) * 1e-9
    jump = float(np.mean(wave["v(vctrl)"][after])) - vctrl
    initial = {**initial, "vctrl": vctrl - jump}
    log(f"the supply ramp moves vctrl by {jump * 1e3:+.2f} mV")

    stop = float(rises[CLOSE_EDGE + 1]) + ALIGN_TAIL_NS
    deck = folder / "align.sp"
    deck.write_text(core_deck(corner, setup, band, vctrl, rises, close - CLOSE_LEAD, stop,
                              initial, WAVE_COLUMNS, whole_logic=logic_folder))
    cost.add(run_ngspice(deck, folder))
    wave = load_wave(folder / "loop.txt", WAVE_COLUMNS)
    lag = first_lag(wave, corner.vdd, close)
    log(f"alignment: first comparison lags the reference by {lag * 1e12:.1f} ps")
    return Start(band, vctrl, current, initial, lag)


def shifted_rises(start, lag, cycles):
    """Reference edges that give the first comparison the wanted lag."""
    return reference_rises(CLOSE_EDGE + cycles + 2, CLOSE_EDGE + 1, (start.first_lag - lag) * 1e9)


# ----------------------------------------------------------------------------
# The whole loop
# ----------------------------------------------------------------------------

SETTLE_TOLERANCE = 2e-12
SETTLE_AVERAGE = 8
FINAL_CYCLES = 100


def run_loop(corner, setup, folder, log=print):
    """Calibrate, start near lock with the set phase error, and measure the closed loop."""
    write_spiceinit(folder)
    cost = Cost()
    start = prepare_start(corner, setup, folder, log, cost)

    cycles = int(np.ceil(setup.closed_ns * 1e-9 / TREF))
    rises = shifted_rises(start, -setup.phase_error, cycles)
    close = close_time_ns()
    stop = float(rises[CLOSE_EDGE + cycles]) + ALIGN_TAIL_NS
    deck = folder / "loop.sp"
    deck.write_text(core_deck(corner, setup, start.band, start.vctrl, rises, close - CLOSE_LEAD,
                              stop, start.initial, WAVE_COLUMNS))
    seconds, points = cost.add(run_ngspice(deck, folder))
    wave = load_wave(folder / "loop.txt", WAVE_COLUMNS)
    figures = loop_figures(corner, setup, wave, close * 1e-9, stop * 1e-9, seconds, points,
                           start.band, start.vctrl)
    figures["cpu_minutes"] = cost.seconds / 60.0
    return figures


def settling(ref, error, stop, average, tolerance=SETTLE_TOLERANCE):
    """Settling time and final mean of a phase error, against the last FINAL_CYCLES.

    The run has settled when a running mean over `average` cycles stays
    within tolerance of the mean over the last FINAL_CYCLES cycles, and that
    must happen before those cycles begin. Where the running mean wanders
    further than the tolerance inside those last cycles, as the code pattern
    can make it, the band is that wander plus half the tolerance, up to twice
    the tolerance, so that a loop in lock is not counted as still settling
    while a drift still is.
    """
    smooth = moving_mean(error, average)
    smooth_time = ref[average - 1:]
    window_start = stop - FINAL_CYCLES * TREF
    final = float(np.mean(error[ref >= window_start]))
    inside = smooth_time - (average - 1) * TREF >= window_start
    if np.any(inside):
        wander = float(np.max(np.abs(smooth[inside] - final)))
        tolerance = min(max(tolerance, wander + tolerance / 2), 2 * tolerance)
    try:
        settled = measure.settle_time(smooth_time, smooth - final, tolerance)
    except measure.MeasureError as failure:
        raise BenchError(f"the phase error never settled: {failure}") from failure
    if settled > window_start:
        raise BenchError(f"settled at {settled * 1e9:.0f} ns, less than {FINAL_CYCLES} "
                         "reference cycles before the end of the run")
    return settled, final, window_start


def loop_figures(corner, setup, wave, closed_at, stop, seconds, points, band, vctrl):
    """The figures of a closed-loop run."""
    ref, error = interpolated_phase_error(wave, corner.vdd, closed_at + TREF)
    settled, final, window_start = settling(ref, error, stop, SETTLE_AVERAGE)

    vco = measure.crossings(wave["time"], wave["v(ck_out)"], corner.vdd / 2, "rise")
    frequency_error = measure.frequency_error_ppm(vco, setup.target_hz, window_start, stop)
    power = measure.average_power_w(wave["time"], wave["i(vdd)"], corner.vdd, window_start, stop)
    vctrl_final = float(np.mean(wave["v(vctrl)"][wave["time"] >= window_start]))
    return {
        "freq_error_ppm": frequency_error,
        "power_mw": power * 1e3,
        "settle_ns": (settled - closed_at) * 1e9,
        "ms_per_step": seconds / points * 1e3,
        "cpu_minutes": seconds / 60.0,
        "phase_offset_ps": final * 1e12,
        "phase_rms_ps": float(np.std(error[ref >= window_start])) * 1e12,
        "vctrl_start_v": vctrl,
        "vctrl_final_v": vctrl_final,
        "band": band,
    }

# ----------------------------------------------------------------------------
# loop_bench.py    closed-loop transistor bench of the ORPAL core
# ----------------------------------------------------------------------------

import dataclasses
import os
import pathlib
import re
import subprocess

import numpy as np

from orpal import measure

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


# Sequence of the run, in ns. The PFDs are released while the divider is
# held, so both phases are low, and the divider after them. The bias needs
# about 48 ns at tt to settle its currents within 1 %.
T_ENABLE = 0.1
T_LOGIC = 1.0
T_PFD = 49.0
T_DIVIDER = 52.0
PRE_CYCLES = 6

# Largest time step: 50 steps in a cycle at 3.9 GHz
STEP_PS = 5

# The supplies ramp from zero in 50 ps, because the operating point of the
# kit cells' extracted netlists does not converge at full supply. Gear
# integration, because trap rang on the dynamic flops' floating nodes: it took
# 7.4 Newton iterations a step against 3.8 and stopped on a collapsed step in
# the open-loop alignment run. The charge tolerance is a hundredth of the
# default, or the step collapses on vctrl, whose gate load is the ring's
# starving devices. KLU factors faster than Sparse.
SPICE_OPTIONS = "method=gear klu chgtol=1e-16"


# ----------------------------------------------------------------------------
# Run budget
# ----------------------------------------------------------------------------

# The steps stay at STEP_PS, because the devices' charges give ngspice no
# truncation-error control, and each step takes about four Newton iterations
# of every device at about 11 us a device (measured on the whole core). The
# budget in device-steps is the 60-minute limit of the bench at that rate,
# less a fifth for a loaded machine, so the check is made by count.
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


def planned_steps(setup):
    align = T_DIVIDER + (PRE_CYCLES + 2) * TREF * 1e9
    closed = T_DIVIDER + setup.closed_ns
    return int((align + closed) * 1e3 / STEP_PS)


def check_budget(corner, setup):
    """Device-steps of the two core runs against the bench's budget."""
    subcircuits = read_subcircuits([corner.netlist, ROOT / "spice" / "pfd_dac.sp",
                                    ROOT / "spice" / "orpal_loop.sp",
                                    ROOT / "spice" / "orpal_core.sp"])
    devices = count_devices(subcircuits, "orpal_core")
    steps = planned_steps(setup)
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
    for pattern in (r"^Error", r"timestep too small", r"simulation\(s\) aborted"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"ngspice reported '{pattern}' on {deck}; see {log}")
    return text


def transient_cost(log_text):
    """CPU seconds of the transient and its accepted time points, from rusage."""
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text)
    points = re.search(r"Accepted timepoints\s*=\s*([0-9]+)", log_text)
    if not seconds or not points:
        raise BenchError("the log has no rusage figures for the transient")
    return float(seconds.group(1)), int(points.group(1))


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _header(corner, title):
    return [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'pfd_dac.sp'}",
        f".include {ROOT / 'spice' / 'orpal_loop.sp'}",
        f".include {ROOT / 'spice' / 'orpal_core.sp'}",
        "",
        "Vdd       vdd       0 PWL(0 0 50p {vdd})",
        "Vbench    vdd_bench 0 PWL(0 0 50p {vdd})",
    ]


def _band_sources(band):
    """The band code, inverted, as the logic hands it to the core's kit inverters."""
    lines = []
    for bit, level in zip(range(5, -1, -1), bits(band, 6)):
        lines.append(f"Vband{bit} lband_n{bit} 0 {{{1 - level}*vdd}}")
    return lines


def oscillator_deck(corner, band, vctrl, stop_ns=8.0):
    """Oscillator, clock buffer and their clock loads alone, at a fixed band and vctrl."""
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
        f".tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p",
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


def loop_deck(corner, setup, band, vctrl, closed, ref_delay_ns, divider_ns, stop_ns):
    """The whole core with the loop logic co-simulated.

    closed = False holds the PFDs in reset for a calibration run.
    """
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing; run make cosim")

    pfd_release = T_PFD if closed else stop_ns + 1.0
    constants = (
        bits(setup.frac_forced, 20)
        + bits(setup.nint, 4)
        + [int(setup.dwa), int(setup.lut), int(setup.swap), int(setup.cancel)]
    )
    din_constants = [f"d_din{index}" for index in range(29, 1, -1)]
    lines = _header(corner, f"ORPAL closed loop at {corner.name}, N = {setup.ratio:.6f}")
    lines += [
        "",
        "* Reference and controls, each through a 200 Ohm source impedance",
        f"Vref     ref_src 0 PULSE(0 {{vdd}} {ref_delay_ns:.6f}n 20p 20p 1.98n 4n)",
        "Rref     ref_src ref 200",
        f"Ven      en_src 0 PWL(0 0 {T_ENABLE}n 0 {T_ENABLE + 0.02}n {{vdd}})",
        "Ren      en_src en 200",
        f"Vclose   close_src 0 PWL(0 0 {pfd_release:.6f}n 0 {pfd_release + 0.02:.6f}n {{vdd}})",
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
        lines.append(f"Atie_{name} {name} {'tie_high' if level else 'tie_low'}")
    lines += [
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
        "",
        "* Core",
        "Xcore vdd 0 ref en close preset",
        "+ " + " ".join(f"lsel{bit}" for bit in range(15, -1, -1)),
        "+ lcarry lswap lnint3 lnint2 lnint1 lnint0",
        "+ lband_n5 lband_n4 lband_n3 lband_n2 lband_n1 lband_n0",
        "+ ck_out vctrl hi lo pa pb orpal_core",
        "Xckload 0 vdd_bench ck_out ck_load INVx1_ASAP7_75t_R",
        "",
        f".ic v(vctrl)={vctrl:.6f} v(xcore.xfilter.c1)={vctrl:.6f}",
        f".options {SPICE_OPTIONS}",
        f".tran {STEP_PS}p {stop_ns:.3f}n 0 {STEP_PS}p",
        ".control",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt v(ck_out) v(ref) v(pa) v(pb) v(vctrl) v(mcode3) v(mcode2) v(mcode1) v(mcode0) i(vdd)",
        "echo orpal run complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def oscillator_frequency(corner, band, vctrl, folder):
    deck = folder / f"osc_b{band}_v{vctrl:.4f}.sp"
    deck.write_text(oscillator_deck(corner, band, vctrl))
    run_ngspice(deck, folder)
    wave = measure.load_wrdata(folder / "osc.txt", ["v(ck_div)"])
    rises = measure.crossings(wave["time"], wave["v(ck_div)"], corner.vdd / 2, "rise")
    rises = rises[rises > 3e-9]
    return 1.0 / measure.mean_period(rises, minimum=8)


def find_band_and_vctrl(corner, setup, folder, log):
    """Binary band search at mid-window, then a secant on vctrl, as the logic would."""
    target = setup.target_hz
    middle = 0.35
    if setup.band is None:
        low, high = 0, 63
        while low < high:
            band = (low + high) // 2
            frequency = oscillator_frequency(corner, band, middle, folder)
            log(f"band {band}: {frequency / 1e9:.4f} GHz at {middle} V")
            if frequency < target:
                low = band + 1
            else:
                high = band
        band = low
    else:
        band = setup.band

    if setup.vctrl is not None:
        return band, setup.vctrl
    v0, v1 = middle - 0.03, middle + 0.03
    f0 = oscillator_frequency(corner, band, v0, folder)
    f1 = oscillator_frequency(corner, band, v1, folder)
    for _ in range(3):
        if f1 == f0:
            raise BenchError("the oscillator does not tune with vctrl")
        v2 = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        if not 0.15 <= v2 <= 0.55:
            raise BenchError(f"band {band} would need vctrl = {v2:.3f} V for "
                             f"{target / 1e9:.4f} GHz, outside the control window")
        v0, f0 = v1, f1
        v1, f1 = v2, oscillator_frequency(corner, band, v2, folder)
        log(f"band {band}: {f1 / 1e9:.5f} GHz at {v1:.4f} V")
        if abs(f1 / target - 1) < 2e-4:
            break
    if not 0.2 <= v1 <= 0.5:
        raise BenchError(f"band {band} needs vctrl = {v1:.3f} V, outside the control window")
    return band, v1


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
# The run
# ----------------------------------------------------------------------------

SETTLE_TOLERANCE = 2e-12
SETTLE_AVERAGE = 8
FINAL_CYCLES = 100


def run_loop(corner, setup, folder, log=print):
    """Calibrate, align the phase, close the loop and measure it."""
    write_spiceinit(folder)
    band, vctrl = find_band_and_vctrl(corner, setup, folder, log)
    log(f"start state: band {band}, vctrl {vctrl:.4f} V")

    # Open-loop run for the phase of the divider against the reference
    ref_delay = 0.5
    stop = T_DIVIDER + (PRE_CYCLES + 2) * TREF * 1e9
    deck = folder / "align.sp"
    deck.write_text(loop_deck(corner, setup, band, vctrl, False, ref_delay, T_DIVIDER, stop))
    run_ngspice(deck, folder)
    wave = measure.load_wrdata(folder / "loop.txt", WAVE_COLUMNS)
    vco = measure.crossings(wave["time"], wave["v(ck_out)"], corner.vdd / 2, "rise")
    period = measure.mean_period(vco[vco > (T_DIVIDER - 8) * 1e-9], minimum=8)
    _, error = interpolated_phase_error(wave, corner.vdd, (T_DIVIDER + 2 * TREF * 1e9) * 1e-9)
    if error.size < 4:
        raise BenchError("too few cycles in the alignment run")
    offset, deviation = circular_offset(error[2:])
    spread = np.ptp(deviation)
    if spread > period / 2:
        raise BenchError(f"open-loop phase error spreads over {spread * 1e12:.0f} ps; "
                         "the cell code does not follow the divider")
    log(f"alignment: vco {1 / period / 1e9:.5f} GHz, phase {offset * 1e12:.1f} ps, "
        f"spread {spread * 1e12:.1f} ps")

    # Shift the divider by whole VCO cycles and the reference by the rest
    shift = round((offset - setup.phase_error) / period)
    rest = setup.phase_error - offset + shift * period
    divider_ns = T_DIVIDER + shift * period * 1e9
    ref_delay += rest * 1e9
    if divider_ns <= T_PFD + 0.2:
        raise BenchError("divider release would come before the PFDs are released")

    # Closed loop
    stop = divider_ns + setup.closed_ns
    deck = folder / "loop.sp"
    deck.write_text(loop_deck(corner, setup, band, vctrl, True, ref_delay, divider_ns, stop))
    log_text = run_ngspice(deck, folder)
    seconds, points = transient_cost(log_text)
    wave = measure.load_wrdata(folder / "loop.txt", WAVE_COLUMNS)
    return loop_figures(corner, setup, wave, divider_ns * 1e-9, stop * 1e-9, seconds, points,
                        band, vctrl)


WAVE_COLUMNS = ["v(ck_out)", "v(ref)", "v(pa)", "v(pb)", "v(vctrl)",
                "v(mcode3)", "v(mcode2)", "v(mcode1)", "v(mcode0)", "i(vdd)"]


def loop_figures(corner, setup, wave, closed_at, stop, seconds, points, band, vctrl):
    """The figures of a closed-loop run."""
    ref, error = interpolated_phase_error(wave, corner.vdd, closed_at + TREF)
    smooth = moving_mean(error, SETTLE_AVERAGE)
    smooth_time = ref[SETTLE_AVERAGE - 1:]
    window_start = stop - FINAL_CYCLES * TREF
    final = float(np.mean(error[ref >= window_start]))
    try:
        settled = measure.settle_time(smooth_time, smooth - final, SETTLE_TOLERANCE)
    except measure.MeasureError as error:
        raise BenchError(f"the phase error never settled: {error}") from error
    if settled > window_start:
        raise BenchError(f"settled at {settled * 1e9:.0f} ns, less than {FINAL_CYCLES} "
                         "reference cycles before the end of the run")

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

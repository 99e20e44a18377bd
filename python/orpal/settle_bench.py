# ----------------------------------------------------------------------------
# settle_bench.py    settling run with behavioural oscillator and dividers
# ----------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import os
import subprocess

import numpy as np

from orpal import measure, mismatch, model
from orpal.loop_bench import (
    ROOT,
    TREF,
    FINAL_CYCLES,
    BenchError,
    Cost,
    _pwl,
    bias_state,
    bits,
    check_log,
    load_wave,
    find_band_and_vctrl,
    interpolated_phase_error,
    mcode_at,
    moving_mean,
    oscillator_frequency,
    settling,
    reference_points,
    run_ngspice,
    save_lines,
    write_spiceinit,
)

COSIM = ROOT / "build" / "cosim_settle" / "settle_cosim.so"


# ----------------------------------------------------------------------------
# Fitted behaviour
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Behaviour:
    """The oscillator's tuning and the dividers' delay, fitted at the corner."""
    band: int
    vctrl: float
    tuning_v: list
    tuning_hz: list
    divider_delay_s: float = 30e-12

    def frequency(self, vctrl):
        return float(np.interp(vctrl, self.tuning_v, self.tuning_hz))

    @property
    def kvco_hz_per_v(self):
        slope, _ = np.polyfit(self.tuning_v, self.tuning_hz, 1)
        return float(slope)


# Control voltages of the tuning fit around the lock point. The two outer
# points reach past the largest excursion of a settling run.
TUNING_OFFSETS = (-0.06, -0.03, 0.0, 0.03, 0.06)

# Side runs of the bench at once. signoff counts the bench as one core, so
# more than two starve the benches that run beside it in CI.
SIDE_RUNS = 2


def fit_oscillator(corner, setup, folder, log, cost):
    band, vctrl, found = find_band_and_vctrl(corner, setup, folder, log, cost)

    # The tuning points run side by side, each in a folder of its own. The
    # search has already measured the one at vctrl.
    def tune(index):
        if TUNING_OFFSETS[index] == 0.0 and found is not None:
            return found, Cost()
        points = folder / f"tuning{index}"
        write_spiceinit(points)
        own = Cost()
        hertz = oscillator_frequency(corner, band, vctrl + TUNING_OFFSETS[index], points, own)
        return hertz, own

    with concurrent.futures.ThreadPoolExecutor(SIDE_RUNS) as pool:
        results = list(pool.map(tune, range(len(TUNING_OFFSETS))))
    volts, hertz = [], []
    for offset, (value, own) in zip(TUNING_OFFSETS, results):
        cost.merge(own)
        volts.append(vctrl + offset)
        hertz.append(value)
        log(f"tuning: band {band}, {volts[-1]:.4f} V, {hertz[-1] / 1e9:.5f} GHz")
    if np.any(np.diff(hertz) <= 0):
        raise BenchError("the fitted tuning curve does not rise with vctrl")
    return Behaviour(band=band, vctrl=vctrl, tuning_v=volts, tuning_hz=hertz)


def divider_deck(corner, setup, period, release_ns, stop_ns):
    """Transistor divider and delay cell with their loads, released once."""
    half = period / 2 * 1e9
    nint_levels = bits(setup.nint, 4)
    lines = [
        f"* ORPAL divider fit at {corner.name}, nint {setup.nint}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "Vdd      vdd 0 {vdd}",
        f"Vck      ck_n 0 PULSE({{vdd}} 0 0.5n 15p 15p {half - 0.015:.6f}n {period * 1e9:.6f}n)",
        "Xck      0 vdd ck_n ck INVx1_ASAP7_75t_R",
        f"Vrst     rst_src 0 PWL(0 {{vdd}} {release_ns:.6f}n {{vdd}} {release_ns + 0.02:.6f}n 0)",
        "Xrst     0 vdd rst_src rst HB1xp67_ASAP7_75t_R",
        "Vcarry   carry_src 0 0",
        "Xcarry   0 vdd carry_src carry HB1xp67_ASAP7_75t_R",
    ]
    for bit, level in zip(range(3, -1, -1), nint_levels):
        lines.append(f"Vnint{bit}   nint{bit} 0 {{{level}*vdd}}")
    lines += [
        "Xdut     vdd 0 ck rst nint3 nint2 nint1 nint0 carry div divider",
        "Xdelay   vdd 0 ck div dly delay_cell",
        "Xmux     vdd 0 div dly zero da db swap_mux",
        "Vzero    zero 0 0",
        "Xretime  vdd 0 ck da db pa pb retimer",
        "",
        "* At 4 ps the step can collapse on the clock net at ff.",
        ".options abstol=1e-10 klu",
        ".control",
        f"tran 2.5p {stop_ns:.3f}n 0 2.5p uic",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata divider.txt v(ck) v(rst) v(div) v(dly)",
        "echo orpal run complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_dividers(corner, setup, behaviour, folder, cost):
    """Clock to output delay of the transistor divider, and its first count.

    The behavioural divider counts nint + carry - 2 clock edges from the edge
    that first sees rst low to the edge after which div rises. The
    transistor divider must do the same, or the settling run would start
    cycles away from lock.
    """
    period = 1.0 / behaviour.frequency(behaviour.vctrl)
    release = 2.0 + 0.5 * period * 1e9
    stop = release + (2 * setup.nint + 6) * period * 1e9
    deck = folder / "divider.sp"
    deck.write_text(divider_deck(corner, setup, period, release, stop))
    cost.add(run_ngspice(deck, folder))
    wave = measure.load_wrdata(folder / "divider.txt", ["v(ck)", "v(rst)", "v(div)", "v(dly)"])
    level = corner.vdd / 2
    ck = measure.crossings(wave["time"], wave["v(ck)"], level, "rise")
    rst = measure.crossings(wave["time"], wave["v(rst)"], level, "fall")
    div = measure.crossings(wave["time"], wave["v(div)"], level, "rise")
    dly = measure.crossings(wave["time"], wave["v(dly)"], level, "rise")
    if rst.size == 1:
        div = div[div > rst[0]]
        dly = dly[dly > rst[0]]
    if rst.size != 1 or div.size < 2 or dly.size < 1:
        raise BenchError("the divider fit run gave no release, or too few div and dly edges")
    release_edge = int(np.searchsorted(ck, rst[0]))
    div_edge = int(np.searchsorted(ck, div[0])) - 1
    first_count = div_edge - release_edge
    expected = setup.nint - 2
    if first_count != expected:
        raise BenchError(f"the transistor divider takes its first div {first_count} clock edges "
                         f"after the release edge, where the behavioural one takes {expected}")
    delay = float(np.mean([edge - ck[np.searchsorted(ck, edge) - 1] for edge in div]))
    skew = float(np.mean(dly[:1] - div[:1] - 2 * period))
    behaviour.divider_delay_s = delay
    return {"divider_delay_ps": delay * 1e12, "delay_cell_error_ps": skew * 1e12,
            "first_count": first_count}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Sequence: the run starts from a supply ramp with the bias levels set, so
# the bias is settled from the start. The logic's reset is released 1.5
# reference cycles before the close request, and the close request comes
# half a reference period before the reference edge CLOSE_EDGE that takes it.
LOGIC_LEAD = 1.5
CLOSE_EDGE = 3

# Steps: a ceiling of 5 ps at tt and ss and 3.5 ps at ff, because a step that
# spans a whole fast clock edge of the kit buffers or the retimer collapses.
# Trapezoidal integration takes a fifth fewer Newton iterations than Gear here
# and does not ring on these blocks, and a relative tolerance of 3e-3 moves an
# edge by well under 0.1 ps. The run starts from a supply ramp with set
# levels, since the operating point at full supply fails at ss. A current
# tolerance of 1 nA, under a thousandth of a unit cell's current, took 7 %
# fewer Newton iterations on the tt alignment deck.
STEP_PS = {"tt": 5.0, "ss": 5.0, "ff": 3.5}
SPICE_OPTIONS = "method=trap klu reltol=3e-3 vntol=1e-5 abstol=1e-9"
RAMP_STOP_NS = 0.3

WAVE_COLUMNS = ["v(ck)", "v(ref)", "v(pa)", "v(pb)", "v(vctrl)", "v(rst_div)",
                "v(mcode3)", "v(mcode2)", "v(mcode1)", "v(mcode0)",
                "v(xloop.xpfd_dac.up_a)", "v(xloop.xpfd_dac.dn_a)",
                "v(xloop.xpfd_dac.up_b)", "v(xloop.xpfd_dac.dn_b)", "v(xloop.xfilter.c1)"]


def _vector(name, high, low=0):
    return " ".join(f"{name}{index}" for index in range(high, low - 1, -1))


def settle_deck(corner, setup, behaviour, stop_ns, initial, shift_ns=0.0, piped=False):
    """The loop level around the behavioural blocks, from a supply ramp.

    initial holds the node levels set at the start (the bias, vctrl and the
    filter's inner node), and every other node starts from zero. The
    reference's edges after the one that takes the close request move by
    shift_ns, which sets the error of the first comparison. A piped deck
    has no control block, because the stop rule drives it (StopSession).
    """
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing; run make cosim")
    constants = (
        bits(setup.frac_forced, 20)
        + bits(setup.nint, 4)
        + [int(setup.dwa), int(setup.lut), int(setup.swap), int(setup.cancel)]
    )
    close_ns = REF_DELAY_NS + (CLOSE_EDGE - 0.5) * TREF * 1e9
    logic_ns = close_ns - LOGIC_LEAD * TREF * 1e9
    rises = REF_DELAY_NS + np.arange(int(stop_ns * 1e-9 / TREF) + 2) * TREF * 1e9
    rises[CLOSE_EDGE + 1:] += shift_ns
    tuning_v = " ".join(f"{value:.6f}" for value in behaviour.tuning_v)
    tuning_hz = " ".join(f"{value:.6e}" for value in behaviour.tuning_hz)
    lines = [
        f"* ORPAL settling run at {corner.name}, N = {setup.ratio:.6f}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'pfd_dac.sp'}",
        f".include {ROOT / 'spice' / 'orpal_loop.sp'}",
        "",
        "Vdd      vdd       0 PWL(0 0 50p {vdd})",
        "",
        "* Reference and controls, each through a 200 Ohm source impedance",
        *_pwl("Vref", "ref_src 0", reference_points(rises)),
        "Rref     ref_src ref 200",
        "Ven      en_src 0 PWL(0 0 50p {vdd})",
        "Ren      en_src en 200",
        f"Vclose   close_src 0 PWL(0 0 {close_ns:.6f}n 0 {close_ns + 0.02:.6f}n {{vdd}})",
        "Rclose   close_src close 200",
        "Vpreset  preset_src 0 0",
        "Rpreset  preset_src preset 200",
        f"Vrstn    rstn_src 0 PWL(0 0 {logic_ns:.6f}n 0 {logic_ns + 0.02:.6f}n {{vdd}})",
        "",
        "* Loop logic and behavioural dividers, one Verilator model",
        "Aadc     [ref rstn_src rst_div] [d_din0 d_din1 d_din30] adc_logic",
        ".model   adc_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)",
    ]
    for index, level in zip(range(29, 1, -1), constants):
        lines.append(f"Atie{index} d_din{index} {'tie_high' if level else 'tie_low'}")
    lines += [
        ".model   tie_high d_pullup",
        ".model   tie_low  d_pulldown",
        f"Alogic   [d_vco {_vector('d_din', 30)}]",
        f"+        [d_dly d_div {_vector('d_dout', 25)}] logic",
        f'.model   logic d_cosim(simulation="{COSIM}" delay={behaviour.divider_delay_s:.4e})',
        f"Adac     [{_vector('d_dout', 21, 0)}]",
        f"+        [{_vector('mcode', 3)} lswap lcarry {_vector('lsel', 15)}] dac_logic",
        ".model   dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        "",
        "* Behavioural oscillator, its frequency fitted against vctrl. The",
        "* sine source sets no breakpoints, so the step is not cut at its edges.",
        "Aosc     vctrl osc osc",
        f".model   osc sine(cntl_array=[{tuning_v}] freq_array=[{tuning_hz}]",
        "+        out_low=0 out_high={vdd})",
        "Aclock   [osc] [d_vco] adc_logic",
        "",
        "* Behavioural edges enter the transistor blocks through kit buffers",
        "Aedges   [d_div d_dly] [div_a dly_a] edges",
        ".model   edges dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)",
        "Xbuf_ck  0 vdd osc   ck  BUFx2_ASAP7_75t_R",
        "Xbuf_div 0 vdd div_a div BUFx2_ASAP7_75t_R",
        "Xbuf_dly 0 vdd dly_a dly BUFx2_ASAP7_75t_R",
        "",
        "* Loop level on transistors",
        "Xloop vdd 0 ref en close preset ck div dly",
        f"+ {_vector('lsel', 15)}",
        "+ lswap rst_div vctrl hi lo pa pb orpal_loop",
        "",
    ]
    names = list(initial)
    for start in range(0, len(names), 4):
        lines.append(".ic " + " ".join(f"v({name})={initial[name]:.6f}"
                                       for name in names[start:start + 4]))
    step = STEP_PS[corner.name]
    lines += save_lines(WAVE_COLUMNS)
    lines += [
        f".options {SPICE_OPTIONS}",
        f".tran {step}p {stop_ns:.3f}n 0 {step}p uic",
    ]
    if piped:
        return "\n".join(lines + [".end"]) + "\n"
    lines += [
        ".control",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settle.txt " + " ".join(WAVE_COLUMNS),
        "echo orpal run complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# The run
# ----------------------------------------------------------------------------

# Settled: a running mean of the phase error stays within 2 ps of its mean
# over the last 100 cycles. The mean runs over 20 cycles, whole periods of
# the cell code's pattern at a fractional part of 0.6 (five cycles), which
# would otherwise ripple through it.
REF_DELAY_NS = 0.5
SETTLE_AVERAGE = 20


# ----------------------------------------------------------------------------
# Stop rule
# ----------------------------------------------------------------------------

# The run pauses every CHECK_NS from CHECK_FROM_NS after the close and stops
# once it has settled on phase and on frequency with the last 100 cycles in
# lock. A phase test alone stopped ss while its frequency error still
# drifted (-6.4 ppm over the last 100 cycles at 700 ns, -2.3 ppm at 800 ns),
# so the frequency error over the last 100 cycles and over their later half
# must both be within FREQUENCY_SETTLED_PPM. A run that has not settled by
# CEILING_NS fails.
CHECK_FROM_NS = 600.0
CHECK_NS = 20.0
CEILING_NS = 1000.0
FREQUENCY_SETTLED_PPM = 2.5


@dataclasses.dataclass
class Verdict:
    settled: bool
    reason: str
    frequency_ppm: float = float("nan")
    later_half_ppm: float = float("nan")


def _checked_edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise BenchError(f"{name} edges are not a finite series")
    if edges.size > 1 and np.any(np.diff(edges) <= 0):
        raise BenchError(f"{name} edges do not rise in time")
    return edges


def settled_verdict(ref, error, vco, target_hz, stop):
    """Whether a record ending at stop has settled with its last 100 cycles in lock.

    A record that cannot be judged (edges out of order, a gap, a value that
    is not finite, too short a record) raises BenchError, because a check
    that cannot run must not let the run go on as if it were unsettled.
    """
    ref = _checked_edges("reference", ref)
    vco = _checked_edges("oscillator", vco)
    error = np.asarray(error, dtype=float)
    if error.shape != ref.shape or not np.all(np.isfinite(error)):
        raise BenchError("the phase error is not one finite value a reference edge")
    if not np.isfinite(stop) or ref.size < FINAL_CYCLES + SETTLE_AVERAGE or ref[-1] > stop:
        raise BenchError("the record is too short to judge or ends before its last edge")
    window = stop - FINAL_CYCLES * TREF
    gaps = np.diff(ref[ref >= window - TREF])
    if np.any(np.abs(gaps - TREF) > 0.01 * TREF) or stop - ref[-1] > 2.5 * TREF:
        raise BenchError("reference edges are missing or repeated in the last 100 cycles")
    vco_gaps = np.diff(vco[vco >= window])
    if vco_gaps.size < FINAL_CYCLES or np.max(vco_gaps) > 1.5 * np.median(vco_gaps):
        raise BenchError("oscillator edges are missing from the last 100 cycles")

    try:
        settled, _, _ = settling(ref, error, stop, SETTLE_AVERAGE)
    except BenchError as failure:
        return Verdict(False, f"phase not settled: {failure}")
    full = measure.frequency_error_ppm(vco, target_hz, window, stop)
    later = measure.frequency_error_ppm(vco, target_hz, stop - FINAL_CYCLES / 2 * TREF, stop)
    text = (f"phase settled at {settled * 1e9:.0f} ns, frequency {full:+.2f} ppm over the "
            f"last 100 cycles and {later:+.2f} ppm over the last 50")
    within = max(abs(full), abs(later)) <= FREQUENCY_SETTLED_PPM
    return Verdict(within, text, full, later)


class StopSession:
    """One ngspice run driven through a pipe and paused at set times.

    Every exchange ends with an echoed marker, so a crash or an exit of
    ngspice shows as the end of its output before the marker.
    """

    def __init__(self, deck, folder):
        self.deck = deck
        self.log_path = folder / (deck.stem + ".log")
        self.log = open(self.log_path, "w")
        self.exchanges = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        )
        self.send("set noaskquit", "set wr_singlescale", "set wr_vecnames")

    def send(self, *commands):
        self.exchanges += 1
        marker = f"orpal exchange {self.exchanges} done"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as failure:
            raise BenchError(f"ngspice closed its input on {self.deck}; see {self.log_path}") from failure
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise BenchError(f"ngspice ended during '{commands[-1]}' on {self.deck}; "
                             f"see {self.log_path}")
        self.log.flush()
        text = "".join(lines)
        check_log(text, self.deck, self.log_path)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def run_until_settled(session, closed_at, judge, log):
    """Advance the run pause by pause until judge() finds it settled, and return the end time.

    session.send runs ngspice commands, and judge reads the record at the
    pause and returns its end time and a Verdict.
    """
    target = CHECK_FROM_NS
    session.send(f"stop when time > {closed_at * 1e9 + target:.4f}n", "run")
    while True:
        stop, verdict = judge()
        reached = (stop - closed_at) * 1e9
        if reached < target - 0.01:
            raise BenchError(f"the run ended {reached:.1f} ns after the close, before "
                             f"the pause at {target:.0f} ns")
        log(f"stop rule at {reached:.1f} ns: {verdict.reason}")
        if verdict.settled:
            return stop
        if target >= CEILING_NS:
            raise BenchError(f"not settled at the ceiling, {CEILING_NS:.0f} ns after the "
                             f"close: {verdict.reason}")
        target = min(target + CHECK_NS, CEILING_NS)
        if target < CEILING_NS:
            session.send("delete all", f"stop when time > {closed_at * 1e9 + target:.4f}n",
                         "resume")
        else:
            session.send("delete all", "resume")


def _first_error(wave, vdd, closed_at):
    """Phase error at the first comparison after the loop closes.

    The first pa after closed_at is paired with its nearest pb, and the
    reference edge nearest their charge-weighted edge gives the error, as in
    the whole run's phase error.
    """
    time = wave["time"]
    pa = measure.crossings(time, wave["v(pa)"], vdd / 2, "rise")
    pb = measure.crossings(time, wave["v(pb)"], vdd / 2, "rise")
    ref = measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    pa = pa[pa > closed_at]
    if pa.size == 0 or pb.size == 0 or ref.size == 0:
        raise BenchError("no comparison after the loop closed")
    partner = pa[0] + measure.phase_error_series(pa[:1], pb)[0]
    early, late = min(pa[0], partner), max(pa[0], partner)
    code = int(mcode_at(wave, np.array([early]), vdd)[0])
    feedback = ((16 - code) * early + code * late) / 16.0
    nearest = feedback + measure.phase_error_series(np.array([feedback]), ref)[0]
    return float(nearest), float(nearest - feedback)


def first_pulses(wave, vdd, start, stop):
    """Widest pulse of the four PFD outputs between start and stop."""
    widest = 0.0
    time = wave["time"]
    for name in ("up_a", "dn_a", "up_b", "dn_b"):
        column = wave[f"v(xloop.xpfd_dac.{name})"]
        rises = measure.crossings(time, column, vdd / 2, "rise")
        falls = measure.crossings(time, column, vdd / 2, "fall")
        for rise in rises[(rises >= start) & (rises <= stop)]:
            after = falls[falls > rise]
            if after.size == 0:
                raise BenchError(f"pulse on {name} at {rise * 1e9:.3f} ns never ends")
            widest = max(widest, float(after[0] - rise))
    return widest


# Comparisons of the alignment run that place the lock point
ALIGN_COMPARISONS = 4


def lock_point(corner, wave, closed_at, icp):
    """Phase error at which the pump's charge balances, from the first comparisons.

    The charge that each comparison puts on the filter is -Icp times its
    phase error less that of the lock point, whatever the cell code, so every
    comparison gives the lock point. The charge is read from both filter
    nodes half a reference period after each edge, when every pulse is over.
    The first comparison is left out, because its cells start from the dump
    in which they were parked until the release.
    """
    ref, error = interpolated_phase_error(wave, corner.vdd, closed_at)
    if error.size < ALIGN_COMPARISONS:
        raise BenchError("too few comparisons in the alignment run")
    ref, error = ref[:ALIGN_COMPARISONS], error[:ALIGN_COMPARISONS]
    c1 = 43e-12 * corner_factor("cfac")
    c2 = 3.3e-12 * corner_factor("cfac")
    instants = np.concatenate([[ref[0] - TREF / 2], ref + TREF / 2])
    if instants[-1] > wave["time"][-1]:
        raise BenchError("the alignment run ends before its last comparison is over")
    stored = (c1 * np.interp(instants, wave["time"], wave["v(xloop.xfilter.c1)"])
              + c2 * np.interp(instants, wave["time"], wave["v(vctrl)"]))
    charge = np.diff(stored)
    points = (error + charge / icp)[1:]
    return float(np.mean(points)), float(np.ptp(points)), error


def close_time():
    """Rising edge of the reference that takes the close request, in s."""
    return REF_DELAY_NS * 1e-9 + CLOSE_EDGE * TREF


def align(corner, setup, behaviour, folder, icp, initial, cost, log):
    """First comparison's error and the lock point, from a short run of the start."""
    close = close_time()
    stop = (close + (ALIGN_COMPARISONS + 1) * TREF) * 1e9
    deck = folder / "align.sp"
    deck.write_text(settle_deck(corner, setup, behaviour, stop, initial))
    cost.add(run_ngspice(deck, folder))
    wave = load_wave(folder / "settle.txt", WAVE_COLUMNS)
    lock, spread, errors = lock_point(corner, wave, close, icp)
    log(f"alignment: first phase error {errors[0] * 1e12:.1f} ps, lock point "
        f"{lock * 1e12:.1f} ps (spread {spread * 1e12:.1f} ps)")
    return errors[0], lock


# ----------------------------------------------------------------------------
# Model comparison
# ----------------------------------------------------------------------------

# Cycles of the step's response compared. The settling run's running mean
# takes the code pattern out of its trajectory, and the model's runs the same.
RESPONSE_CYCLES = 64


def pump_current(corner, folder):
    """The 16 cells' up and down current, from one undrawn pump on its bias."""
    cells = mismatch.cell_sigma(corner, folder / "cells", seeds=[1], sigma_one_fin=0.0)
    up = float(np.sum(cells.up_ua)) * 1e-6
    down = float(np.sum(cells.down_ua)) * 1e-6
    return up, down, cells.cpu_seconds


def corner_factor(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"missing environment: SIGNOFF_{name.upper()}")
    return float(value)


def model_step_error(corner, setup, behaviour, up, down, error, step):
    """The model's step response against the settling run's, in % of the step."""
    parameters = model.LoopParameters(
        ratio=setup.ratio,
        kvco_hz_per_v=behaviour.kvco_hz_per_v,
        icp_a=(up + down) / 2,
        r_ohm=3.5e3 * corner_factor("rfac"),
        c1_f=43e-12 * corner_factor("cfac"),
        c2_f=3.3e-12 * corner_factor("cfac"),
        vctrl_v=behaviour.vctrl,
        up_down_pct=200.0 * (up - down) / (up + down),
    )
    predicted = model.phase_step_response(parameters, step, RESPONSE_CYCLES, relative=True)
    if error.size < RESPONSE_CYCLES + 100:
        raise BenchError("the settling run is too short for the model comparison")
    measured = error[:RESPONSE_CYCLES] - np.mean(error[-100:])
    return measure.step_error_pct(moving_mean(measured, SETTLE_AVERAGE),
                                  moving_mean(predicted, SETTLE_AVERAGE), step)


def start_levels(corner, setup, behaviour, levels, folder, cost, log):
    """Node levels that start the run with the bias settled and vctrl calibrated.

    The bias levels come from the ten-cycle bench's bias runs. The supply
    ramp couples vctrl up by several millivolts, so a short run measures the
    jump and vctrl starts that much lower, the filter's inner node at the
    calibrated level.
    """
    initial = {name.replace("xcore.xloop.", "xloop."): value for name, value in levels.items()}
    initial.update({"vctrl": behaviour.vctrl, "xloop.xfilter.c1": behaviour.vctrl})
    deck = folder / "ramp.sp"
    deck.write_text(settle_deck(corner, setup, behaviour, RAMP_STOP_NS, initial))
    cost.add(run_ngspice(deck, folder))
    wave = load_wave(folder / "settle.txt", WAVE_COLUMNS)
    after = wave["time"] >= (RAMP_STOP_NS - 0.05) * 1e-9
    jump = float(np.mean(wave["v(vctrl)"][after])) - behaviour.vctrl
    log(f"the supply ramp moves vctrl by {jump * 1e3:+.2f} mV")
    initial["vctrl"] = behaviour.vctrl - jump
    return initial


def _bias_levels(corner, vctrl, folder):
    own = Cost()
    _, levels = bias_state(corner, vctrl, folder, own)
    return levels, own


def _dividers(corner, setup, behaviour, folder):
    own = Cost()
    return fit_dividers(corner, setup, behaviour, folder, own), own


def run_settle(corner, setup, folder, log=print):
    """Fit the behaviour, align the start, close the loop and measure it."""
    write_spiceinit(folder)
    cost = Cost()
    behaviour = fit_oscillator(corner, setup, folder, log, cost)

    # The divider fit, the bias runs and the 16 cells' current (for the lock
    # point and the model) need only the oscillator's fit, so they run side
    # by side. Their decks and records have names of their own.
    with concurrent.futures.ThreadPoolExecutor(SIDE_RUNS) as pool:
        divider_job = pool.submit(_dividers, corner, setup, behaviour, folder)
        bias_job = pool.submit(_bias_levels, corner, behaviour.vctrl, folder)
        pump_job = pool.submit(pump_current, corner, folder)
        divider, divider_cost = divider_job.result()
        levels, bias_cost = bias_job.result()
        up, down, seconds = pump_job.result()
    cost.merge(divider_cost)
    cost.merge(bias_cost)
    cost.seconds += seconds
    icp = (up + down) / 2

    log(f"dividers: clock to div {divider['divider_delay_ps']:.1f} ps, dly against div "
        f"{divider['delay_cell_error_ps']:+.1f} ps from 2 Tvco, first count {divider['first_count']}")
    frequency = behaviour.frequency(behaviour.vctrl)
    period = 1.0 / frequency
    log(f"behavioural oscillator: band {behaviour.band}, {frequency / 1e9:.5f} GHz at "
        f"{behaviour.vctrl:.4f} V, {behaviour.kvco_hz_per_v / 1e9:.4f} GHz/V")
    initial = start_levels(corner, setup, behaviour, levels, folder, cost, log)

    # Alignment: a short run of the same start, over its first comparisons,
    # gives the error that the settling run would start with and the error
    # of lock. The settling run then moves the reference's edges after the
    # close edge, so that its first comparison is the asked error from lock,
    # of the sign that needs the smaller move.
    error, lock = align(corner, setup, behaviour, folder, icp, initial, cost, log)
    target = min((lock + setup.phase_error, lock - setup.phase_error),
                 key=lambda value: abs(value - error))
    close = close_time()
    ceiling = (close + CEILING_NS * 1e-9) * 1e9
    deck = folder / "settle.sp"
    deck.write_text(settle_deck(corner, setup, behaviour, ceiling, initial,
                                (target - error) * 1e9, piped=True))
    record = folder / "settle.txt"
    held = {}

    def judge():
        session.send("wrdata settle.txt " + " ".join(WAVE_COLUMNS))
        held["wave"] = wave = load_wave(record, WAVE_COLUMNS)
        end = float(wave["time"][-1])
        ref, phase = interpolated_phase_error(wave, corner.vdd, close)
        vco = measure.crossings(wave["time"], wave["v(ck)"], corner.vdd / 2, "rise")
        return end, settled_verdict(ref, phase, vco, setup.target_hz, end)

    session = StopSession(deck, folder)
    try:
        stop = run_until_settled(session, close, judge, log)
        seconds, points = cost.add(session.send("rusage all"))
    finally:
        session.close()
    wave = held["wave"]
    first_ref, first = _first_error(wave, corner.vdd, close)
    log(f"settling run: first phase error {first * 1e12:.1f} ps at {first_ref * 1e9:.2f} ns")
    if abs(first - target) > 5e-12:
        raise BenchError(f"the settling run started {first * 1e12:.1f} ps from zero, "
                         f"not {target * 1e12:.1f} ps")

    # No PFD pulse of the first comparisons is wider than 2 Tvco plus the
    # starting error, which a false start would exceed.
    widest = first_pulses(wave, corner.vdd, close, first_ref + TREF)
    if widest > 2 * period + abs(first) + 5e-12:
        raise BenchError(f"a first PFD pulse lasts {widest * 1e12:.0f} ps, over "
                         f"2 Tvco plus the starting error")
    figures = settle_figures(corner, setup, wave, close, stop)
    figures["closed_ns"] = (stop - close) * 1e9

    # The model on the same step, with this corner's pump and oscillator
    _, error = interpolated_phase_error(wave, corner.vdd, close)
    step = first - figures["phase_offset_ps"] * 1e-12
    figures["step_error_pct"] = model_step_error(corner, setup, behaviour, up, down, error, step)
    figures.update({
        "lock_point_ps": lock * 1e12,
        "icp_ua": icp * 1e6,
        "first_error_ps": first * 1e12,
        "first_pulse_ps": widest * 1e12,
        "kvco_ghz_per_v": behaviour.kvco_hz_per_v / 1e9,
        "divider_delay_ps": divider["divider_delay_ps"],
        "band": behaviour.band,
        "vctrl_start_v": behaviour.vctrl,
        "ms_per_step": seconds / points * 1e3,
        "cpu_minutes": cost.seconds / 60.0,
    })
    return figures, behaviour, wave


def settle_figures(corner, setup, wave, closed_at, stop):
    ref, error = interpolated_phase_error(wave, corner.vdd, closed_at)
    settled, final, window_start = settling(ref, error, stop, SETTLE_AVERAGE)

    time = wave["time"]
    vco = measure.crossings(time, wave["v(ck)"], corner.vdd / 2, "rise")
    ref_edges = measure.crossings(time, wave["v(ref)"], corner.vdd / 2, "rise")
    pa = measure.crossings(time, wave["v(pa)"], corner.vdd / 2, "rise")
    pb = measure.crossings(time, wave["v(pb)"], corner.vdd / 2, "rise")
    return {
        "freq_error_ppm": measure.frequency_error_ppm(vco, setup.target_hz, window_start, stop),
        "window_misses": measure.window_misses(ref_edges, pa, pb, window_start, stop),
        "settle_ns": (settled - closed_at) * 1e9,
        "phase_offset_ps": final * 1e12,
        "phase_rms_ps": float(np.std(error[ref >= window_start])) * 1e12,
        "vctrl_final_v": float(np.mean(wave["v(vctrl)"][time >= window_start])),
    }

# ----------------------------------------------------------------------------
# test_orpal_logic.py    loop logic closed around the sampled loop model
# ----------------------------------------------------------------------------

import json
import math
import os
import pathlib
import sys
import time

import cocotb
from cocotb.triggers import FallingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from logic_cases import CASES, LONG_CASES  # noqa: E402
from orpal import logic_plant, model  # noqa: E402

REF_PS = 4000
STEP_AFTER_FALL_PS = 100
FREF = 250e6
FRAC_BITS = 20
LOCK_LIMIT_CYCLES = 750
RESET_CYCLES = 4
RESULTS = os.environ.get("ORPAL_LOGIC_RESULTS", "logic_results.jsonl")

# Registers and states
CTRL, NINT, FRAC_LO, FRAC_HI, APPLY = 0, 1, 2, 3, 4
STATUS, BAND_TRIM, TRACK, COUNTS, SEARCH = 8, 9, 10, 11, 12
CTRL_RESET = 0x033F
CTRL_ENABLE = 0x0001
RESET, BIAS, OSC_ON, PRESET, SEARCHING, CLOSE, LOCKING, TRIM, RUN, FAIL = range(10)

# Fields of the wrapper's logic_out and plant_in vectors, most significant first
OUTPUTS = (("osc_en", 1), ("preset", 1), ("cp_en", 1), ("band", 6), ("trk", 8), ("trk_fast", 1),
           ("div_rst_n", 1), ("pfd_rst_n", 1), ("nint_q", 4), ("carry", 1), ("sel", 16), ("swap", 1),
           ("trim", 7), ("trim_half", 1), ("lock", 1), ("cal_fail", 1))
INPUTS = ("pa", "pb", "up_a", "dn_a", "up_b", "dn_b", "mon_hi", "mon_lo", "duty_hi")


def fields(value, layout):
    found = {}
    for name, width in reversed(layout):
        found[name] = value & ((1 << width) - 1)
        value >>= width
    return found


def number(handle):
    """A signal's value, with unknown bits read as 0."""
    try:
        return int(handle.value)
    except ValueError:
        return int(str(handle.value).replace("x", "0").replace("X", "0")
                    .replace("z", "0").replace("Z", "0"), 2)


def word(ratio):
    nint = int(math.floor(ratio))
    return nint, round((ratio - nint) * (1 << FRAC_BITS)) & ((1 << FRAC_BITS) - 1)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    """The logic and its plant, stepped once a reference cycle."""

    def __init__(self, dut, corner, ratio):
        self.dut = dut
        self.corner = logic_plant.read_corner(ROOT / "tests" / "cases" / f"logic_plant_{corner}.json")
        self.plant = logic_plant.Plant(self.corner, ratio)
        self.cycle = 0
        self.start_fs = None
        self.status = 0
        self.address_held = STATUS
        self.outputs = logic_plant.LogicOutputs()
        self.inputs = None
        self.divider_was = 0
        self.detectors_were = 0
        self.faults = []
        self.flags = (0, 0)
        self.first_error_ps = None
        self.trace = []

    # Status -------------------------------------------------------------------

    @property
    def state(self):
        return self.status & 0xF

    @property
    def lock(self):
        return self.flags[0]

    @property
    def cal_fail(self):
        return self.flags[1]

    @property
    def false_lock_seen(self):
        return (self.status >> 8) & 1

    @property
    def loss(self):
        return (self.status >> 5) & 1

    @property
    def signature(self):
        """The plant's PFDs at the last reference edge: late pumping down, early idle."""
        inputs, swap = self.inputs, self.outputs.swap
        early = (inputs.up_b, inputs.dn_b) if swap else (inputs.up_a, inputs.dn_a)
        late_down = inputs.dn_a if swap else inputs.dn_b
        return int(late_down and not any(early))

    def us(self, cycles):
        return cycles * REF_PS * 1e-6

    # Stepping -----------------------------------------------------------------

    async def start(self, enable=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.vco_period_fs.value = 0
        dut.plant_in.value = 0
        await FallingEdge(dut.ref_clk)
        await Timer(STEP_AFTER_FALL_PS, "ps")
        self.start_fs = cocotb.utils.get_sim_time("fs") - STEP_AFTER_FALL_PS * 1000
        for _ in range(RESET_CYCLES):
            await self.step()
        dut.rst_n.value = 1
        await self.step(None if enable else (CTRL, CTRL_RESET & ~CTRL_ENABLE))

    def _read(self):
        dut = self.dut
        values = fields(number(dut.logic_out), OUTPUTS)
        self.flags = (values.pop("lock"), values.pop("cal_fail"))
        outputs = logic_plant.LogicOutputs(**values)
        if outputs.div_rst_n and not self.divider_was:
            released = number(dut.release_fs)
            self.plant.divider_released((released - self.start_fs) * 1e-15)
        self.divider_was = outputs.div_rst_n

        # The plant frees its PFDs at the start of a step, which holds only
        # for a release on the falling reference edge
        if outputs.pfd_rst_n and not self.detectors_were:
            late_ps = ((number(dut.pfd_release_fs) - self.start_fs) / 1000) % REF_PS
            if late_ps > STEP_AFTER_FALL_PS:
                self.faults.append(f"pfd_rst_n rose {late_ps:.0f} ps after a falling reference edge")
        self.detectors_were = outputs.pfd_rst_n
        if self.address_held == STATUS:
            self.status = number(dut.reg_rdata)
        return outputs

    async def step(self, write=None):
        """Plant answer for this cycle and a register write, then on to the next falling edge."""
        dut = self.dut
        outputs = self._read()
        address, value = write or (STATUS, 0)
        dut.reg_we.value = int(write is not None)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value & 0xFFFF
        self.address_held = address
        inputs = self.plant.step(outputs)
        packed = 0
        for name in INPUTS:
            packed = (packed << 1) | getattr(inputs, name)
        dut.plant_in.value = packed
        period = inputs.vco_period_s
        dut.vco_period_fs.value = round(period * 1e15) if math.isfinite(period) else 0
        self.outputs, self.inputs = outputs, inputs
        if self.first_error_ps is None and math.isfinite(inputs.early_s):
            self.first_error_ps = (inputs.reference_s - inputs.early_s) * 1e12
        self.trace.append((self.cycle, self.state, self.lock, inputs.inside, inputs.vctrl_v,
                           outputs.band, outputs.trk))
        self.cycle += 1
        await Timer(REF_PS, "ps")

    async def write(self, address, value):
        await self.step((address, value))

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        value = number(self.dut.reg_rdata)
        self.dut.reg_addr.value = STATUS
        return value

    async def set_word(self, ratio, apply=True):
        nint, frac = word(ratio)
        await self.write(NINT, nint)
        await self.write(FRAC_LO, frac & 0xFFFF)
        await self.write(FRAC_HI, frac >> 16)
        if apply:
            await self.write(APPLY, 1)

    async def run(self, cycles, until=None):
        """Steps until `until` holds, at most `cycles`; the count taken, or None."""
        for count in range(cycles):
            await self.step()
            if until is not None and until(self):
                return count + 1
        return None if until is not None else cycles

    # Figures ------------------------------------------------------------------

    async def held(self, cycles):
        """Lock, window and frequency over `cycles` in lock: (misses, drops, ratio)."""
        misses = drops = 0
        phase = 0.0
        for _ in range(cycles):
            await self.step()
            misses += 0 if self.inputs.inside else 1
            drops += 0 if self.lock else 1
            phase += REF_PS * 1e-12 / self.inputs.vco_period_s
        return misses, drops, phase / cycles

    def exact(self, ratio):
        nint, frac = word(ratio)
        return nint + (frac | 1) / (1 << FRAC_BITS)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

HOLD_CYCLES = 256
RATIO_TOLERANCE = 2e-4


async def lock_and_hold(bench, ratio, limit=LOCK_LIMIT_CYCLES):
    """Cycles to lock and the figures of the hold after it."""
    taken = await bench.run(limit, lambda b: b.lock)
    if taken is None:
        return None, {}
    misses, drops, measured = await bench.held(HOLD_CYCLES)
    error = measured / bench.exact(ratio) - 1
    return taken, {"window_misses": misses, "lock_drops": drops, "ratio_error_ppm": error * 1e6}


def held_well(figures):
    return (figures.get("window_misses", 1) == 0 and figures.get("lock_drops", 1) == 0
            and abs(figures.get("ratio_error_ppm", math.inf)) < RATIO_TOLERANCE * 1e6)


def describe(bench):
    return (f"state {bench.state}, band {bench.outputs.band}, trk {bench.outputs.trk}, "
            f"vctrl {bench.inputs.vctrl_v:.3f} V, lock {bench.lock}, cal_fail {bench.cal_fail}")


async def case_lock(bench, case):
    options = dict(case.options)
    bench.plant.analog.phase += options.get("phase", 0.0)
    rewrite = abs(case.ratio - 15.6) > 1e-9
    await bench.start(enable=not rewrite)
    if rewrite:
        await bench.set_word(case.ratio)
        await bench.write(CTRL, CTRL_RESET)
    started = bench.cycle
    taken, figures = await lock_and_hold(bench, case.ratio)
    if taken is None:
        return False, f"no lock in {bench.us(LOCK_LIMIT_CYCLES):.1f} us: {describe(bench)}", figures
    lock_us = bench.us(bench.cycle - HOLD_CYCLES - started)
    figures.update(lock_us=lock_us, band=bench.outputs.band, false_lock_seen=bench.false_lock_seen,
                   first_error_ps=bench.first_error_ps)
    passed = lock_us <= 3.0 and held_well(figures) and not bench.false_lock_seen
    return passed, f"lock at {lock_us:.3f} us, {describe(bench)}", figures


async def reach_run(bench, ratio=15.6):
    await bench.start()
    taken, figures = await lock_and_hold(bench, ratio)
    if taken is None or not held_well(figures):
        raise AssertionError(f"no lock from reset before the case's event: {describe(bench)} {figures}")


CTRL_NO_SWAP = CTRL_RESET & ~0x0010


async def false_lock_case(bench, inject, swap):
    await reach_run(bench)
    if not swap:
        await bench.write(CTRL, CTRL_NO_SWAP)
        await bench.run(16)
    inject(bench)
    fault = bench.cycle
    signatures = misses = 0

    def seen(b):
        nonlocal signatures, misses
        signatures += b.signature
        misses += 0 if b.inputs.inside else 1
        return b.false_lock_seen

    seen = await bench.run(LOCK_LIMIT_CYCLES, seen)
    if swap:
        # With swapping the PFDs pair up again by themselves
        misses_after, drops, _ = await bench.held(HOLD_CYCLES)
        figures = {"signatures": signatures, "window_misses": misses, "false_lock_seen": int(seen is not None),
                   "misses_after": misses_after, "drops_after": drops}
        passed = signatures == 0 and seen is None and misses_after == 0 and drops == 0
        return passed, f"{misses} window misses, {signatures} signatures, {describe(bench)}", figures
    if seen is None:
        return False, (f"false lock not seen in {bench.us(LOCK_LIMIT_CYCLES):.1f} us "
                       f"({signatures} signatures and {misses} window misses in the plant): "
                       f"{describe(bench)}"), {}
    taken, figures = await lock_and_hold(bench, 15.6)
    if taken is None:
        return False, f"false lock seen, no lock again: {describe(bench)}", {}
    relock_us = bench.us(bench.cycle - HOLD_CYCLES - fault)
    figures.update(seen_us=bench.us(seen), relock_us=relock_us, signatures=signatures)
    closed = any(state == CLOSE for _, state, *_ in bench.trace[fault:])
    figures["rerun"] = int(closed)
    passed = relock_us <= 3.0 and held_well(figures) and closed
    return passed, f"lock again {relock_us:.3f} us after the fault", figures


async def case_lone_edge(bench, case):
    return await false_lock_case(bench, lambda b: b.plant.lone_reference(), dict(case.options).get("swap", 0))


async def case_dropped_reference(bench, case):
    return await false_lock_case(bench, lambda b: b.plant.miss_reference(), dict(case.options).get("swap", 0))


async def case_lone_edge_at_close(bench, case):
    await bench.start()
    started = bench.cycle
    released = await bench.run(LOCK_LIMIT_CYCLES, lambda b: b.outputs.pfd_rst_n)
    if released is None:
        return False, f"PFDs never released: {describe(bench)}", {}
    bench.plant.lone_reference()
    signatures = 0

    def locked(b):
        nonlocal signatures
        signatures += b.signature
        return b.lock

    taken = await bench.run(LOCK_LIMIT_CYCLES, locked)
    if taken is None:
        return False, f"no lock: {describe(bench)}", {"signatures": signatures}
    lock_us = bench.us(bench.cycle - started)
    misses, drops, measured = await bench.held(HOLD_CYCLES)
    figures = {"lock_us": lock_us, "signatures": signatures, "false_lock_seen": bench.false_lock_seen,
               "window_misses": misses, "lock_drops": drops,
               "ratio_error_ppm": (measured / bench.exact(15.6) - 1) * 1e6}
    passed = lock_us <= 3.0 and held_well(figures)
    return passed, f"lock at {lock_us:.3f} us from reset, {signatures} signatures", figures


async def case_pull_in(bench, case):
    await bench.start(enable=False)
    await bench.set_word(case.ratio)
    await bench.write(CTRL, CTRL_RESET)
    started = bench.cycle
    searched = await bench.run(LOCK_LIMIT_CYCLES, lambda b: b.state == CLOSE)
    if searched is None:
        return False, f"no close after the search: {describe(bench)}", {}
    bench.plant.temperature_factor = dict(case.options)["slow"]
    reruns = 0
    for _ in range(LOCK_LIMIT_CYCLES):
        was = bench.state
        await bench.step()
        reruns += int(bench.state == CLOSE and was != CLOSE)
        if bench.lock:
            break
    if not bench.lock:
        return False, f"no lock: {describe(bench)}", {"reruns": reruns}
    lock_us = bench.us(bench.cycle - started)
    misses, drops, measured = await bench.held(HOLD_CYCLES)
    figures = {"lock_us": lock_us, "reruns": reruns, "false_lock_seen": bench.false_lock_seen,
               "window_misses": misses, "lock_drops": drops,
               "ratio_error_ppm": (measured / bench.exact(case.ratio) - 1) * 1e6}
    passed = (lock_us <= 3.0 and reruns == 0 and not bench.false_lock_seen and held_well(figures))
    return passed, f"lock at {lock_us:.3f} us with {reruns} reruns", figures


FAIL_LIMIT_CYCLES = 2500 + 600


async def failed_open(bench, started):
    taken = await bench.run(FAIL_LIMIT_CYCLES, lambda b: b.cal_fail)
    if taken is None:
        return False, f"no calibration failure: {describe(bench)}", {}
    await bench.run(64)
    figures = {"fail_us": bench.us(bench.cycle - 64 - started), "lock": bench.lock,
               "cp_en": bench.outputs.cp_en, "state": bench.state}
    passed = bench.cal_fail and not bench.lock and not bench.outputs.cp_en and bench.state == FAIL
    return bool(passed), f"calibration failure: {describe(bench)}, cp_en {bench.outputs.cp_en}", figures


async def case_range_outside(bench, case):
    # The whole oscillator scaled so that band 63 at the top of the inner window is 1 % slow
    top = bench.corner.table.tuning(63)
    reach = top[0] * 0.45 ** 2 + top[1] * 0.45 + top[2]
    bench.plant.temperature_factor = bench.exact(case.ratio) * FREF / (1.01 * reach)
    await bench.start()
    return await failed_open(bench, bench.cycle)


async def case_nint(bench, case):
    await reach_run(bench)
    started = bench.cycle
    await bench.write(NINT, dict(case.options)["nint"])
    await bench.write(APPLY, 1)
    return await failed_open(bench, started)


async def case_half_word(bench, case):
    await reach_run(bench)
    state = bench.state
    await bench.write(FRAC_LO, 0x0000)
    await bench.write(FRAC_HI, 0x2)
    misses, drops, measured = await bench.held(2 * HOLD_CYCLES)
    figures = {"window_misses": misses, "lock_drops": drops,
               "ratio_error_ppm": (measured / bench.exact(15.6) - 1) * 1e6,
               "state_before": state, "state_after": bench.state}
    passed = held_well(figures) and bench.state == state
    return passed, f"word kept, {describe(bench)}", figures


async def case_word_step(bench, case):
    target = dict(case.options)["to"]
    await reach_run(bench)
    small = abs(target - 15.6) <= 15.6 / 64
    started = bench.cycle
    drops = 0
    states = set()
    await bench.set_word(target)
    limit = 4000 if small else LOCK_LIMIT_CYCLES

    def arrived(b):
        nonlocal drops
        drops += 0 if b.lock else 1
        states.add(b.state)
        ratio = REF_PS * 1e-12 / b.inputs.vco_period_s
        return b.lock and abs(ratio / b.exact(target) - 1) < RATIO_TOLERANCE and b.inputs.inside

    taken = await bench.run(limit, arrived)
    if taken is None:
        return False, f"new word not reached: {describe(bench)}", {"lock_drops": drops}
    misses, held_drops, measured = await bench.held(HOLD_CYCLES)
    figures = {"reach_us": bench.us(bench.cycle - HOLD_CYCLES - started), "lock_drops": drops,
               "searched": int(SEARCHING in states), "window_misses": misses,
               "ratio_error_ppm": (measured / bench.exact(target) - 1) * 1e6}
    if small:
        passed = drops == 0 and held_drops == 0 and misses == 0 and SEARCHING not in states
    else:
        passed = SEARCHING in states and figures["reach_us"] <= 3.0 and held_drops == 0 and misses == 0
    passed = passed and abs(figures["ratio_error_ppm"]) < RATIO_TOLERANCE * 1e6
    return passed, f"word {target:.5f} reached, {describe(bench)}", figures


async def case_apply_in_failure(bench, case):
    await reach_run(bench)
    await bench.write(NINT, 8)
    await bench.write(APPLY, 1)
    if await bench.run(FAIL_LIMIT_CYCLES, lambda b: b.cal_fail) is None:
        return False, f"nint 8 gave no failure: {describe(bench)}", {}
    await bench.run(16)
    started = bench.cycle
    await bench.set_word(12.8)
    taken, figures = await lock_and_hold(bench, 12.8)
    if taken is None:
        return False, f"no lock after APPLY: {describe(bench)}", figures
    lock_us = bench.us(bench.cycle - HOLD_CYCLES - started)
    figures["lock_us"] = lock_us
    return lock_us <= 3.0 and held_well(figures), f"lock at {lock_us:.3f} us", figures


def band_frequency(bench, band, volts=0.35):
    a, b, c = bench.corner.table.tuning(band)
    return (a * volts + b) * volts + c


async def lock_at(bench, ratio):
    await bench.start(enable=False)
    await bench.set_word(ratio)
    await bench.write(CTRL, CTRL_RESET)
    started = bench.cycle
    taken, figures = await lock_and_hold(bench, ratio)
    if taken is None:
        return False, f"no lock: {describe(bench)}", figures
    lock_us = bench.us(bench.cycle - HOLD_CYCLES - started)
    figures.update(lock_us=lock_us, band=bench.outputs.band, search_count=await bench.read(SEARCH))
    passed = lock_us <= 3.0 and held_well(figures)
    return passed, f"N = {ratio:.6f}, lock at {lock_us:.3f} us, {describe(bench)}", figures


EDGE_BAND = 40


async def case_band_edge(bench, case):
    side = dict(case.options)["side"]
    ratio = band_frequency(bench, EDGE_BAND) * (1 + side * 1e-3) / FREF
    bench.plant = logic_plant.Plant(bench.corner, ratio)
    return await lock_at(bench, ratio)


TIE_N = 15.5
TIE_BAND = 32


async def case_count_tie(bench, case):
    # Band 32, the first trial, runs exactly 16 N or 16 N + 1 cycles in the window
    extra = dict(case.options)["tie"]
    bench.plant.temperature_factor = (16 * TIE_N + extra) / 16 * FREF / band_frequency(bench, TIE_BAND)
    return await lock_at(bench, TIE_N)


JUMP_S = 1.0e-9


CTRL_NO_RELOCK = CTRL_RESET & ~0x0020
NO_RELOCK_CYCLES = 1000


async def case_phase_jump(bench, case):
    relock = dict(case.options).get("relock", 1)
    await reach_run(bench)
    if not relock:
        await bench.write(CTRL, CTRL_NO_RELOCK)
        await bench.run(16)
    bench.plant.loop.reference_offset = JUMP_S
    fault = bench.cycle
    lost = await bench.run(LOCK_LIMIT_CYCLES, lambda b: not b.lock)
    if lost is None:
        return False, f"lock not lost after a {JUMP_S * 1e9:.1f} ns jump: {describe(bench)}", {}
    if not relock:
        relocked = await bench.run(NO_RELOCK_CYCLES, lambda b: b.lock or b.state != RUN)
        counts = await bench.read(COUNTS)
        figures = {"lost_us": bench.us(lost), "losses": counts & 0xFF, "loss_bit": bench.loss,
                   "state": bench.state, "inside_at_end": bench.inputs.inside}
        passed = relocked is None and figures["losses"] >= 1 and bench.loss
        return bool(passed), f"lock held low for {bench.us(NO_RELOCK_CYCLES):.0f} us, {describe(bench)}", figures
    taken = await bench.run(LOCK_LIMIT_CYCLES, lambda b: b.lock)
    counts = await bench.read(COUNTS)
    figures = {"lost_us": bench.us(lost), "losses": counts & 0xFF, "loss_bit": bench.loss}
    if taken is None:
        return False, f"no lock again: {describe(bench)}", figures
    figures["relock_us"] = bench.us(bench.cycle - fault)
    misses, drops, _ = await bench.held(HOLD_CYCLES)
    figures.update(window_misses=misses, lock_drops=drops)
    passed = figures["losses"] >= 1 and misses == 0 and drops == 0
    return passed, f"lost and locked again by register, {describe(bench)}", figures


TRIM_CYCLES = 1200


async def case_duty_trim(bench, case):
    await reach_run(bench)
    await bench.run(TRIM_CYCLES)
    errors = []
    for _ in range(HOLD_CYCLES):
        await bench.step()
        errors.append(bench.plant.duty_pct(bench.outputs) - 50.0)
    step = bench.plant.duty_step_pct
    worst = max(abs(error) for error in errors)
    figures = {"trim": bench.outputs.trim, "worst_error_pct": worst, "step_pct": step,
               "state": bench.state}
    return worst <= step and bench.state == RUN, f"trim {bench.outputs.trim}, worst {worst:.3f} %", figures


DRIFT_PER_US = -0.0005
DRIFT_CYCLES = 20000


def drift_profile(bench):
    """Oscillator factor at each cycle: the sweep's steepest slowing stretch, or a fixed rate."""
    record = bench.corner.drift
    if not record:
        return (lambda count: 1.0 + DRIFT_PER_US * bench.us(count)), "fixed -0.05 %/us"
    curve = model.Drift(tuple(record["temperatures_c"]), tuple(record["frequency_hz"]))
    span = 2 * (model.SWEEP_HIGH_C - model.SWEEP_LOW_C) * DRIFT_CYCLES / model.SWEEP_CYCLES
    starts = [model.SWEEP_LOW_C + share * (model.SWEEP_HIGH_C - model.SWEEP_LOW_C - span)
              for share in (index / 32 for index in range(33))]
    start = min(starts, key=lambda low: float(curve.factor(low + span, low)))
    return (lambda count: float(curve.factor(start + span * count / DRIFT_CYCLES, start)),
            f"{start:.1f} to {start + span:.1f} C")


async def case_drift(bench, case):
    # A stretch of the -40 to 105 C sweep in 1 ms, at the sweep's rate
    await reach_run(bench)
    profile, stretch = drift_profile(bench)
    misses = drops = 0
    worst_ps = 0.0
    first_trk = bench.outputs.trk
    for count in range(DRIFT_CYCLES):
        bench.plant.temperature_factor = profile(count + 1)
        await bench.step()
        misses += 0 if bench.inputs.inside else 1
        drops += 0 if bench.lock else 1
        worst_ps = max(worst_ps, abs(bench.inputs.reference_s - bench.inputs.early_s) * 1e12)
    figures = {"drift_pct": 100 * (profile(DRIFT_CYCLES) - 1), "stretch": stretch,
               "trk_start": first_trk, "trk_end": bench.outputs.trk, "window_misses": misses,
               "lock_drops": drops, "worst_reference_after_early_ps": worst_ps,
               "trk_end_bit": (bench.status >> 7) & 1}
    passed = misses == 0 and drops == 0 and bench.outputs.trk > first_trk
    return passed, f"{stretch}, trk {first_trk} to {bench.outputs.trk}, {describe(bench)}", figures


CORNER_TEMPERATURE_C = {"tt": 25.0, "ss": 105.0, "ff": -40.0}


async def case_sweep(bench, case):
    # The whole sweep, with the plant at -40 C from reset so that the search sees it
    record = bench.corner.drift
    if not record:
        return False, "the plant file holds no drift record", {}
    curve = model.Drift(tuple(record["temperatures_c"]), tuple(record["frequency_hz"]))
    reference = CORNER_TEMPERATURE_C[bench.corner.name]
    temperatures = model.triangle(model.SWEEP_CYCLES)
    bench.plant.temperature_factor = float(curve.factor(temperatures[0], reference))
    await bench.start()
    if await bench.run(LOCK_LIMIT_CYCLES, lambda b: b.lock) is None:
        return False, f"no lock at {temperatures[0]:.0f} C: {describe(bench)}", {}
    misses = drops = 0
    worst_ps = 0.0
    lowest = highest = bench.outputs.trk
    for temperature in temperatures:
        bench.plant.temperature_factor = float(curve.factor(temperature, reference))
        await bench.step()
        misses += 0 if bench.inputs.inside else 1
        drops += 0 if bench.lock else 1
        worst_ps = max(worst_ps, abs(bench.inputs.reference_s - bench.inputs.early_s) * 1e12)
        lowest, highest = min(lowest, bench.outputs.trk), max(highest, bench.outputs.trk)
    figures = {"window_misses": misses, "lock_drops": drops, "trk_low": lowest, "trk_high": highest,
               "worst_reference_after_early_ps": worst_ps, "trk_end_bit": (bench.status >> 7) & 1}
    passed = misses == 0 and drops == 0
    return passed, f"trk {lowest} to {highest}, {describe(bench)}", figures


TRACK_DRIFT_PER_US = -0.0006
TRACK_LIMIT_CYCLES = 140000


async def case_track_end(bench, case):
    await reach_run(bench)
    started = bench.cycle
    factor = 1.0
    while bench.outputs.trk < 255 and bench.cycle - started < TRACK_LIMIT_CYCLES:
        factor += TRACK_DRIFT_PER_US * bench.us(1)
        bench.plant.temperature_factor = factor
        await bench.step()
        if not bench.lock:
            return False, f"lock lost while tracking: {describe(bench)}", {"drift_pct": 100 * (factor - 1)}
    if bench.outputs.trk < 255:
        return False, f"tracking code not at its end: {describe(bench)}", {}
    misses, drops, _ = await bench.held(HOLD_CYCLES)
    figures = {"reach_us": bench.us(bench.cycle - HOLD_CYCLES - started), "drift_pct": 100 * (factor - 1),
               "trk_end_bit": (bench.status >> 7) & 1, "cp_en": bench.outputs.cp_en,
               "state": bench.state, "window_misses": misses, "lock_drops": drops}
    passed = (figures["trk_end_bit"] and bench.outputs.cp_en and bench.state in (LOCKING, RUN)
              and drops == 0 and misses == 0)
    return bool(passed), f"trk at 255, {describe(bench)}", figures


KINDS = {
    "sweep": case_sweep,
    "lone_edge_at_close": case_lone_edge_at_close,
    "track_end": case_track_end,
    "drift": case_drift,
    "lock": case_lock,
    "lone_edge": case_lone_edge,
    "dropped_reference": case_dropped_reference,
    "pull_in": case_pull_in,
    "range_outside": case_range_outside,
    "nint": case_nint,
    "half_word": case_half_word,
    "word_step": case_word_step,
    "apply_in_failure": case_apply_in_failure,
    "band_edge": case_band_edge,
    "count_tie": case_count_tie,
    "phase_jump": case_phase_jump,
    "duty_trim": case_duty_trim,
}


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def record(case, passed, detail, figures, cycles, cpu):
    entry = {"case": case.name, "outcome": "pass" if passed else "fail", "expect": case.expect,
             "detail": detail, "figures": figures, "cycles": cycles, "cpu_s": round(cpu, 3)}
    with open(RESULTS, "a") as results:
        results.write(json.dumps(entry) + "\n")


def make_test(case):
    async def run_case(dut):
        started = time.process_time()
        bench = Bench(dut, case.corner, case.ratio)
        try:
            passed, detail, figures = await KINDS[case.kind](bench, case)
        except Exception as error:
            record(case, False, f"{type(error).__name__}: {error}", {}, bench.cycle,
                   time.process_time() - started)
            raise
        if bench.faults:
            passed, detail = False, f"{detail}; {bench.faults[0]}"
        record(case, passed, detail, figures, bench.cycle, time.process_time() - started)
        assert passed, detail

    run_case.__name__ = run_case.__qualname__ = case.name
    return cocotb.test(name=case.name)(run_case)


for _case in CASES + LONG_CASES:
    globals()[f"test_{_case.name}"] = make_test(_case)

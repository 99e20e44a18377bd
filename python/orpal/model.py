# ----------------------------------------------------------------------------
# model.py    sampled loop model of the ORPAL synthesizer
# ----------------------------------------------------------------------------

import bisect
import dataclasses
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from orpal.gen_gain_lut import table as gain_table

FRAC_BITS = 20
FRAC_MASK = (1 << FRAC_BITS) - 1
CELLS = 16
CELL_MASK = (1 << CELLS) - 1
LFSR_BITS = 28
LFSR_MASK = (1 << LFSR_BITS) - 1
LFSR_SEED = 0x9E3779B
MODULATOR_SHIFT = 17
LUT_SHIFT = 10


class ModelError(Exception):
    """Parameters or a run that the model cannot give a figure for."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class LoopParameters:
    """The loop at one corner. Times in s, currents in A, charges in C."""

    fref_hz: float = 250e6
    ratio: float = 15.6
    kvco_hz_per_v: float = 1.17e9
    icp_a: float = 100e-6
    r_ohm: float = 3.5e3
    c1_f: float = 43e-12
    c2_f: float = 3.3e-12
    vctrl_v: float = 0.35

    # Oscillator: f(v) = f_lock + K (v - v_lock) + K2 (v - v_lock)^2
    kvco_curvature_hz_per_v2: float = 0.0

    # Pump and detector
    up_down_pct: float = 0.0
    up_charge_c: float = 0.0
    down_charge_c: float = 0.0
    cell_up_error: tuple = (0.0,) * CELLS
    cell_down_error: tuple = (0.0,) * CELLS
    reset_s: float = 40e-12
    skew_s: float = 0.0

    # Charge a cell gives beyond its currents times its pulse widths, against
    # the reference edge's time after the feedback edge, added at the second edge
    extra_spacing_s: tuple = ()
    extra_charge_c: tuple = ()

    # Logic enables, as in the register block
    cancel: bool = True
    lut: bool = True
    dwa: bool = True
    swap: bool = False

    # Cycles by which the cell code comes late (+1) or early (-1) against its
    # carry; anything but 0 is a latency fault, for the latency test
    code_shift: int = 0

    def __post_init__(self):
        for name in ("fref_hz", "ratio", "kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} = {value!r} must be a positive number")
        if not 9 <= self.ratio < 16:
            raise ModelError(f"ratio {self.ratio} is outside 9 to 16")
        for name in ("cell_up_error", "cell_down_error"):
            values = getattr(self, name)
            if len(values) != CELLS or not all(math.isfinite(value) for value in values):
                raise ModelError(f"{name} must hold {CELLS} finite values")
        for name in ("up_down_pct", "up_charge_c", "down_charge_c", "reset_s", "skew_s",
                     "vctrl_v", "kvco_curvature_hz_per_v2"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not finite")
        if self.reset_s < 0:
            raise ModelError("reset_s must not be negative")
        if self.code_shift not in (-1, 0, 1):
            raise ModelError(f"code_shift {self.code_shift!r} must be -1, 0 or 1")
        if len(self.extra_spacing_s) != len(self.extra_charge_c) or len(self.extra_spacing_s) == 1:
            raise ModelError("the extra charge needs two points or more, as many as spacings")
        if np.any(np.diff(np.asarray(self.extra_spacing_s, dtype=float)) <= 0):
            raise ModelError("extra charge spacings must rise")

    @property
    def nint(self):
        return int(math.floor(self.ratio))

    @property
    def frac_word(self):
        return round((self.ratio - self.nint) * (1 << FRAC_BITS)) & FRAC_MASK

    @property
    def exact_ratio(self):
        """N as the accumulator makes it, with the word's LSB forced high."""
        return self.nint + (self.frac_word | 1) / (1 << FRAC_BITS)

    @property
    def tref(self):
        return 1.0 / self.fref_hz

    @property
    def f_lock_hz(self):
        return self.exact_ratio * self.fref_hz

    def tuning(self):
        """Coefficients of f(v), highest power first."""
        v0, k, k2 = self.vctrl_v, self.kvco_hz_per_v, self.kvco_curvature_hz_per_v2
        return (k2, k - 2 * k2 * v0, self.f_lock_hz - k * v0 + k2 * v0 * v0)

    def cell_currents(self):
        """Up and down current of each of the 16 cells."""
        unit = self.icp_a / CELLS
        half = self.up_down_pct / 200.0
        up = unit * (1 + half) * (1 + np.asarray(self.cell_up_error, dtype=float))
        down = unit * (1 - half) * (1 + np.asarray(self.cell_down_error, dtype=float))
        return up, down


# ----------------------------------------------------------------------------
# Loop logic, bit for bit as rtl/loop_logic.sv
# ----------------------------------------------------------------------------

class LoopLogic:
    """Registers of the loop logic, clocked on the reference's falling edge."""

    def __init__(self, nint, frac_word, cancel=True, lut=True, dwa=True, swap=False):
        self.nint = nint
        self.frac_word = frac_word
        self.cancel = cancel
        self.lut = lut
        self.dwa = dwa
        self.swap_enable = swap
        self.reset()

    def reset(self):
        self.nint_q = 0
        self.residue = 0
        self.carry = 0
        self.lut_previous = 0
        self.modulator = 0
        self.lfsr = LFSR_SEED
        self.pointer = 8
        self.sel = 0x00FF
        self.swap = 0
        self.mcode = 8

    def lut_step(self):
        entry = gain_table(self.nint_q)[self.residue >> 14] if 9 <= self.nint_q <= 15 else 0
        step = entry - self.lut_previous if self.lut else 0
        return entry, step

    def code(self):
        """The modulator's output from the present registers, and its next state."""
        _, step = self.lut_step()
        total = self.modulator + self.residue + (step << LUT_SHIFT)
        level = total >> MODULATOR_SHIFT
        q = min(max(level, 0), 8)
        code = 4 + q if self.cancel else 8
        return code, total - (q << MODULATOR_SHIFT)

    def clock(self):
        entry, _ = self.lut_step()
        code, modulator = self.code()
        swap_in = int(self.swap_enable) & (self.lfsr >> 27)

        # Cell window and swap
        start = self.pointer if self.dwa else 0
        window = 0
        for offset in range(code):
            window |= 1 << ((start + offset) % CELLS)
        self.sel = window ^ (CELL_MASK if swap_in else 0)
        self.swap = swap_in
        self.mcode = code
        self.pointer = (self.pointer + code) % CELLS

        # Modulator, LUT, LFSR
        self.modulator = modulator
        self.lut_previous = entry
        feedback = ((self.lfsr >> 27) ^ (self.lfsr >> 24)) & 1
        self.lfsr = ((self.lfsr << 1) | feedback) & LFSR_MASK
        if self.lfsr == 0:
            self.lfsr = LFSR_SEED

        # Accumulator and divider word
        total = self.residue + (self.frac_word | 1)
        self.carry = total >> FRAC_BITS
        self.residue = total & FRAC_MASK
        self.nint_q = self.nint


class ShiftedLogic:
    """The loop logic with its cell code moved a cycle against its carry."""

    def __init__(self, logic, shift):
        self.inner = logic
        self.shift = shift
        self.ahead = max(0, -shift)
        self.history = []

    def _snapshot(self):
        logic = self.inner
        return {"carry": logic.carry, "nint_q": logic.nint_q, "sel": logic.sel,
                "swap": logic.swap, "mcode": logic.mcode}

    def clock(self):
        if not self.history:
            self.history.append(self._snapshot())
            for _ in range(self.ahead):
                self.inner.clock()
                self.history.append(self._snapshot())
        self.inner.clock()
        self.history = (self.history + [self._snapshot()])[-3:]

    def code(self):
        return self.inner.code()

    def _now(self, key, shift=0):
        index = len(self.history) - 1 - self.ahead - shift
        return self.history[max(index, 0)][key]

    carry = property(lambda self: self._now("carry"))
    nint_q = property(lambda self: self._now("nint_q"))
    sel = property(lambda self: self._now("sel", self.shift))
    swap = property(lambda self: self._now("swap", self.shift))
    mcode = property(lambda self: self._now("mcode", self.shift))


# ----------------------------------------------------------------------------
# Filter and oscillator between events
# ----------------------------------------------------------------------------

class Analog:
    """Loop filter and oscillator, exact for a constant pump current.

    The state is the total filter charge q = C1 v1 + C2 v2, the voltage
    d = v2 - v1 across R, and the oscillator phase in cycles. With a constant
    current I, q rises by I t, d relaxes to I tau / C2 with tau = R C1 C2 / (C1 + C2),
    and v2 = q / (C1 + C2) + d C1 / (C1 + C2). The oscillator's frequency is
    linearised about v2 at the start of each interval.
    """

    def __init__(self, parameters):
        p = parameters
        self.p = p
        self.c_total = p.c1_f + p.c2_f
        self.tau = p.r_ohm * p.c1_f * p.c2_f / self.c_total
        self.share = p.c1_f / self.c_total
        self.q = p.vctrl_v * self.c_total
        self.d = 0.0
        self.phase = 0.0
        self.time = 0.0
        self.tuning = p.tuning()

    @property
    def vctrl(self):
        return self.q / self.c_total + self.share * self.d

    def frequency(self, vctrl):
        a, b, c = self.tuning
        return (a * vctrl + b) * vctrl + c

    def gain(self, vctrl):
        a, b, _ = self.tuning
        return 2 * a * vctrl + b

    def _advance(self, current, duration):
        """q, d and phase after `duration` at a constant `current`."""
        d_final = current * self.tau / self.p.c2_f
        decay = math.exp(-duration / self.tau)
        q = self.q + current * duration
        d = d_final + (self.d - d_final) * decay
        v_start = self.vctrl
        area = ((self.q * duration + 0.5 * current * duration * duration) / self.c_total
                + self.share * (d_final * duration + (self.d - d_final) * self.tau * (1 - decay)))
        phase = (self.phase + self.frequency(v_start) * duration
                 + self.gain(v_start) * (area - v_start * duration))
        return q, d, phase

    def advance(self, current, duration):
        self.q, self.d, self.phase = self._advance(current, duration)
        self.time += duration

    def kick(self, charge):
        """A charge delivered at once lands on C2."""
        self.q += charge
        self.d += charge / self.p.c2_f

    def time_to_phase(self, current, target, limit):
        """Time until the phase reaches `target` at a constant current, or None past `limit`."""
        if self.phase >= target:
            return 0.0
        _, _, end = self._advance(current, limit)
        if end < target:
            return None
        frequency = max(self.frequency(self.vctrl), 1e6)
        guess = min((target - self.phase) / frequency, limit)
        for _ in range(20):
            _, d, phase = self._advance(current, guess)
            v_now = self.q / self.c_total + current * guess / self.c_total + self.share * d
            slope = max(self.frequency(v_now), 1e6)
            step = (target - phase) / slope
            guess = min(max(guess + step, 0.0), limit)
            if abs(step) < 1e-17:
                break
        return guess


# ----------------------------------------------------------------------------
# PFD/DAC
# ----------------------------------------------------------------------------

IDLE, UP, DOWN, RESET = range(4)


class PhaseDetector:
    """Tri-state PFD with a reset pulse during which up and down are both on."""

    def __init__(self):
        self.state = IDLE
        self.reset_end = None
        self.first_edge = None
        self.spacing = None

    @property
    def up(self):
        return self.state in (UP, RESET)

    @property
    def down(self):
        return self.state in (DOWN, RESET)

    def reference(self, time, reset_s):
        """A reference edge; returns the outputs that turn on."""
        if self.state == IDLE:
            self.state = UP
            self.first_edge = time
            return ["up"]
        if self.state == DOWN:
            self.state = RESET
            self.reset_end = time + reset_s
            self.spacing = time - self.first_edge
            return ["up"]
        return []

    def feedback(self, time, reset_s):
        if self.state == IDLE:
            self.state = DOWN
            self.first_edge = time
            return ["down"]
        if self.state == UP:
            self.state = RESET
            self.reset_end = time + reset_s
            self.spacing = self.first_edge - time
            return ["down"]
        return []

    def end_reset(self):
        self.state = IDLE
        self.reset_end = None


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class CycleRecord:
    reference: float
    early: float
    late: float
    mcode: int
    error: float
    vctrl: float
    excess_phase: float


class Loop:
    """The closed loop, advanced one reference cycle a step.

    A step runs from one falling edge of the reference to the next, so the
    logic clocks at its start and the rising edge lies in its middle. Inside
    the step the pump current is constant between events (reference edge,
    divider edges, ends of the reset pulses), and the filter and oscillator
    are solved exactly over each interval.
    """

    def __init__(self, parameters, logic=None):
        self.p = parameters
        self.analog = Analog(parameters)
        self.logic = logic or LoopLogic(parameters.nint, parameters.frac_word, parameters.cancel,
                                        parameters.lut, parameters.dwa, parameters.swap)
        if parameters.code_shift:
            self.logic = ShiftedLogic(self.logic, parameters.code_shift)
        self.detectors = [PhaseDetector(), PhaseDetector()]
        self.up_cells, self.down_cells = parameters.cell_currents()
        self.extra = None
        if parameters.extra_spacing_s:
            self.extra = (np.asarray(parameters.extra_spacing_s, dtype=float),
                          np.asarray(parameters.extra_charge_c, dtype=float))
        self.released = True
        self.reference_offset = 0.0
        self.cycle = 0
        self.next_early = None
        self.pending = []
        self.edges = []

    # Start ------------------------------------------------------------------

    def start_in_lock(self):
        """Logic run in, oscillator at the lock frequency, early edge at its balance point."""
        for _ in range(4):
            self.logic.clock()
        code, _ = self.logic.code()
        first_reference = 0.5 * self.p.tref
        lead = code / (8.0 * self.p.f_lock_hz)
        self.analog.time = 0.0
        self.analog.phase = -(first_reference - lead) * self.p.f_lock_hz
        self.next_early = 0.0
        self.cycle = 0

    def start_released(self, vctrl, start_phase):
        """Filter at vctrl, divider released so that its first edge is start_phase cycles late."""
        self.analog.q = vctrl * self.analog.c_total
        self.analog.d = 0.0
        self.analog.time = 0.0
        frequency = self.analog.frequency(vctrl)
        self.analog.phase = -0.5 * self.p.tref * frequency - self.p.nint - start_phase
        self.next_early = 0.0
        self.cycle = 0
        self.released = False

    # Currents -----------------------------------------------------------------

    def path_cells(self):
        """Cells on path a (sel low) and on path b (sel high)."""
        sel = self.logic.sel
        on_b = np.array([(sel >> cell) & 1 for cell in range(CELLS)], dtype=bool)
        return ~on_b, on_b

    def path_currents(self, paths):
        """Up and down current of each path's cells."""
        return [(float(self.up_cells[cells].sum()), float(self.down_cells[cells].sum()))
                for cells in paths]

    def current(self, currents):
        total = 0.0
        for detector, (up, down) in zip(self.detectors, currents):
            if detector.up:
                total += up
            if detector.down:
                total -= down
        return total

    def pulse_charge(self, detector_index, outputs, paths):
        count = int(paths[detector_index].sum())
        detector = self.detectors[detector_index]
        charge = 0.0
        for output in outputs:
            if output == "up":
                charge += count * self.p.up_charge_c
            else:
                charge -= count * self.p.down_charge_c
        if detector.state == RESET and self.extra is not None:
            charge += count * float(np.interp(detector.spacing, *self.extra))
        return charge

    # One step -----------------------------------------------------------------

    def step(self):
        p = self.p
        self.logic.clock()
        if self.cycle == RELEASE_CYCLES:
            self.released = True
        paths = self.path_cells()
        currents = self.path_currents(paths)
        start = self.analog.time
        stop = start + p.tref
        reference = start + 0.5 * p.tref + self.reference_offset
        reference_done = False
        early_edges = []
        late_edges = []

        # The delay of path a against path b is the path skew
        swap = self.logic.swap
        delays = (p.skew_s, 0.0)

        queued = []
        while True:
            now = self.analog.time
            fixed = [(stop, "stop", None)]
            if not reference_done:
                fixed.append((reference, "reference", None))
            for index, detector in enumerate(self.detectors):
                if detector.reset_end is not None:
                    fixed.append((max(detector.reset_end, now), "reset", index))
            for entry in queued:
                fixed.append((max(entry[0], now), "arrive", entry))
            when, kind, index = min(fixed, key=lambda item: item[0])

            current = self.current(currents)
            targets = self._targets()
            crossing = None
            if targets:
                target, is_late = targets[0]
                crossing = self.analog.time_to_phase(current, target, when - now)
            if crossing is not None and now + crossing < when:
                self.analog.advance(current, crossing)
                edge_time = self.analog.time
                self._divider_edge(target, is_late)
                path = (1 if is_late else 0) ^ swap
                queued.append((edge_time + delays[path], path))
                (late_edges if is_late else early_edges).append(edge_time)
                continue

            self.analog.advance(current, when - now)
            if kind == "stop":
                break
            if kind == "reference":
                reference_done = True
                for number, detector in enumerate(self.detectors if self.released else []):
                    outputs = detector.reference(self.analog.time, p.reset_s)
                    self.analog.kick(self.pulse_charge(number, outputs, paths))
            elif kind == "reset":
                self.detectors[index].end_reset()
            elif kind == "arrive":
                queued.remove(index)
                path = index[1]
                if not self.released:
                    continue
                outputs = self.detectors[path].feedback(self.analog.time, p.reset_s)
                self.analog.kick(self.pulse_charge(path, outputs, paths))

        record = self._record(reference, early_edges, late_edges)
        self.cycle += 1
        return record

    def _targets(self):
        """Phases of the next divider edges, earliest first: (count, is_late)."""
        targets = [(count, True) for count in self.pending]
        targets.append((self.next_early, False))
        return sorted(targets)

    def _divider_edge(self, count, is_late):
        if is_late:
            self.pending.remove(count)
            return
        self.pending.append(count + 2)
        self.next_early = count + self.logic.nint_q + self.logic.carry

    def _record(self, reference, early_edges, late_edges):
        tvco = 1.0 / self.p.f_lock_hz
        self.edges.extend(early_edges)
        self.edges = self.edges[-4:]
        m = self.logic.mcode
        if self.edges:
            early = min(self.edges, key=lambda edge: abs(edge - reference))
            late = early + 2 * tvco
            for edge in late_edges:
                if abs(edge - early - 2 * tvco) < tvco:
                    late = edge
            error = reference - ((CELLS - m) * early + m * late) / CELLS
        else:
            early = late = error = math.nan
        excess = 2 * math.pi * (self.analog.phase - self.p.f_lock_hz * self.analog.time)
        return CycleRecord(reference, early, late, m, error, self.analog.vctrl, excess)

    def run(self, cycles):
        return [self.step() for _ in range(cycles)]


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------

SETTLE_CYCLES = 400


def phase_step_response(parameters, step_s, cycles, relative=False):
    """Phase error at each of `cycles` reference edges after a phase step, from lock.

    The error is the reference edge minus the charge-weighted feedback edge,
    ((16 - m) early + m late) / 16, so a positive step delays the reference.
    The loop first settles in lock for SETTLE_CYCLES, then every later
    reference edge moves by step_s. With relative=True the same run without
    the step is subtracted, which leaves the loop's own response and removes
    the quantization pattern that both runs share.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise ModelError(f"cycles = {cycles!r} must be a positive integer")
    if not math.isfinite(step_s) or abs(step_s) >= 0.5 * parameters.tref:
        raise ModelError(f"step of {step_s} s is not inside half a reference period")

    def run(step):
        loop = Loop(parameters)
        loop.start_in_lock()
        loop.run(SETTLE_CYCLES)
        loop.reference_offset = step
        return np.array([record.error for record in loop.run(cycles)])

    stepped = run(step_s)
    if np.any(~np.isfinite(stepped)):
        raise ModelError("the loop lost its divider edges after the step")
    if relative:
        return stepped - run(0.0)
    return stepped


# ----------------------------------------------------------------------------
# Spectra of the output phase
# ----------------------------------------------------------------------------

# Flat-top window, so that a tone between bins reads within 0.02 dB
FLATTOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
PAD = 4


def flattop(length):
    n = np.arange(length)
    window = np.zeros(length)
    for k, coefficient in enumerate(FLATTOP):
        window += (-1) ** k * coefficient * np.cos(2 * np.pi * k * n / (length - 1))
    return window


def _phase_samples(phase_rad, minimum):
    phase = np.asarray(phase_rad, dtype=float)
    if phase.ndim != 1 or phase.size < minimum:
        raise ModelError(f"need a 1-D phase record of at least {minimum} samples")
    if not np.all(np.isfinite(phase)):
        raise ModelError("the phase record holds non-finite samples")
    index = np.arange(phase.size)
    return phase - np.polyval(np.polyfit(index, phase, 1), index)


def phase_tones(phase_rad, fref_hz):
    """Offsets and peak phase amplitude (rad) of a phase record taken once a reference cycle."""
    if not fref_hz > 0:
        raise ModelError("the sample rate must be positive")
    phase = _phase_samples(phase_rad, 64)
    window = flattop(phase.size)
    spectrum = np.fft.rfft(phase * window, PAD * phase.size)
    amplitude = 2 * np.abs(spectrum) / window.sum()
    offsets = np.fft.rfftfreq(PAD * phase.size, 1.0 / fref_hz)
    return offsets, amplitude


def worst_spur(phase_rad, fref_hz, min_offset_hz):
    """Largest sideband of a phase record in dBc, and its offset.

    A phase tone of peak b radians puts b/2 into each sideband, so the level
    is 20 log10(b/2). Offsets below min_offset_hz are left out, and the
    record must hold at least eight periods of that offset.
    """
    phase = np.asarray(phase_rad, dtype=float)
    if min_offset_hz <= 0 or phase.size < 8 * fref_hz / min_offset_hz:
        raise ModelError(f"a record of {phase.size} cycles cannot resolve {min_offset_hz:.3g} Hz")
    offsets, amplitude = phase_tones(phase, fref_hz)
    inside = offsets >= min_offset_hz
    peaks = (amplitude[1:-1] >= amplitude[:-2]) & (amplitude[1:-1] >= amplitude[2:])
    candidates = np.nonzero(peaks & inside[1:-1])[0] + 1
    if candidates.size == 0:
        raise ModelError("no spectral peak above the lowest offset")
    best = candidates[np.argmax(amplitude[candidates])]
    level = 20 * math.log10(max(amplitude[best], 1e-300) / 2)
    return level, float(offsets[best])


def phase_psd(phase_rad, fref_hz, segment=1024):
    """One-sided phase noise density (rad^2/Hz), Welch average of Hann-windowed halves."""
    phase = _phase_samples(phase_rad, 2 * segment)
    window = np.hanning(segment)
    scale = 1.0 / (fref_hz * np.sum(window ** 2))
    total = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, phase.size - segment + 1, segment // 2):
        piece = phase[start:start + segment]
        piece = piece - piece.mean()
        total += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    psd = 2 * scale * total / count
    psd[0] /= 2
    return np.fft.rfftfreq(segment, 1.0 / fref_hz), psd


def band_density(offsets, psd, centre_hz, share=0.2):
    """Mean density within centre_hz * (1 -+ share)."""
    inside = (offsets >= centre_hz * (1 - share)) & (offsets <= centre_hz * (1 + share))
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"fewer than three bins near {centre_hz:.3g} Hz")
    return float(np.mean(psd[inside]))


# ----------------------------------------------------------------------------
# Figures from the time-domain loop
# ----------------------------------------------------------------------------

SPUR_SETTLE = 600
SPUR_CYCLES = 4096
SPUR_MIN_OFFSET = 0.5e6


def locked_phase(parameters, cycles, settle=SPUR_SETTLE):
    """Output excess phase (rad) once a reference cycle, after settling in lock."""
    loop = Loop(parameters)
    loop.start_in_lock()
    loop.run(settle)
    records = loop.run(cycles)
    phase = np.array([record.excess_phase for record in records])
    error = np.array([record.error for record in records])
    if not np.all(np.isfinite(error)) or np.max(np.abs(error)) > 2.0 / parameters.f_lock_hz:
        raise ModelError(f"N = {parameters.exact_ratio:.6f} did not hold lock")
    return phase


def spur_dbc(parameters, cycles=SPUR_CYCLES):
    """Worst fractional spur of one word, in dBc at the output, and its offset."""
    phase = locked_phase(parameters, cycles)
    return worst_spur(phase, parameters.fref_hz, SPUR_MIN_OFFSET)


def quantization_reduction_db(parameters, offset_hz=20e6, cycles=16384):
    """Output phase density near offset_hz with cancellation off, over that with it on."""
    densities = {}
    for cancel in (False, True):
        phase = locked_phase(dataclasses.replace(parameters, cancel=cancel), cycles)
        offsets, psd = phase_psd(phase, parameters.fref_hz)
        densities[cancel] = band_density(offsets, psd, offset_hz)
    if densities[True] <= 0:
        raise ModelError("the cancelled density is zero")
    return 10 * math.log10(densities[False] / densities[True]), densities


# ----------------------------------------------------------------------------
# The logic's sequence
# ----------------------------------------------------------------------------

# Sequencer states, rtl/sequencer.sv
RESET_CYCLES    = 1       # RESET leaves on the first falling edge after reset
BIAS_CYCLES     = 8
OSC_ON_CYCLES   = 8
PRESET_CYCLES   = 50
CLOSE_HOLD      = 2       # CLOSE with the loop open and preset high
CLOSE_CYCLES    = 4
FAIL_CYCLES     = 2500

# Search steps, rtl/band_search.sv and rtl/vco_counter.sv
SEARCH_BITS     = 6
SEARCH_ENTRY    = 1       # band_search starts on the edge after SEARCH is entered
SEARCH_SETTLE   = 8
SEARCH_COUNT    = 16
SEARCH_HANDOVER = 3       # Gray count through two reference flops, band held
SEARCH_STEP     = SEARCH_SETTLE + SEARCH_COUNT + SEARCH_HANDOVER
SEARCH_EXIT     = 1       # the sequencer takes done on the next edge

# Close request to pfd_rst_n, rtl/loop_release.sv
RELEASE_CYCLES  = 1

# Window count, rtl/lock_detect.sv
LOCK_CYCLES     = 64
LOCK_LATENCY    = 2       # sample moved to the falling edge, then the count to lock

# Monitor windows (V)
MID_WINDOW      = 0.35
INNER_WINDOW    = (0.25, 0.45)
CONTROL_WINDOW  = (0.20, 0.50)

# Band steps, rtl/band_search.sv
MONITOR_CHECKS  = 16
BAND_HOLDOFF    = 64
BAND_TOP        = 63

# Tracking, rtl/track.sv
TRACK_MID       = 128
TRACK_TOP       = 255
TRACK_HOLDOFF   = 625

# Cycles from the release of reset to the start of each phase
SEARCH_START    = RESET_CYCLES + BIAS_CYCLES + OSC_ON_CYCLES + PRESET_CYCLES
SEARCH_CYCLES   = SEARCH_ENTRY + SEARCH_BITS * SEARCH_STEP + SEARCH_EXIT
CLOSE_START     = SEARCH_START + SEARCH_CYCLES
LOOP_START      = CLOSE_START + CLOSE_HOLD
PFD_RELEASE     = LOOP_START + RELEASE_CYCLES
LOCK_START      = CLOSE_START + CLOSE_CYCLES
FAILURE_CYCLE   = CLOSE_START + FAIL_CYCLES


class Monitor:
    """The vctrl monitor's checks against the inner window, once a reference cycle."""

    def __init__(self):
        self.side = 0
        self.outside = 0

    def check(self, vctrl):
        """True once vctrl has been outside for MONITOR_CHECKS checks in a row."""
        if vctrl > INNER_WINDOW[1]:
            self.side = 1
        elif vctrl < INNER_WINDOW[0]:
            self.side = -1
        else:
            self.side = 0
        self.outside = self.outside + 1 if self.side else 0
        return self.outside >= MONITOR_CHECKS

    def clear(self):
        self.outside = 0


@dataclasses.dataclass
class TrackingCurve:
    """Oscillator frequency against tracking code, and the DAC's time constants.

    The frequencies are measured at fixed band and vctrl with vtrk settled.
    Between codes the frequency is interpolated linearly, which holds for a
    DAC whose output is linear in its code, so a vtrk part way through the
    RC reads as a fractional code.
    """

    codes: tuple
    frequency_hz: tuple
    tau_s: float
    fast_tau_s: float

    def __post_init__(self):
        codes = np.asarray(self.codes, dtype=float)
        hertz = np.asarray(self.frequency_hz, dtype=float)
        if codes.size < 2 or codes.shape != hertz.shape:
            raise ModelError("a tracking curve needs two codes or more, each with its frequency")
        if np.any(np.diff(codes) <= 0) or codes[0] > TRACK_MID or codes[-1] < TRACK_MID:
            raise ModelError("tracking codes must rise and span mid-scale")
        if not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
            raise ModelError("tracking frequencies must be positive")
        for name in ("tau_s", "fast_tau_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} = {value!r} must be a positive time")
        self._codes = codes
        self._ratio = hertz / np.interp(TRACK_MID, codes, hertz)

    def factor(self, level):
        """Frequency at a vtrk level (in codes) over that at mid-scale."""
        if not self._codes[0] <= level <= self._codes[-1]:
            raise ModelError(f"tracking level {level:.2f} lies outside the measured codes "
                             f"{self._codes[0]:g} to {self._codes[-1]:g}")
        return float(np.interp(level, self._codes, self._ratio))

    def step_pct(self, low=TRACK_MID, high=None):
        high = self._codes[self._codes > low][0] if high is None else high
        return 100 * (self.factor(high) / self.factor(low) - 1) / (high - low)


def flat_tracking():
    """A tracking input that does not move the oscillator."""
    return TrackingCurve((0, TRACK_TOP), (1.0, 1.0), 2e-6, 2e-9)


class Tracking:
    """Tracking code stepped from the monitor, and vtrk behind the DAC's RC."""

    def __init__(self, curve, level=TRACK_MID):
        self.curve = curve
        self.code = TRACK_MID
        self.level = float(level)
        self.since_step = TRACK_HOLDOFF

    def follow(self, monitor):
        """One step towards the monitor's side after MONITOR_CHECKS, at most one in TRACK_HOLDOFF."""
        self.since_step += 1
        if monitor.outside < MONITOR_CHECKS or self.since_step < TRACK_HOLDOFF:
            return
        code = min(max(self.code + monitor.side, 0), TRACK_TOP)
        if code != self.code:
            self.code = code
            self.since_step = 0

    def settle(self, duration, fast=False):
        tau = self.curve.fast_tau_s if fast else self.curve.tau_s
        self.level += (self.code - self.level) * (1 - math.exp(-duration / tau))

    @property
    def factor(self):
        return self.curve.factor(self.level)


# ----------------------------------------------------------------------------
# Band table and search
# ----------------------------------------------------------------------------

class BandTable:
    """Oscillator frequency against band and vctrl, from measured bands.

    Bands measured at mid-window are exact, the others are interpolated in
    log f between their measured neighbours, and a band outside the measured
    ones is an error. Each band's shape against vctrl is that of the nearest
    band with a measured curve.
    """

    def __init__(self, mid_hz, curves):
        if len(mid_hz) < 2 or not curves:
            raise ModelError("a band table needs two bands at mid-window and one curve")
        self.bands = np.array(sorted(mid_hz))
        self.log_mid = np.log([mid_hz[band] for band in self.bands])
        if np.any(np.diff(self.log_mid) <= 0):
            raise ModelError("the measured bands do not rise in frequency with the code")
        self.shapes = {}
        for band, (volts, hertz) in curves.items():
            if len(volts) < 3:
                raise ModelError(f"band {band} needs three tuning points")
            coefficients = np.polyfit(volts, hertz, 2)
            self.shapes[band] = coefficients / np.polyval(coefficients, MID_WINDOW)

    def mid(self, band):
        if not 0 <= band <= BAND_TOP:
            raise ModelError(f"band {band} does not exist")
        if not self.bands[0] <= band <= self.bands[-1]:
            raise ModelError(f"band {band} lies outside the measured bands "
                             f"{self.bands[0]} to {self.bands[-1]}")
        return float(np.exp(np.interp(band, self.bands, self.log_mid)))

    def nearest(self, band):
        """`band` held within the measured range."""
        return int(min(max(band, self.bands[0]), self.bands[-1]))

    def tuning(self, band, scale=1.0):
        """Coefficients of f(v) for one band, highest power first, times scale."""
        nearest = min(self.shapes, key=lambda measured: abs(measured - band))
        return tuple(scale * self.mid(band) * self.shapes[nearest])


def band_search(table, ratio, fref_hz, count_phase=0.0, scale=(1.0,) * SEARCH_BITS):
    """Binary search from the top bit, counting oscillator cycles over 16 reference cycles.

    A bit stays set while the count is at most the target, so the search ends
    on the fastest band that is not fast at mid-window. scale holds the
    oscillator's frequency over the table's during each step's count, top
    bit first.
    """
    target = SEARCH_COUNT * ratio
    band = 0
    for step, bit in enumerate(reversed(range(SEARCH_BITS))):
        trial = band | (1 << bit)
        nearest = table.nearest(trial)
        cycles = scale[step] * table.mid(nearest) * SEARCH_COUNT / fref_hz
        phase = (count_phase + 0.37 * bit) % 1.0
        slow = math.floor(phase + cycles) <= target

        # Beyond the measured bands the rising bank settles only a slow trial
        # below them or a fast one above them
        if trial != nearest and slow != (trial < nearest):
            raise ModelError(f"the search tries band {trial}, outside the measured bands "
                             f"{table.bands[0]} to {table.bands[-1]}")
        if slow:
            band = trial
    return band


def lock_vctrl(tuning, frequency_hz):
    """vctrl nearest mid-window at which f(v) = frequency_hz, or None."""
    a, b, c = tuning
    roots = np.roots([a, b, c - frequency_hz]) if a else np.array([(frequency_hz - c) / b])
    roots = [root.real for root in roots if abs(root.imag) < 1e-9 and 0.0 < root.real < 0.7]
    return min(roots, key=lambda root: abs(root - MID_WINDOW)) if roots else None


# ----------------------------------------------------------------------------
# Lock from reset
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class LockRun:
    lock_us: float
    band: int
    band_steps: int
    vctrl_v: float
    track_code: int


def lock_from_reset(parameters, table, start_phase, tracking=None, vtrk_level=TRACK_MID):
    """Time from reset to lock for one divider start phase, in the logic's sequence.

    vtrk_level is where a previous run left vtrk, in codes. The logic sets the
    tracking code to mid-scale from reset and bypasses the DAC's RC during
    preset and search, so vtrk is there before the first count.
    """
    p = parameters
    track = Tracking(tracking or flat_tracking(), vtrk_level)

    # Reset, bias, oscillator on, preset and search
    track.settle((RESET_CYCLES + BIAS_CYCLES + OSC_ON_CYCLES) * p.tref)
    track.settle((PRESET_CYCLES + SEARCH_ENTRY) * p.tref, fast=True)
    scale = []
    for _ in range(SEARCH_BITS):
        track.settle(SEARCH_SETTLE * p.tref, fast=True)
        start = track.factor
        track.settle(SEARCH_COUNT * p.tref, fast=True)
        scale.append(0.5 * (start + track.factor))
        track.settle(SEARCH_HANDOVER * p.tref, fast=True)
    track.settle(SEARCH_EXIT * p.tref, fast=True)
    band = band_search(table, p.exact_ratio, p.fref_hz, start_phase, scale)
    track.settle(CLOSE_HOLD * p.tref)

    # The first step releases the divider at its rising edge and the PFDs at its end
    loop = Loop(p)
    loop.analog.tuning = table.tuning(band, track.factor)
    loop.start_released(MID_WINDOW, start_phase)
    monitor = Monitor()
    inside = steps = 0
    held_vctrl = None

    # Both hold-offs are cleared as their state begins and count from the
    # edge after it. The band's runs from the entry to LOCK, the tracking
    # code's from the entry to CLOSE, where calibration ends.
    last_step = LOCK_START + 1
    track.since_step = CLOSE_HOLD - 1

    # Band steps and lock, each step from falling edge `cycle` to `edge`
    for cycle in range(LOOP_START, FAILURE_CYCLE - LOCK_LATENCY):
        edge = cycle + 1
        record = loop.step()
        track.settle(p.tref)

        # The count takes the comparator flop's vctrl of the cycle before, and
        # a step is decided on the count before this edge.
        if edge > LOCK_START:
            if monitor.outside >= MONITOR_CHECKS and edge - last_step >= BAND_HOLDOFF:
                band += monitor.side
                if not 0 <= band <= BAND_TOP:
                    return LockRun(math.inf, band - monitor.side, steps, record.vctrl, track.code)
                steps += 1
                last_step = edge
                monitor.clear()
            else:
                monitor.check(held_vctrl)
        held_vctrl = record.vctrl
        track.follow(monitor)
        loop.analog.tuning = table.tuning(band, track.factor)

        # The window count starts with the sample of the cycle before LOCK
        if cycle >= LOCK_START - 1:
            inside = inside + 1 if record.early <= record.reference <= record.late else 0
        if inside >= LOCK_CYCLES:
            return LockRun((edge + LOCK_LATENCY) * p.tref * 1e6, band, steps, record.vctrl,
                           track.code)
    return LockRun(math.inf, band, steps, loop.analog.vctrl, track.code)


# ----------------------------------------------------------------------------
# Temperature sweep in lock
# ----------------------------------------------------------------------------

SWEEP_CYCLES = 250_000
SWEEP_LOW_C = -40.0
SWEEP_HIGH_C = 105.0

# Slack on the ends of a measured range, for rounding only
RANGE_SLACK = 1e-9

# Scatter of a frequency from the oscillator runs' mean period
CURVE_SCATTER = 1e-3


@dataclasses.dataclass
class Drift:
    """Oscillator frequency against die temperature at fixed band, vctrl and tracking code.

    A polynomial in log f through every point interpolates smoothly between
    them. A temperature outside the measured ones is an error.
    """

    temperatures_c: tuple
    frequency_hz: tuple

    def __post_init__(self):
        temperatures = np.asarray(self.temperatures_c, dtype=float)
        hertz = np.asarray(self.frequency_hz, dtype=float)
        if temperatures.size < 3 or temperatures.shape != hertz.shape:
            raise ModelError("a drift needs three temperatures or more, each with its frequency")
        if not np.all(np.isfinite(temperatures)) or np.any(np.diff(temperatures) <= 0):
            raise ModelError("drift temperatures must rise")
        if not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
            raise ModelError("drift frequencies must be positive")
        self._low, self._high = float(temperatures[0]), float(temperatures[-1])
        self._centre = temperatures.mean()
        self._coefficients = np.polyfit(temperatures - self._centre, np.log(hertz), temperatures.size - 1)

    def factor(self, temperature_c, reference_c):
        """Frequency at temperature_c over that at reference_c."""
        asked = np.asarray(temperature_c, dtype=float)
        for value in (np.min(asked), np.max(asked), reference_c):
            if not self._low - RANGE_SLACK <= value <= self._high + RANGE_SLACK:
                raise ModelError(f"{value:g} C lies outside the measured drift, "
                                 f"{self._low:g} to {self._high:g} C")
        log_f = np.polyval(self._coefficients, asked - self._centre)
        return np.exp(log_f - np.polyval(self._coefficients, reference_c - self._centre))


class TuningCurve:
    """One band's frequency against vctrl, measured from rail to rail.

    A monotone cubic passes through the points, so the gain has no
    overshoot between them. A vctrl outside the measured points is an error.
    """

    def __init__(self, volts, hertz):
        volts = np.asarray(volts, dtype=float)
        hertz = np.asarray(hertz, dtype=float)
        if volts.size < 3 or volts.shape != hertz.shape:
            raise ModelError("a tuning curve needs three points or more, each with its frequency")
        if not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
            raise ModelError("tuning curve voltages must rise")
        if not np.all(np.isfinite(hertz)) or np.any(hertz <= 0) or hertz[-1] <= hertz[0]:
            raise ModelError("tuning curve frequencies must be positive and rise with vctrl")

        # Below the tuning legs' threshold the curve is flat, so a step down
        # within the period measurement's scatter is allowed there
        if np.any(np.diff(hertz) < -CURVE_SCATTER * hertz[:-1]):
            raise ModelError("a tuning curve falls with vctrl by more than its scatter")
        self.volts = tuple(float(value) for value in volts)
        self.hertz = tuple(float(value) for value in hertz)
        self._pieces = [tuple(float(value) for value in piece)
                        for piece in PchipInterpolator(volts, hertz).c.T]

    @property
    def span(self):
        return self.volts[0], self.volts[-1]

    def evaluate(self, vctrl):
        """Frequency and gain at vctrl."""
        volts = self.volts
        if not volts[0] - RANGE_SLACK <= vctrl <= volts[-1] + RANGE_SLACK:
            raise ModelError(f"vctrl {vctrl:.4f} V lies outside the measured curve, "
                             f"{volts[0]:g} to {volts[-1]:g} V")
        index = min(max(bisect.bisect_right(volts, vctrl) - 1, 0), len(self._pieces) - 1)
        a, b, c, d = self._pieces[index]
        x = vctrl - volts[index]
        return ((a * x + b) * x + c) * x + d, (3 * a * x + 2 * b) * x + c

    def vctrl_at(self, frequency_hz):
        """vctrl at which the curve gives frequency_hz."""
        if not self.hertz[0] <= frequency_hz <= self.hertz[-1]:
            raise ModelError(f"{frequency_hz / 1e9:.4f} GHz lies outside the curve's "
                             f"{self.hertz[0] / 1e9:.4f} to {self.hertz[-1] / 1e9:.4f} GHz")
        low, high = self.span
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.evaluate(middle)[0] < frequency_hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def triangle(cycles, low_c=SWEEP_LOW_C, high_c=SWEEP_HIGH_C):
    """Die temperature at each reference cycle, from low_c to high_c and back."""
    k = np.arange(cycles)
    return low_c + (high_c - low_c) * (1 - np.abs(2 * k / cycles - 1))


@dataclasses.dataclass
class DriftRecord:
    error_s: np.ndarray
    excess_ui: np.ndarray
    detector_s: np.ndarray
    vctrl_v: np.ndarray
    code: np.ndarray
    rail_cycles: int
    slips: int
    slip_cycles: tuple


def drift_loop(parameters, curve, scale, tracking=None, vctrl=None, rails=None):
    """Phase error, vctrl and tracking code at each reference edge of a long run in lock.

    The same filter and oscillator equations as Analog, advanced by the
    cycle. A step runs from one falling edge of the reference to the next.
    The net pump charge of a cycle, -Icp e, lands on C2 at the reference
    edge, which holds while e is far below the filter's time constant tau.
    The oscillator's frequency is scale[k] times the tracking factor times
    the band's measured curve at vctrl, and the phase error e is the
    oscillator's phase beyond the divider's count at the reference edge,
    over its frequency. With no tracking the code stays at mid-scale and
    vtrk with it.

    The detectors see e less the reference cycles slipped. Once that
    reaches a whole reference period a reference edge finds its output
    already on and is lost, so the pump never gives more than Icp Tref in
    a cycle, while e itself, the output's phase against the reference
    times N, keeps every slip.

    Both filter nodes are held between the rails, which default to the
    curve's ends. A rail beyond the curve is an error, so the loop never
    reads the oscillator where it was not measured.
    """
    p = parameters
    low, high = curve.span if rails is None else rails
    if low < curve.span[0] - RANGE_SLACK or high > curve.span[1] + RANGE_SLACK or low >= high:
        raise ModelError(f"rails {low:g} to {high:g} V reach past the measured curve, "
                         f"{curve.span[0]:g} to {curve.span[1]:g} V")
    c1, c2 = p.c1_f, p.c2_f
    c_total = c1 + c2
    tau = p.r_ohm * c1 * c2 / c_total
    share = c1 / c_total
    half = 0.5 * p.tref
    decay = math.exp(-half / tau)
    held = tau * (1 - decay) - half
    ratio = p.exact_ratio
    target = p.f_lock_hz
    evaluate = curve.evaluate

    track = Tracking(tracking) if tracking else None
    monitor = Monitor()
    gain = scale[0] * (track.factor if track else 1.0)
    if vctrl is None:
        vctrl = curve.vctrl_at(target / gain)
    if not low <= vctrl <= high:
        raise ModelError(f"the sweep starts at {vctrl:.4f} V, outside the rails")
    q = vctrl * c_total
    d = 0.0
    phase = -half * target

    cycles = len(scale)
    error = np.empty(cycles)
    excess = np.empty(cycles)
    seen = np.empty(cycles)
    vctrl_v = np.empty(cycles)
    code = np.full(cycles, TRACK_MID, dtype=int)
    rail_cycles = slipped = slips = 0
    slip_cycles = []
    for k in range(cycles):
        gain = scale[k] * (track.factor if track else 1.0)

        # Falling edge to reference edge
        frequency, slope = evaluate(q / c_total + share * d)
        phase += gain * (frequency * half + slope * share * d * held)
        d *= decay

        # Pump charge at the reference edge
        frequency, _ = evaluate(q / c_total + share * d)
        e = phase / (gain * frequency)
        detected = (phase - slipped * ratio) / (gain * frequency)
        if abs(detected) >= p.tref:
            side = 1 if detected > 0 else -1
            slipped += side
            detected = (phase - slipped * ratio) / (gain * frequency)
            slips += 1
            slip_cycles.append(k)
        charge = -p.icp_a * detected
        q += charge
        d += charge / c2
        excess[k] = phase
        phase -= ratio

        # Filter nodes at the rails
        v2 = q / c_total + share * d
        v1 = v2 - d
        if not (low <= v1 <= high and low <= v2 <= high):
            v1 = min(max(v1, low), high)
            v2 = min(max(v2, low), high)
            q = c1 * v1 + c2 * v2
            d = v2 - v1
            rail_cycles += 1

        # Reference edge to falling edge
        frequency, slope = evaluate(q / c_total + share * d)
        phase += gain * (frequency * half + slope * share * d * held)
        d *= decay

        # Monitor and tracking
        v = q / c_total + share * d
        error[k] = e
        seen[k] = detected
        vctrl_v[k] = v
        if track:
            monitor.check(v)
            track.follow(monitor)
            track.settle(p.tref)
            code[k] = track.code
    return DriftRecord(error, excess, seen, vctrl_v, code, rail_cycles, slips,
                       tuple(slip_cycles[:1] + slip_cycles[-1:]))


def window_misses(parameters, error_s):
    """Cycles with the reference outside the early and late phases.

    The early phase leads the reference by e + (1/2 + residue) Tvco, and the
    late phase trails it by 2 Tvco less that lead.
    """
    p = parameters
    k = np.arange(1, len(error_s) + 1, dtype=np.int64)
    residue = ((k * (p.frac_word | 1)) & FRAC_MASK) / (1 << FRAC_BITS)
    tvco = 1.0 / p.f_lock_hz
    lead = np.asarray(error_s) + (0.5 + residue) * tvco
    return int(np.count_nonzero((lead < 0) | (lead > 2 * tvco)))


@dataclasses.dataclass
class DriftRun:
    phase_ui: float
    misses: int
    codes: int
    code_low: int
    code_high: int
    band: int
    vctrl_low: float
    vctrl_high: float
    rail_cycles: int
    slips: int
    slip_cycles: tuple
    slip_c: tuple


def sweep_band(parameters, table, factor):
    """Band on which the loop locks with the oscillator at factor times the table.

    The search, then band steps until vctrl lies in the inner window, as
    before lock. Returns the band and its vctrl.
    """
    p = parameters
    band = band_search(table, p.exact_ratio, p.fref_hz, 0.0, (factor,) * SEARCH_BITS)
    for _ in range(BAND_TOP + 1):
        vctrl = lock_vctrl(table.tuning(band, factor), p.f_lock_hz)
        if vctrl is not None and INNER_WINDOW[0] <= vctrl <= INNER_WINDOW[1]:
            return band, vctrl
        side = 1 if vctrl is None or vctrl > INNER_WINDOW[1] else -1
        if not 0 <= band + side <= BAND_TOP:
            break
        band += side
    raise ModelError(f"no band locks N = {p.exact_ratio:.4f} inside the window at the "
                     f"sweep's start")


def temperature_sweep(parameters, table, drift, tracking, reference_c, curves, rails=None,
                      cycles=SWEEP_CYCLES):
    """The loop in lock while the die sweeps the triangle, with the tracking code stepping.

    The loop locks at the sweep's first temperature. Every band drifts as
    the measured one, so the search and its band steps before lock run on
    the table scaled by the drift there, with the tracking code at
    mid-scale. curves holds the measured curve, at reference_c, of each
    band that the sweep may lock on.
    """
    p = parameters
    scale = drift.factor(triangle(cycles), reference_c)
    band, _ = sweep_band(p, table, float(scale[0]))
    if band not in curves:
        raise ModelError(f"the sweep locks on band {band}, which has no curve measured "
                         f"from rail to rail")
    record = drift_loop(p, curves[band], scale, tracking, None, rails)
    codes = np.unique(record.code)
    temperatures = triangle(cycles)
    return DriftRun(float(np.max(np.abs(record.excess_ui))),
                    window_misses(p, record.detector_s), int(codes.size), int(codes[0]),
                    int(codes[-1]), band, float(record.vctrl_v.min()), float(record.vctrl_v.max()),
                    record.rail_cycles, record.slips, record.slip_cycles,
                    tuple(float(temperatures[cycle]) for cycle in record.slip_cycles))

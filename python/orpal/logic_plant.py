# ----------------------------------------------------------------------------
# logic_plant.py    sampled loop model as the logic bench's plant
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import pathlib

import numpy as np

from orpal import model

PRESET_V = model.MID_WINDOW
MONITOR_LOW_V, MONITOR_HIGH_V = model.INNER_WINDOW
POWER_UP_V = 0.20
TRACK_MID = 128
TRACK_STEP = 0.002
TRACK_TAU_S = 2e-6
TRACK_FAST_TAU_S = 2e-9

# A divider released with nint_q still 0 would put its edges ever closer
# together, so its count is held at 4 or more.
SMALLEST_COUNT = 4

# Duty detector: spine duty in % at trim 64, and % a trim step
DUTY = {
    "tt": (-2.0, 0.25),
    "ss": (-2.5, 0.35),
    "ff": (1.5, 0.20),
}
TRIM_MID = 64


class PlantError(Exception):
    """A parameter file or a step that the plant cannot use."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Corner:
    name: str
    run: dict
    fields: dict
    table: model.BandTable
    drift: dict = None
    tracking: model.TrackingCurve = None
    provisional: bool = False


def read_corner(path):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
        table = data["band_table"]
        mid = {int(band): float(hz) for band, hz in table["mid_hz"].items()}
        curves = {int(band): (tuple(volts), tuple(hertz))
                  for band, (volts, hertz) in table["curves"].items()}
        tracking = data.get("tracking")
        if tracking:
            tracking = model.TrackingCurve(tuple(tracking["codes"]), tuple(tracking["frequency_hz"]),
                                           tracking["tau_s"], tracking["fast_tau_s"])
        else:
            tracking = linear_tracking()
        return Corner(data["corner"], data["run"], dict(data["parameters"]),
                      model.BandTable(mid, curves), data.get("drift"), tracking,
                      bool(data.get("provisional", False)))
    except (OSError, KeyError, TypeError, ValueError, model.ModelError) as error:
        raise PlantError(f"{path}: {error}") from error


def linear_tracking():
    """0.2 % a code about mid-scale and an RC of 2 us, for a run with no tracking record."""
    top = model.TRACK_TOP
    return model.TrackingCurve((0, top), (1 - TRACK_STEP * TRACK_MID, 1 + TRACK_STEP * (top - TRACK_MID)),
                               TRACK_TAU_S, TRACK_FAST_TAU_S)


def loop_parameters(corner, ratio):
    """LoopParameters at the corner, with the ratio held inside the model's range."""
    fields = {name: value for name, value in corner.fields.items()
              if name in {field.name for field in dataclasses.fields(model.LoopParameters)}}
    for name in ("cell_up_error", "cell_down_error", "extra_spacing_s", "extra_charge_c"):
        if name in fields:
            fields[name] = tuple(fields[name])
    fields.update(ratio=min(max(ratio, 9.0), 15.999), vctrl_v=PRESET_V, swap=False)
    return model.LoopParameters(**fields)


# ----------------------------------------------------------------------------
# Logic side of the loop
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class LogicOutputs:
    """The logic's outputs just after a falling reference edge."""

    osc_en: int = 0
    preset: int = 0
    cp_en: int = 0
    band: int = 0
    trk: int = TRACK_MID
    trk_fast: int = 1
    div_rst_n: int = 0
    pfd_rst_n: int = 0
    nint_q: int = 0
    carry: int = 0
    sel: int = 0x00FF
    swap: int = 0
    trim: int = TRIM_MID
    trim_half: int = 0


@dataclasses.dataclass
class LogicInputs:
    """The plant's answer for the coming reference cycle."""

    pa: int
    pb: int
    up_a: int
    dn_a: int
    up_b: int
    dn_b: int
    mon_hi: int
    mon_lo: int
    duty_hi: int
    vco_period_s: float
    vctrl_v: float
    reference_s: float
    early_s: float
    inside: int


class HeldLogic:
    """The registers that the RTL drives, held for the model's loop."""

    def __init__(self):
        self.sel = 0x00FF
        self.swap = 0
        self.nint_q = 0
        self.carry = 0
        self.mcode = 8

    def clock(self):
        pass

    def load(self, outputs):
        self.sel = outputs.sel
        self.swap = outputs.swap
        self.nint_q = outputs.nint_q
        self.carry = outputs.carry
        self.mcode = bin(outputs.sel ^ (0xFFFF if outputs.swap else 0)).count("1")


class SampledDetector(model.PhaseDetector):
    """A PFD whose outputs are sampled at each reference edge, and which can miss one."""

    def __init__(self):
        super().__init__()
        self.sampled = (False, False)
        self.missed = 0

    def reference(self, time, reset_s):
        self.sampled = (self.up, self.down)
        if self.missed:
            self.missed -= 1
            return []
        return super().reference(time, reset_s)

    def hold_reset(self):
        self.state = model.IDLE
        self.reset_end = None


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

class Plant:
    """Filter, oscillator, dividers, PFDs, monitor and duty detector, one reference cycle a step.

    A step runs from one falling reference edge to the next, as in the model's
    loop, with the logic's outputs of that falling edge held through it.
    """

    def __init__(self, corner, ratio):
        self.corner = corner
        self.p = loop_parameters(corner, ratio)
        self.loop = model.Loop(self.p, logic=HeldLogic())
        self.loop.detectors = [SampledDetector(), SampledDetector()]
        self.up_cells, self.down_cells = self.loop.up_cells, self.loop.down_cells
        self.extra = self.loop.extra
        self.no_cells = np.zeros(model.CELLS)

        # The model releases its PFDs on its second cycle, which the plant
        # leaves to pfd_rst_n, so its cycle count is kept away from 1.
        self.loop.cycle = 2

        self.analog = self.loop.analog
        self.analog.q = POWER_UP_V * self.analog.c_total
        self.tracking = model.Tracking(corner.tracking)
        self.temperature_factor = 1.0
        self.duty_offset_pct, self.duty_step_pct = DUTY[corner.name]
        self.divider_held = True
        self.release_s = None
        self.previous = (0.0, 0.0)
        self.fault = None
        self.last_outputs = None
        self._hold_divider()

    # Oscillator ---------------------------------------------------------------

    def tuning(self, outputs):
        if not outputs.osc_en:
            return (0.0, 0.0, 0.0)
        scale = self.tracking.factor * self.temperature_factor
        return tuple(scale * value for value in self.corner.table.tuning(outputs.band))

    # Dividers and PFDs --------------------------------------------------------

    def _hold_divider(self):
        self.loop.next_early = math.inf
        self.loop.pending = []
        self.loop.edges = []

    def divider_released(self, time_s):
        """div_rst_n rose at time_s; the divider counts from the next oscillator edge."""
        self.release_s = time_s

    def _start_divider(self, outputs):
        """The divider's first edge, M cycles after the first oscillator edge of its release.

        The release came in the last step, so M is taken from that step's outputs.
        """
        start_time, start_phase = self.previous
        end_time, end_phase = self.analog.time, self.analog.phase
        when = self.release_s if self.release_s is not None else end_time
        when = min(max(when, start_time), end_time)
        share = (when - start_time) / (end_time - start_time) if end_time > start_time else 1.0
        phase = start_phase + share * (end_phase - start_phase)
        count = max(outputs.nint_q + outputs.carry, SMALLEST_COUNT)
        self.loop.next_early = math.floor(phase) + 1 + count
        self.release_s = None

    def miss_reference(self):
        """The PFD fed the late phase misses the next reference edge."""
        self.fault = "miss"

    def lone_reference(self):
        """A runt reference edge reaches the PFD fed the early phase at the next falling edge."""
        self.fault = "lone"

    def _inject(self, outputs):
        early_path = outputs.swap
        if self.fault == "miss":
            self.loop.detectors[1 ^ early_path].missed += 1
        elif self.fault == "lone":
            self.loop.detectors[early_path].reference(self.analog.time, self.p.reset_s)
        self.fault = None

    # Step -----------------------------------------------------------------------

    def step(self, outputs):
        loop = self.loop
        analog = self.analog
        analog.tuning = self.tuning(outputs)
        loop.logic.load(outputs)

        if outputs.preset:
            analog.q = PRESET_V * analog.c_total
            analog.d = 0.0

        if outputs.cp_en:
            loop.up_cells, loop.down_cells, loop.extra = self.up_cells, self.down_cells, self.extra
        else:
            loop.up_cells, loop.down_cells, loop.extra = self.no_cells, self.no_cells, None

        loop.released = bool(outputs.pfd_rst_n)
        if not outputs.pfd_rst_n:
            for detector in loop.detectors:
                detector.hold_reset()

        if not outputs.div_rst_n:
            self._hold_divider()
            self.divider_held = True
            self.release_s = None
        elif self.divider_held:
            self._start_divider(self.last_outputs or outputs)
            self.divider_held = False
        self.last_outputs = outputs

        for detector in loop.detectors:
            detector.sampled = (False, False)
        if self.fault and loop.released:
            self._inject(outputs)
        self.previous = (analog.time, analog.phase)
        record = loop.step()
        if outputs.preset:
            analog.q = PRESET_V * analog.c_total
            analog.d = 0.0

        # Tracking voltage, through its RC unless bypassed
        self.tracking.code = outputs.trk
        self.tracking.settle(self.p.tref, fast=bool(outputs.trk_fast))

        return self._inputs(outputs, record)

    def _inputs(self, outputs, record):
        start_time, start_phase = self.previous
        cycles = self.analog.phase - start_phase
        period = (self.analog.time - start_time) / cycles if cycles > 1e-6 else math.inf

        # Early phase high for two oscillator cycles from each divider edge,
        # late phase for the two after
        reference = record.reference
        early_high = late_high = False
        for edge in self.loop.edges:
            if edge <= reference < edge + 2 * period:
                early_high = True
            if edge + 2 * period <= reference < edge + 4 * period:
                late_high = True
        swap = outputs.swap
        pa, pb = (late_high, early_high) if swap else (early_high, late_high)

        (up_a, dn_a), (up_b, dn_b) = (detector.sampled for detector in self.loop.detectors)
        vctrl = self.analog.vctrl
        duty = self.duty_pct(outputs)
        return LogicInputs(
            pa=int(pa), pb=int(pb),
            up_a=int(up_a), dn_a=int(dn_a), up_b=int(up_b), dn_b=int(dn_b),
            mon_hi=int(vctrl > MONITOR_HIGH_V), mon_lo=int(vctrl < MONITOR_LOW_V),
            duty_hi=int(duty > 50.0),
            vco_period_s=period, vctrl_v=vctrl,
            reference_s=reference, early_s=record.early,
            inside=int(early_high and not late_high))

    # Duty detector ------------------------------------------------------------

    def duty_pct(self, outputs):
        steps = outputs.trim - TRIM_MID + 0.5 * outputs.trim_half
        return 50.0 + self.duty_offset_pct + self.duty_step_pct * steps

# ----------------------------------------------------------------------------
# logic_cases.py    cases of the logic bench and their expected outcomes
# ----------------------------------------------------------------------------

import dataclasses

N_LOW = 9.6
N_HIGH = 15.6
PULL_IN_N = 15.0 + 2 ** -20
SLOW_AFTER_SEARCH = 0.978


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    kind: str
    corner: str = "tt"
    ratio: float = N_HIGH
    options: tuple = ()
    expect: str = ""


def _lock_cases():
    for corner in ("tt", "ss", "ff"):
        for ratio in (N_LOW, N_HIGH):
            yield Case(f"lock_{corner}_n{round(ratio * 10)}", "lock", corner, ratio,
                       expect="lock within 3 us of the start, held with the reference inside the window")


def _phase_cases():
    for corner in ("tt", "ss", "ff"):
        prefix = "phase" if corner == "tt" else f"phase_{corner}"
        for ratio in (N_LOW, N_HIGH):
            for phase in range(8):
                yield Case(f"{prefix}_n{round(ratio * 10)}_{phase}", "lock", corner, ratio,
                           (("phase", phase / 8),),
                           expect="no false lock, lock within 3 us, from divider start phase "
                                  f"{phase}/8 of a cycle")


CASES = (
    *_lock_cases(),
    *_phase_cases(),
    Case("false_lock_lone_edge", "lone_edge",
         expect="swap off: false lock seen, closing rerun, lock within 3 us of the lone edge"),
    Case("false_lock_dropped_reference", "dropped_reference",
         expect="swap off: false lock seen, closing rerun, lock within 3 us of the dropped pulse"),
    Case("lone_edge_at_close", "lone_edge_at_close",
         expect="lone edge a cycle after the PFDs' release: lock within 3 us of reset, held"),
    Case("dropped_reference_swap", "dropped_reference", options=(("swap", 1),),
         expect="swap on: no false-lock signature, no rerun, lock held"),
    Case("pull_in", "pull_in", ratio=PULL_IN_N, options=(("slow", SLOW_AFTER_SEARCH),),
         expect="no false lock and no rerun, lock within 3 us"),
    Case("range_outside", "range_outside",
         expect="calibration failure, lock low, loop open"),
    Case("nint_8", "nint", options=(("nint", 8),),
         expect="calibration failure, lock low, loop open"),
    Case("nint_16", "nint", options=(("nint", 16),),
         expect="calibration failure, lock low, loop open"),
    Case("half_word", "half_word",
         expect="no effect on the divider word, lock held"),
    Case("step_large", "word_step", options=(("to", 12.8),),
         expect="new band search, lock within 3 us at the new word"),
    Case("step_small_swap", "word_step", options=(("to", N_HIGH * (1 - 0.9 / 64)),),
         expect="lock held through the ramp, new word reached"),
    Case("apply_in_failure", "apply_in_failure",
         expect="restart from the failure, lock within 3 us at the new word"),
    Case("band_edge_low", "band_edge", options=(("side", -1),),
         expect="lock within 3 us with the target just below a band at mid-window"),
    Case("band_edge_high", "band_edge", options=(("side", 1),),
         expect="lock within 3 us with the target just above a band at mid-window"),
    Case("count_tie_keep", "count_tie", options=(("tie", 0),),
         expect="lock within 3 us with a trial count equal to the target"),
    Case("count_tie_drop", "count_tie", options=(("tie", 1),),
         expect="lock within 3 us with a trial count one above the target"),
    Case("phase_jump", "phase_jump",
         expect="loss of lock seen and counted, lock again by the relock enable"),
    Case("phase_jump_no_relock", "phase_jump", options=(("relock", 0),),
         expect="relock enable clear: loss of lock seen, lock held low in run"),
    Case("duty_trim", "duty_trim",
         expect="trimmed duty within one step of 50 %, held in run"),
    Case("drift_tracking", "drift",
         expect="80 us of the temperature sweep where it slows the oscillator most: "
                "tracking steps up, lock held, no window miss"),
)


# Cases past the bench's CPU budget, run only by name
LONG_CASES = (
    Case("drift_sweep", "sweep",
         expect="-40 to 105 C and back in 1 ms with tracking: lock held, no window miss"),
    Case("track_end", "track_end",
         expect="tracking code driven to 255 by a slowing oscillator: trk_end set, loop closed, "
                "lock held"),
)


def case_names():
    return [case.name for case in CASES]

# ----------------------------------------------------------------------------
# logic_checks.py    trace reader and rules of the loop logic
# ----------------------------------------------------------------------------
"""Read the text traces of the logic testbenches and hold them to the rules
of the accumulator, modulator, DWA, swap, gain LUT and LFSR.

Every check returns a small figure when the trace keeps the rule and raises
LogicCheckError when it does not, or when the trace cannot be read.
"""

import pathlib
import re

RESIDUE_BITS = 20
CELLS = 16
CELL_MASK = (1 << CELLS) - 1
LFSR_BITS = 28
LFSR_TAPS = (27, 24)

_HEX = re.compile(r"[0-9a-f]+")


class LogicCheckError(ValueError):
    """A trace that cannot be read, or that breaks a rule of the logic."""


class Trace:
    """Columns of integers from one testbench run."""

    def __init__(self, name, settings, columns):
        self.name = name
        self.settings = settings
        self.columns = columns

    def __getitem__(self, column):
        return self.columns[column]

    def __len__(self):
        return len(next(iter(self.columns.values())))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_trace(path, columns):
    """Read a trace whose header names exactly `columns`, in that order.

    The file starts with '# trace NAME key=value ...', then the column names,
    then one row of hex fields a cycle, and ends with '# end rows=N'. An
    unknown (x or z) field, a short row, a missing end line or a row count
    that disagrees with it is an error.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LogicCheckError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise LogicCheckError(f"{path}: {len(lines)} lines, too short for a trace")

    first = lines[0].split()
    if first[:2] != ["#", "trace"] or len(first) < 3:
        raise LogicCheckError(f"{path}: no '# trace' line")
    settings = {}
    for item in first[3:]:
        key, _, value = item.partition("=")
        try:
            settings[key] = int(value)
        except ValueError as error:
            raise LogicCheckError(f"{path}: setting '{item}' is not an integer") from error

    if lines[1].split() != list(columns):
        raise LogicCheckError(f"{path}: columns {lines[1].split()}, expected {list(columns)}")

    last = lines[-1].split()
    if len(last) != 3 or last[:2] != ["#", "end"] or not last[2].startswith("rows="):
        raise LogicCheckError(f"{path}: no '# end rows=N' line, the trace is truncated")
    try:
        expected_rows = int(last[2][5:])
    except ValueError as error:
        raise LogicCheckError(f"{path}: bad end line '{lines[-1]}'") from error

    data = {column: [] for column in columns}
    for number, line in enumerate(lines[2:-1], start=3):
        fields = line.split()
        if len(fields) != len(columns):
            raise LogicCheckError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        for column, field in zip(columns, fields):
            if not _HEX.fullmatch(field):
                raise LogicCheckError(f"{path}:{number}: {column} = '{field}' is not a known value")
            data[column].append(int(field, 16))

    rows = len(data[columns[0]])
    if rows == 0 or rows != expected_rows:
        raise LogicCheckError(f"{path}: {rows} rows, the end line says {expected_rows}")
    return Trace(first[2], settings, data)


# ----------------------------------------------------------------------------
# Accumulator
# ----------------------------------------------------------------------------

def forced_word(frac):
    """The fractional word as the accumulator adds it, LSB high."""
    if not 0 <= frac < (1 << RESIDUE_BITS):
        raise LogicCheckError(f"frac = {frac} is not a {RESIDUE_BITS}-bit word")
    return frac | 1


def expected_carries(frac, cycles):
    """Carries in the first `cycles` additions from a zero residue."""
    return (cycles * forced_word(frac)) >> RESIDUE_BITS


def check_carry_count(carry, frac, log2_cycles):
    """The first 2^k carries must number exactly 2^k F / 2^20, rounded down."""
    cycles = 1 << log2_cycles
    if len(carry) < cycles:
        raise LogicCheckError(f"{len(carry)} rows, fewer than 2^{log2_cycles}")
    counted = sum(carry[:cycles])
    expected = expected_carries(frac, cycles)
    if counted != expected:
        raise LogicCheckError(f"{counted} carries in 2^{log2_cycles} cycles, expected {expected}")
    return counted


def check_residue(carry, residue, frac):
    """Each carry must keep the residue in range, and the residue must follow."""
    word = forced_word(frac)
    value = 0
    for row, (bit, observed) in enumerate(zip(carry, residue)):
        value += word
        if bit != value >> RESIDUE_BITS:
            raise LogicCheckError(f"row {row}: carry {bit}, expected {value >> RESIDUE_BITS}")
        value &= (1 << RESIDUE_BITS) - 1
        if observed != value:
            raise LogicCheckError(f"row {row}: residue {observed:05x}, expected {value:05x}")
    return value


# ----------------------------------------------------------------------------
# Cell code
# ----------------------------------------------------------------------------

def divider_edge_lead(carry, frac):
    """How far each divider edge leads its ideal time, in Tvco, up to a constant.

    Row j is sampled at a reference rising edge. Its carry is taken at the
    divider's terminal count there and sets the cycle that ends at the next
    rising edge, nint + carry VCO cycles long against nint + frac ideal.
    """
    fraction = forced_word(frac) / (1 << RESIDUE_BITS)
    lead = [0.0]
    for bit in carry[:-1]:
        lead.append(lead[-1] + fraction - bit)
    return lead


def check_code_latency(carry, mcode, frac, tolerance=1.25):
    """Each code must be 4 + 8 times its own divider edge's lead.

    A first-order Sigma-Delta keeps the code within one step of its input,
    and the gain LUT adds at most 0.11 step, so with the constant removed
    every row must lie within `tolerance` steps. A code one cycle early or
    late misses by 8*frac, and a code of the wrong sign or gain drifts with
    the edge's lead. Returns the worst deviation in code steps.
    """
    if len(carry) != len(mcode) or len(carry) < 32:
        raise LogicCheckError(f"{len(carry)} carries and {len(mcode)} codes, need 32 of each")
    for row, code in enumerate(mcode):
        if not 4 <= code <= 12:
            raise LogicCheckError(f"row {row}: code {code} outside 4 to 12")
    lead = divider_edge_lead(carry, frac)
    deviation = [(code - 4) - 8.0 * value for code, value in zip(mcode, lead)]
    offset = sum(deviation) / len(deviation)
    worst = max(abs(value - offset) for value in deviation)
    if worst > tolerance:
        row = max(range(len(deviation)), key=lambda index: abs(deviation[index] - offset))
        raise LogicCheckError(f"row {row}: code misses the edge lead by {worst:.2f} steps")
    return worst


def check_modulator_mean(code, residue, correction=0):
    """Codes for a constant input must average 4 + 8*eps exactly.

    eps is residue/2^20 plus correction/2^10. Every code must be one of the
    two levels around 4 + 8*eps, and every running sum of code - (4 + 8*eps)
    must stay inside one step. Returns the mean code.
    """
    if len(code) < 16:
        raise LogicCheckError(f"{len(code)} codes, need 16")
    target = 4.0 + 8.0 * (residue / (1 << RESIDUE_BITS) + correction / (1 << 10))
    running = 0.0
    for row, value in enumerate(code):
        if abs(value - target) >= 1.0:
            raise LogicCheckError(f"row {row}: code {value} is not next to {target:.4f}")
        running += value - target
        if abs(running) >= 1.0:
            raise LogicCheckError(f"row {row}: running error {running:.3f} steps")
    mean = sum(code) / len(code)
    if abs(mean - target) >= 1.0 / len(code) + 1e-12:
        raise LogicCheckError(f"mean code {mean:.5f}, expected {target:.5f}")
    return mean


# ----------------------------------------------------------------------------
# DWA and swap
# ----------------------------------------------------------------------------

def _window(start, count):
    """Cells start to start + count - 1, modulo 16."""
    return sum(1 << ((start + offset) % CELLS) for offset in range(count))


def _window_start(word, count):
    for start in range(CELLS):
        if _window(start, count) == word:
            return start
    return None


def check_dwa(sel, code, rotate=True):
    """Selects for a constant code must be a window of `code` cells that moves
    on by `code` every cycle, so that every 16 cycles use every cell `code`
    times. With rotate=False, the window stays at cell 0. Returns the uses of
    each cell over the last 16 rows.
    """
    if not 0 < code < CELLS:
        raise LogicCheckError(f"code {code} outside 1 to 15")
    if len(sel) < CELLS:
        raise LogicCheckError(f"{len(sel)} rows, need {CELLS}")
    start = _window_start(sel[0], code)
    if start is None:
        raise LogicCheckError(f"row 0: {sel[0]:04x} is not a window of {code} cells")
    for row, word in enumerate(sel):
        expected = _window(start, code)
        if word != expected:
            raise LogicCheckError(f"row {row}: selects {word:04x}, expected {expected:04x}")
        if rotate:
            start = (start + code) % CELLS
    for first in range(len(sel) - CELLS + 1):
        uses = [sum((word >> cell) & 1 for word in sel[first:first + CELLS]) for cell in range(CELLS)]
        if rotate and uses != [code] * CELLS:
            raise LogicCheckError(f"rows {first} to {first + CELLS - 1}: cell uses {uses}")
    return uses


def check_swap(sel, swap, mcode, minimum_fraction=0.3):
    """Under swap every select must be inverted. The un-inverted selects must
    be a window of mcode cells that starts where the last one ended, and swap
    must be high for a fair share of the rows. Returns the fraction of rows
    with swap high.
    """
    if not len(sel) == len(swap) == len(mcode) or len(sel) < 32:
        raise LogicCheckError("swap check needs 32 rows of sel, swap and mcode")
    start = None
    for row, (word, inverted, count) in enumerate(zip(sel, swap, mcode)):
        if inverted not in (0, 1) or not 4 <= count <= 12:
            raise LogicCheckError(f"row {row}: swap {inverted}, mcode {count}")
        plain = word ^ (CELL_MASK if inverted else 0)
        ones = bin(word).count("1")
        if ones != (CELLS - count if inverted else count):
            raise LogicCheckError(f"row {row}: {ones} selects set with mcode {count}, swap {inverted}")
        if start is None:
            start = _window_start(plain, count)
        if start is None or plain != _window(start, count):
            raise LogicCheckError(f"row {row}: selects {word:04x} break the rotation")
        start = (start + count) % CELLS
    fraction = sum(swap) / len(swap)
    if not minimum_fraction <= fraction <= 1 - minimum_fraction:
        raise LogicCheckError(f"swap high in {fraction:.3f} of the rows")
    return fraction


# ----------------------------------------------------------------------------
# Gain LUT
# ----------------------------------------------------------------------------

def check_gain_lut(address, step, table):
    """Each step must be table[a_k] - table[a_(k-1)], starting from zero.

    Steps are 5-bit two's complement as printed. Returns the largest |step|.
    """
    if len(address) != len(step) or not address:
        raise LogicCheckError("gain LUT check needs equal, non-empty address and step columns")
    previous = 0
    largest = 0
    for row, (entry_address, raw) in enumerate(zip(address, step)):
        if not 0 <= entry_address < len(table) or not 0 <= raw < 32:
            raise LogicCheckError(f"row {row}: address {entry_address}, step {raw}")
        value = raw - 32 if raw >= 16 else raw
        expected = table[entry_address] - previous
        if value != expected:
            raise LogicCheckError(f"row {row}: step {value}, expected {expected}")
        previous = table[entry_address]
        largest = max(largest, abs(value))
    return largest


# ----------------------------------------------------------------------------
# LFSR
# ----------------------------------------------------------------------------

def lfsr_next(state):
    feedback = ((state >> LFSR_TAPS[0]) ^ (state >> LFSR_TAPS[1])) & 1
    return ((state << 1) | feedback) & ((1 << LFSR_BITS) - 1)


def check_lfsr(states, tolerance=0.03):
    """States must never be zero and must follow x^28 + x^25 + 1, and the
    output bit (the MSB) must be high in 0.5 +- tolerance of the rows.
    Returns the mean of the output bit.
    """
    if len(states) < 1024:
        raise LogicCheckError(f"{len(states)} states, need 1024")
    for row, state in enumerate(states):
        if state == 0:
            raise LogicCheckError(f"row {row}: the LFSR is all zero")
        if not 0 < state < (1 << LFSR_BITS):
            raise LogicCheckError(f"row {row}: {state:x} is wider than {LFSR_BITS} bits")
        if row and state != lfsr_next(states[row - 1]):
            raise LogicCheckError(f"row {row}: {state:07x} does not follow {states[row - 1]:07x}")
    mean = sum(state >> (LFSR_BITS - 1) for state in states) / len(states)
    if abs(mean - 0.5) > tolerance:
        raise LogicCheckError(f"output bit mean {mean:.4f}, expected 0.5 +- {tolerance}")
    return mean


# ----------------------------------------------------------------------------
# Co-simulation smoke run
# ----------------------------------------------------------------------------

def read_figures(text):
    """The 'name = number' lines that an ngspice run echoed."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and re.fullmatch(r"[a-z_0-9]+", name.strip()):
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
    return figures


def check_cosim_smoke(figures, frac, nint, cycles=70):
    """The smoke run must return the integer word unchanged through the MSB-first
    node lists, carry at the rate of the forced-odd word, toggle sel0 and sel15
    at least ten times, and move carry within 100 ps of the reference's
    falling edge. Returns the carry rate.
    """
    needed = ("nint_q", "carry_rate", "carry_delay_ps", "sel0_rise10_ns", "sel15_rise10_ns")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise LogicCheckError(f"the smoke run printed no {', '.join(missing)}")
    if round(figures["nint_q"]) != nint or abs(figures["nint_q"] - nint) > 0.01:
        raise LogicCheckError(f"nint_q reads {figures['nint_q']}, expected {nint}")
    rate = forced_word(frac) / (1 << RESIDUE_BITS)
    if abs(figures["carry_rate"] - rate) > 1.5 / cycles:
        raise LogicCheckError(f"carry rate {figures['carry_rate']:.4f}, expected {rate:.4f}")
    if not 0 < figures["carry_delay_ps"] <= 100:
        raise LogicCheckError(f"carry moves {figures['carry_delay_ps']} ps after the falling edge")
    return figures["carry_rate"]

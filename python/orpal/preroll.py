# ----------------------------------------------------------------------------
# preroll.py    fast start of the whole logic for the transistor runs
# ----------------------------------------------------------------------------

import dataclasses
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
CYCLES_COSIM = ROOT / "build" / "cosim_cycles" / "cycles_cosim.so"

# ----------------------------------------------------------------------------
# Registers and sequence
# ----------------------------------------------------------------------------

CTRL = 0
BAND_OVR = 5

ENABLE      = 1 << 0
CANCEL_EN   = 1 << 1
LUT_EN      = 1 << 2
DWA_EN      = 1 << 3
SWAP_EN     = 1 << 4
RELOCK_EN   = 1 << 5
BAND_OVR_EN = 1 << 6
TRACK_EN    = 1 << 8
TRIM_EN     = 1 << 9

# Falling reference edges from the one that takes the enable to the one on
# which the close request rises: 8 in BIAS, 8 in OSC_ON, 50 in PRESET, 2 in
# SEARCH under the band override and 3 in CLOSE.
CLOSE_REQUEST_EDGE = 71

# The logic's reset word, N = 15.6
RESET_WORD = (15, 0x9999A)

# CLOSE and LOCK, as the status vector gives the state
STATE_CLOSE = 5
STATE_LOCK = 6

# Data bits of the register port that the model carries
WDATA_BITS = 10

# Times in ns. d_source queues each row 100 ps ahead of its time and sends
# it with a delay of 100 ps, so a row earlier than that is never reached and
# stops every row after it.
HALF_PERIOD = 0.008
SETUP_START = 0.12
RESET_CYCLES = 2
HANDOVER_LEAD = 0.1


def control_word(setup):
    """CTRL as the run writes it: the reset enables, the set-up's and the band override."""
    word = RELOCK_EN | BAND_OVR_EN | TRACK_EN | TRIM_EN
    for flag, bit in ((setup.cancel, CANCEL_EN), (setup.lut, LUT_EN), (setup.dwa, DWA_EN),
                      (setup.swap, SWAP_EN)):
        if flag:
            word |= bit
    return word


@dataclasses.dataclass
class Preroll:
    """Event times of the pre-roll in ns."""
    enable_edge: float
    handover: float
    close_request_edge: float
    text: str


def _row(time_ns, rst_n, clock, handover, we, addr, data):
    levels = [rst_n, clock, handover, we] + [(addr >> bit) & 1 for bit in range(3, -1, -1)]
    levels += [(data >> bit) & 1 for bit in range(WDATA_BITS - 1, -1, -1)]
    return f"{time_ns * 1e-9:.6e} " + " ".join(f"{level}s" for level in levels)


def preroll(setup, band, close_fall_ns, ref_high_ns):
    """d_source rows that bring the logic to its close request at close_fall_ns.

    close_fall_ns is a falling edge of the deck's reference, and the
    reference must be high from ref_high_ns until then. Two clock cycles
    run under reset, and two writes set CTRL with the enable low and the
    band override, so the band is in place soon after the supply ramp. The
    enabling write and the next CLOSE_REQUEST_EDGE - 1 falling edges come
    from the fast clock, which then stays high until the handover.
    """
    control = control_word(setup)
    if not 0 <= band < 64 or control >> WDATA_BITS:
        raise ValueError(f"band {band} or CTRL {control:#x} does not fit the register port")
    handover = close_fall_ns - HANDOVER_LEAD
    last_rise = handover - HALF_PERIOD
    enable_edge = last_rise - (2 * CLOSE_REQUEST_EDGE - 1) * HALF_PERIOD
    if handover <= ref_high_ns or enable_edge <= SETUP_START + (4 * RESET_CYCLES + 10) * HALF_PERIOD:
        raise ValueError(f"no room for the pre-roll before the close request at {close_fall_ns} ns")

    # Verilator starts every flop at zero and takes the asynchronous reset
    # only on an edge, so two clock cycles run under reset first.
    rows = [_row(0.0, 0, 0, 0, 0, 0, 0)]
    time = SETUP_START
    for _ in range(RESET_CYCLES):
        rows.append(_row(time, 0, 1, 0, 0, 0, 0))
        rows.append(_row(time + HALF_PERIOD, 0, 0, 0, 0, 0, 0))
        time += 2 * HALF_PERIOD

    # Set-up writes on two falling edges, CTRL first so that the state is
    # RESET after the second. The band takes the override on a third edge.
    for write, address, data in ((1, CTRL, control), (1, BAND_OVR, band), (0, 0, 0)):
        rows.append(_row(time, 1, 0, 0, write, address, data))
        rows.append(_row(time + HALF_PERIOD, 1, 1, 0, write, address, data))
        rows.append(_row(time + 2 * HALF_PERIOD, 1, 0, 0, write, address, data))
        time += 2.5 * HALF_PERIOD

    # Enabling write, then the sequence up to the last rise before the handover
    rows.append(_row(enable_edge - 1.5 * HALF_PERIOD, 1, 0, 0, 1, CTRL, control | ENABLE))
    rows.append(_row(enable_edge - HALF_PERIOD, 1, 1, 0, 1, CTRL, control | ENABLE))
    rows.append(_row(enable_edge, 1, 0, 0, 1, CTRL, control | ENABLE))
    rows.append(_row(enable_edge + HALF_PERIOD / 2, 1, 0, 0, 0, 0, 0))
    edge = enable_edge
    for _ in range(CLOSE_REQUEST_EDGE - 1):
        rows.append(_row(edge + HALF_PERIOD, 1, 1, 0, 0, 0, 0))
        rows.append(_row(edge + 2 * HALF_PERIOD, 1, 0, 0, 0, 0, 0))
        edge += 2 * HALF_PERIOD
    rows.append(_row(last_rise, 1, 1, 0, 0, 0, 0))
    rows.append(_row(handover, 1, 1, 1, 0, 0, 0))
    return Preroll(enable_edge, handover, close_fall_ns, "\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

# din of cycles_cosim from bit 27 down; the analog inputs are named by the
# deck, the stimulus bits come from the d_source
STIMULUS_NODES = (["d_rstn", "d_fast", "d_handover", "d_we"]
                  + [f"d_addr{bit}" for bit in range(3, -1, -1)]
                  + [f"d_wdata{bit}" for bit in range(WDATA_BITS - 1, -1, -1)])
ANALOG_NODES = ["d_mon_lo", "d_mon_hi", "d_dn_b", "d_up_b", "d_dn_a", "d_up_a",
                "d_pb", "d_pa", "d_ck", "d_ref"]
DIN_NODES = ([f"d_wdata{bit}" for bit in range(WDATA_BITS - 1, -1, -1)]
             + [f"d_addr{bit}" for bit in range(3, -1, -1)]
             + ["d_we", "d_handover", "d_fast", "d_rstn"] + ANALOG_NODES)

# Analog nodes of the outputs, from dout_status[15] and dout_core[31] down
STATUS_NODES = (["lspare1", "lspare0", "lcal_fail", "llock", "losc_en", "lbias_en",
                 "ldiv_rst_n", "ltrk_fast"]
                + [f"lstate{bit}" for bit in range(3, -1, -1)]
                + [f"mcode{bit}" for bit in range(3, -1, -1)])
CORE_NODES = (["lpfd_rst_n", "lcp_en", "lclose", "lpreset"]
              + [f"lband_n{bit}" for bit in range(5, -1, -1)]
              + [f"lnint{bit}" for bit in range(3, -1, -1)]
              + ["lswap", "lcarry"]
              + [f"lsel{bit}" for bit in range(15, -1, -1)])


def logic_lines(sources, stimulus="preroll.txt", library=CYCLES_COSIM):
    """The whole logic between the deck's nodes, from its input nodes in din order.

    sources maps each name of ANALOG_NODES to the deck node it samples.
    """
    missing = [name for name in ANALOG_NODES if name not in sources]
    if missing:
        raise ValueError(f"no deck node for {missing}")
    digital = ([f"d_s{index}" for index in range(15, -1, -1)]
               + [f"d_c{index}" for index in range(31, -1, -1)])
    lines = [
        "Aadc     [" + " ".join(sources[name] for name in ANALOG_NODES) + "]",
        "+        [" + " ".join(ANALOG_NODES) + "] adc_logic",
        ".model   adc_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)",
        "Apreroll [" + " ".join(STIMULUS_NODES) + "] preroll",
        f'.model   preroll d_source(input_file="{stimulus}")',
        "Alogic   [" + " ".join(DIN_NODES) + "]",
        "+        [" + " ".join(digital) + "] logic",
        f'.model   logic d_cosim(simulation="{library}" delay=10p)',
        "Adac     [" + " ".join(digital) + "]",
        "+        [" + " ".join(STATUS_NODES + CORE_NODES) + "] dac_logic",
        ".model   dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
    ]
    return lines

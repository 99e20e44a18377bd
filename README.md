# ORPAL fractional-N clock synthesizer

ORPAL is a fractional-N clock synthesizer IP for the network-on-chip of a switch
ASIC. It multiplies a 250 MHz reference to 2.4 to 3.9 GHz with a 4 MHz loop
bandwidth and drives a duty-cycle-corrected clock spine. A first-order 20-bit
accumulator dithers an N/N+1 divider, and the divider's quantization error is
cancelled inside an extended-range, mismatch-compensated PFD/DAC (Meninger and
Perrott, "A Fractional-N Frequency Synthesizer Architecture Utilizing a Mismatch
Compensated PFD/DAC Structure", Section II). The design is pre-layout on the
ASAP7 FinFET models at 0.7 V, as hand-written ngspice subcircuits, with the loop
logic in SystemVerilog and the measurements in Python.

## 1. Block diagram

The signal path is shown below. Every analog block is transistors, each logic
output enters the analog netlist through a kit buffer, and the logic acts on the
reference's falling edge.

```
 ref ─────────────────────────────────────────────────────────────────────────────┐
                                                                                  ▼
 ┌► vco ► clkbuf ─┬ ck_div ► divider ► delay_cell ► swap_mux ► retimer ► 2 x pfd ► 16 x cp_cell ► loop_filter ┐
 │  ▲ band        │           ▲ carry  (2 Tvco)     ▲ swap     pa, pb            ▲ sel[15:0]        ▲ preset  │
 │  │             │           │                     │                            │                  │         │
 │  └─────────────┼───────────┴──── loop logic (accumulator, gain LUT, ΣΔ, DWA, LFSR) ─────────────┘         │
 │                └ ck_out ► spine (duty corrector, not built yet)                                            │
 └──────────────────────────────────────────────── vctrl ◄───────────────────────────────────────────────────┘
```

The early phase pa leads the reference by x and the late phase pb, two VCO
cycles later, trails it by 2Tvco - x. With m of the 16 unit cells on the late
path the charge balances at x = m·Tvco/8, and the accumulator residue ε sets
m = 4 + 8ε through the ΣΔ modulator, so the divider's quantization error is
cancelled in the pump itself.

## 2. Results

The closed loop has been run on behavioural blocks with the real logic, and
every block has its own bench on transistors. The whole transistor loop has not
yet been run to a settled lock, and its rows stay open in signoff/pending with
the reason. The figures below are from the schematic at the typical corner
(tt, 0.70 V, 25 C) unless a column says otherwise; each names the command that
made it.

### 2.1 Closed loop

The behavioural loop co-simulates the real logic with ideal-model oscillator,
dividers, PFDs and cells (`make behavioural`, doc/behavioural_loop.rst).

| Figure | Value | Source |
|---|---|---|
| Frequency error at N = 15.6, last 100 reference cycles | -0.45 ppm | behavioural, `run_loop.py lock` |
| Phase wander, cancellation on / off | 10.5 / 73.5 ps rms | behavioural, `run_loop.py lock cancel_off` |
| Phase wander, code one cycle late / early | 126 / 129 ps rms | behavioural, `run_loop.py latency_plus latency_minus` |
| Swap changes at N = 9.6 with both phases low | 205 of 205 | behavioural, `run_loop.py swap` |
| Closed transistor loop at tt | not settled yet | doc/loop_bench.rst |

### 2.2 Blocks

The oscillator's tuning curves are drawn in doc/plots/tuning_curves.png.

| Block | Figure | tt | ss | ff | Command |
|---|---|---|---|---|---|
| vco | lowest and highest frequency, inner window 0.26 to 0.44 V | 1.26, 6.58 GHz | 0.72, 4.02 GHz | 2.33, 10.98 GHz | `... osc --corner C` |
| vco | worst overlap of adjacent bands | 43 % | 41 % | 46 % | same |
| vco | drift from -40 to 105 C at fixed band and vctrl | -16.2 % | -15.2 % | -17.6 % | same |
| vco | Kvco/f over the bands at tt | 27 to 32 %/V | | | same |
| clkbuf | delay osc to ck_div at 3.9 GHz | 33.1 ps | 40.4 ps | 27.1 ps | `... clkbuf --corner C` |
| divider | ratio at nint = 12, 15 + carry | 12, 16.0 | 12, 16.0 | 12, 16.0 | `signoff sim signoff/orpal.toml divider --corner C` |
| divider | div high, VCO cycles | 2.02 | 2.03 | 2.01 | same |
| delay_cell | delay at 3.9 GHz, Tvco | 1.998 | 1.999 | 1.997 | `... delay_cell --corner C` |
| retimer | skew between pa and pb | 0.10 ps | 0.11 ps | 0.11 ps | `... retimer --corner C` |
| retimer | clock to Q | 17.0 ps | 23.7 ps | 12.4 ps | same |
| swap_mux | glitch on a swap with both inputs low | 1.8 mV | 1.8 mV | 2.1 mV | `... swap_mux --corner C` |
| loop_filter | both nodes from vmid 0.2 us after preset | 1.7 mV | 2.6 mV | 1.4 mV | `... loop_filter --corner C` |
| loop_filter | preset pull-up drive | 0.92 mA | 0.59 mA | 1.46 mA | same |

## 3. Use

Two commands cover the work. Both need the tools of Section 4.

| Command | What it does |
|---|---|
| `make loop` | Builds the logic library, runs the closed transistor loop at the typical corner (about an hour) and draws doc/plots/lock_transient.png. |
| `make test` | Builds the logic library, runs the Python and logic tests, then `signoff run` on each configuration in signoff/. |

`.ci/run` installs the Python packages and calls `make test`.

## 4. Tools

The project needs ngspice 45 with OSDI and XSPICE d_cosim, Verilator (through
ngspice's vlnggen), Icarus Verilog, Python 3 with NumPy, SciPy, matplotlib and
pytest, the ASAP7 models under $PDK_ROOT, and the sign-off command `signoff`.
`signoff run signoff/orpal.toml` judges the project against the specification's
limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows are
open its last line is SIGNOFF OPEN, and signoff/pending lists every open row and
every part not built yet, with its reason.

## 5. Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the PFD/DAC and core levels |
| benches/ | one bench a block, and the closed-loop bench |
| rtl/ | loop logic and its co-simulation wrapper |
| python/orpal/ | measurements, loop bench, generators and plots |
| sim/behavioural/ | the behavioural closed loop |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| doc/ | datasheet notes, design review table, design failures, plots |
| signoff/ | sign-off configuration, the specification's limits and the pending list |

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

The table below gives the figures measured so far. Each names the run that
made it and says where it comes from.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Closed-loop frequency error at tt | not measured yet | 20 ppm | schematic, `make loop` |
| Power at tt, locked at 3.9 GHz | not measured yet | 35 mW | schematic, `make loop` |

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

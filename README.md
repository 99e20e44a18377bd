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
output enters the analog netlist through a kit cell, and the logic acts on the
reference's falling edge. The loop closes on one request: a flop on the
reference's rising edge releases the divider, which resamples the release on
its own clock, and a flop on the falling edge after it releases both PFDs.

```
 ref ─────────────────────────────────────────────────────────────────────────────┐
                                                                                  ▼
 ┌► vco ► clkbuf ─┬ ck_div ► divider ► delay_cell ► swap_mux ► retimer ► 2 x pfd ► 16 x cp_cell ► loop_filter ┐
 │  ▲ band        │           ▲ carry  (2 Tvco)     ▲ swap     pa, pb            ▲ sel[15:0]        ▲ preset  │
 │  │             │           │ release             │                            │                  │         │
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

Every figure below comes from `signoff sim signoff/orpal.toml BENCH --corner C`
on the schematics (nothing is drawn), at tt (0.70 V, 25 C), ss (0.665 V,
105 C) and ff (0.735 V, -40 C). The column Source says whether a figure comes
from a block bench on transistors, from the settling run (behavioural
oscillator and dividers around every other block on transistors), from the
ten-cycle run (the whole core on transistors) or from the sampled loop model.
Rows still open stand in signoff/pending with their reason.

### 2.1 Closed loop and model

The lock rows take the specification's two-run form (doc/settle_bench.rst,
doc/loop_bench.rst), and the model is described in doc/model.rst. The
ten-cycle run carries the whole loop logic, brought to its close request by a
pre-roll (doc/cosim.rst); the settling run carries the loop core alone. The
behavioural loop's runs with the real logic, which show the cancellation and
its latency, are given in doc/behavioural_loop.rst.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lock_typical, lock_corners: frequency error, last 100 cycles | 20 ppm | -0.68 ppm | -2.47 ppm | +2.39 ppm | settling run |
| lock_window: reference outside [pa, pb], last 100 cycles | 0 | 0 | 0 | 0 | settling run |
| model_agreement: model against the run on its starting step | 20 % | 5.0 % | 8.1 % | 3.9 % | settling run and model |
| lock_count: cycles with a wrong VCO count | 0 | 0 | 0 | 0 | ten-cycle run |
| lock_correction: charge over cells' current times phase error | 0.5 to 2 | 0.987 | 0.991 | 0.969 | ten-cycle run, whole logic |
| power: whole core in lock at 3.9 GHz | 35 mW | 3.21 mW | 2.04 mW | 5.25 mW | ten-cycle run, whole logic |
| frac_spur: worst of 28 words | -35 dBc | -50.4 dBc | -41.3 dBc | -48.8 dBc | model |
| rms_jitter: 10 kHz to 100 MHz at 3.2 GHz, estimate from device noise | 5 ps | 1.43 ps | 1.69 ps | 1.22 ps | model |
| lock_time: reset to lock, band search included | 3 us | 1.38 us | 1.62 us | 1.40 us | model, the logic's sequence |
| drift_lock: peak phase error over the -40 to 105 C sweep, tracking code held (open) | 0.25 UI | 1.13e5 UI | 1.44e5 UI | 1.95e5 UI | model |
| qn_reduction (stretch): at 20 MHz, cancellation off against on | 15 dB | 22.7 dB | 22.8 dB | 22.4 dB | model |

Every figure in the table comes from the sign-off run of a clean clone's
`.ci/run` at commit b3ac51d, on the reworked pump cell. The settling run
stopped by its rule 760, 780 and 820 ns after the close at tt, ss and ff
(doc/settle_bench.rst, Section 3), and the model counts the logic's own
sequence cycle for cycle for the lock time (doc/model.rst). The power
figure holds the core alone, without the duty corrector and spine driver,
which are not built yet. The jitter is an estimate from simulated
sensitivities and device noise, since ngspice has no periodic noise analysis
and its devices are silent in transient. The model's spur figure, agreement
measure and pump noise are still as the fourth review found them (findings
U13, U14 and U16 in doc/design_review.rst).

### 2.2 Logic

The loop's control logic (doc/logic.rst) is judged by two benches without
corners. The logic bench closes the whole logic around the sampled model at the
tt, ss and ff parameters of plant files made from the model bench's runs, and
the reset test runs the logic in Icarus. The figures below come from
`signoff sim signoff/orpal.toml logic` at commit 4893aa7.

| Row | Limit | Figure | Source |
|---|---|---|---|
| logic_bench: failed cases of the logic bench | 0 | 0 of 74 | cocotb around the model |
| logic_reset: outputs unknown after reset | 0 | 0 | Icarus |

Lock from reset with the real logic takes 1.23 to 1.59 us over N = 9.6 and
15.6, eight divider start phases and the three corners' parameters, and a
forced false lock is recognized and closed again within 0.52 us
(doc/logic.rst, Section 14). The model's lock time of Section 2.1 agrees with
it within 0.03 us at each corner. The corner crossings of the block benches are
given in doc/crossings.rst.

### 2.3 Blocks

The oscillator's tuning curves are drawn in doc/plots/tuning_curves.png. The
pump's unit cell has its bottom sources degenerated by 6 kOhm*rfac and its
steering switches as transmission gates (ORPAL design failures, 4.27 to 4.29).
Its cp_cell figures come from `signoff sim` on the schematic at commit 8dbc036,
whose testbench takes each pulse charge from a trapezoid integral (ORPAL design
failures, 4.30), the mismatch figures at commit 6aadaec, and the pfd figures at
commit b60eb7c.
The other block figures come from the runs given in the bench notes, which the
pump's rework did not touch. The oscillator has no tracking input yet. Five
design rounds of it against the plan's targets (0.15 to 0.4 % a code over the
ring's drift plus 3 % either way) are given in doc/failures.rst, 8.11 to 8.15.
The closest met the range at every corner but the least step only at tt in
band 32 (quick decks on the schematic).

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| vco | lowest and highest frequency, inner window 0.26 to 0.44 V, real clock load | 1.26, 6.60 GHz | 0.72, 4.03 GHz | 2.33, 11.05 GHz |
| vco | worst overlap of adjacent bands | 39.8 % | 36.3 % | 39.6 % |
| vco | drift from -40 to 105 C at fixed band and vctrl | -16.4 % | -15.3 % | -17.4 % |
| clkbuf | delay from the oscillator to ck_div under the divider, delay cell and retimer | 35.3 ps | 42.3 ps | 29.6 ps |
| clkbuf | supply power at 3.9 GHz | 0.020 mW | 0.017 mW | 0.023 mW |
| mismatch | unit-cell current sigma over mean, 20 seeds (limit 3 %) | 1.38 % | 1.27 % | 1.46 % |
| mismatch | path skew, worst of 20 seeds, swap held | 1.35 ps | 1.93 ps | 0.98 ps |
| cp_cell | pulsed up against down, worst over vctrl 0.25 to 0.45 V | 0.34 % | -0.39 % | 1.01 % |
| cp_cell | the same at -40 C and at 105 C | 0.61 %, 0.78 % | -0.09 %, -0.39 % | 1.01 %, 1.03 % |
| cp_cell | DAC gain, worst over vctrl | 1.0023 | 1.0015 | 1.0021 |
| cp_cell | the same at -40 C and at 105 C | 1.0017, 1.0024 | 1.0017, 1.0015 | 1.0021, 1.0027 |
| pfd | reset pulse under sixteen cells | 41.0 to 44.1 ps | 50.6 to 54.6 ps | 34.1 to 36.6 ps |
| bias | vbn over a supply of 0.665 to 0.735 V | 0.17 % | 0.26 % | 0.14 % |
| divider | ratio at nint = 12 and at 15 + carry | 12.000, 15.999 | 12.000, 15.999 | 12.000, 15.999 |
| divider | div high, VCO cycles | 2.018 | 2.024 | 2.013 |
| divider | first count over a release swept across one period | 8 to 8 | 8 to 8 | 8 to 8 |
| delay_cell | delay at 3.9 GHz, Tvco | 1.9975 | 1.9985 | 1.9969 |
| retimer | skew between pa and pb, equal loads | 0.26 ps | 0.24 ps | 0.29 ps |
| retimer | rising clock to Q | 11.8 ps | 15.8 ps | 8.8 ps |
| swap_mux | glitch on a swap with both inputs low | 1.8 mV | 1.9 mV | 2.1 mV |
| loop_filter | both nodes from vmid 0.2 us after preset | 1.40 mV | 2.16 mV | 1.23 mV |
| loop_filter | preset pull-up drive | 0.97 mA | 0.63 mA | 1.50 mA |
| vctrl_monitor | worst trip error | 0.72 mV | 0.62 mV | 0.97 mV |

## 3. Use

The commands below cover the work. All need the tools of Section 4.

| Command | What it does |
|---|---|
| `make test` | Builds the logic libraries, runs the Python and logic tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending (about 236 CPU minutes and 59 minutes of wall time on 8 cores at commit b3ac51d, most of it the ff settling run). |
| `make loop` | Runs the settling run and the ten-cycle run at tt and draws doc/plots/lock_transient.png from the settling run (about 50 CPU minutes at commit b3ac51d). |
| `make loop-whole` | Runs the whole transistor loop at tt until settled plus 100 cycles (about 80 minutes of CPU). |
| `make loop-swap` | Runs the settling run at N = 9.6 with swapping. |
| `make behavioural` | Runs the behavioural loop with the real logic. |
| `make logic-test` | Runs the logic's known-answer, unit, reset and co-simulation tests. |
| `make logic-bench` | Runs the cocotb logic bench around the model (about 2 CPU minutes). |
| `make logic-plant` | Runs the model bench at tt, ss and ff and writes the logic bench's plant files in tests/cases/. |
| `make cosim-logic` | Builds the whole logic's co-simulation library for ngspice. |
| `make cosim-cycles` | Builds the ten-cycle run's library: the whole logic with its pre-roll clock (doc/cosim.rst). |
| `make crossings` | Runs each block bench at the corner crossings and writes doc/crossings.rst (outside CI). |

`.ci/run` installs the packages that the build uses and calls `make test`.

## 4. Tools

The project needs ngspice 45 with OSDI and XSPICE d_cosim, Verilator (through
ngspice's vlnggen), Icarus Verilog, Python 3 with NumPy, SciPy, matplotlib,
pytest and cocotb 2.1, the ASAP7 models under $PDK_ROOT, and the sign-off command `signoff`.
`signoff run signoff/orpal.toml` judges the project against the specification's
limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows are
open its last line is SIGNOFF OPEN, and signoff/pending lists every open row and
every part not built yet, with its reason.

## 5. Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the PFD/DAC, loop and core levels |
| benches/ | one bench a block, the settling, ten-cycle, model and mismatch benches, and the settling run's behavioural dividers |
| rtl/ | loop logic, control logic and their co-simulation wrappers |
| python/orpal/ | measurements, bench drivers, the loop model, generators and plots |
| sim/behavioural/ | the behavioural closed loop |
| tests/ | pytest cases with their inputs in tests/cases/, the cocotb logic bench in tests/logic/ and the planted faults in tests/faults/ |
| doc/ | bench notes, model, design review table, design failures, plots |
| signoff/ | sign-off configuration, the specification's limits and the pending list |

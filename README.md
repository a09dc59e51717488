# WHARF

WHARF is a second-order, 1-bit continuous-time delta-sigma modulator on SKY130 for the sensor and audio ADC of a microcontroller. It runs from a 2.048 MHz clock, resolves a 16 kHz band (OSR 64) and has a full scale of ±1.0 V differential on a 1.8 V supply. Its feedback DAC gives a smooth bump of current whose area is set by ratios (a ramp crossing two fractions of vref) and whose current is close to zero at both clock edges that move it, so the edge jitter of an on-chip RC-oscillator clock moves little charge. An R·C tuning loop (rc_tune) sets 4-bit capacitor banks in both integrators at start-up.

## 1. Block diagram

The signal path is shown below.

    vinp ─┬─ integrator1 ──── integrator2 ──► comparator ──► dout
    vinn ─┘   ▲   ▲ T-network   ▲               ▲ clk      │ d, db
              │   └─────────────┘ (resonator)   │          │
              │ sum1p/n            ▲ sum2p/n     │          │
              └──────────── shaped_dac ◄─────────┴── clk ◄──┘
    bias: beta multiplier with start-up, I_ref = vref/R_ref, period reference I_f, tuning comparison
    rc_tune (SystemVerilog): en, clk, tune ──► code[3:0] to C1, C2 and the comparison, ready

## 2. Results

The table below gives the figures of the first complete transistor-level cut. Every figure is from the schematic (no layout is drawn yet), at the typical corner (tt, 1.8 V, 27 C), and names the bench run that made it: `signoff sim signoff/wharf.toml BENCH --corner tt` on 2026-12-21. The full set of corners and mismatch runs is made by `make test`, and signoff/pending lists every row that is not met yet.

| Row | Limit | Figure | Run | View |
|---|---|---|---|---|
| +0.25 FS decode error | ±0.015 FS | +0.0109 FS (decoded 0.2609 FS) | modulator_typ | schematic |
| Supply current | ≤ 90 uA | 97.2 uA (not met) | modulator_typ | schematic |
| Tuned code at tt | | 4 of 15, ready 73.0 periods after en | modulator_typ | schematic |
| CPU per clock period | ≤ 1 s | 3.44 s (not met) | modulator_typ, ngspice's own accounting | schematic |
| DAC edge current | ≤ 4% | 16.1% (not met) | dac_edge | schematic |
| DAC pulse area against I_ref·T/2 | | +4.0% | dac_edge | schematic |
| Integrator loop margin (smallest) | ≥ 45° | 57.2° | stability | schematic |
| Comparator decision errors (±1 mV and large inputs) | | 0 | comparator_tran | schematic |
| rc_tune through d_cosim, two targets | | both found, ready after 73.0 periods | tune_cosim | logic in Icarus |

The input-noise estimate, the start-up time and the model rows are not met or not built yet, as signoff/pending says. `make test` on a clean clone with an empty HOME took 59 minutes on 8 cores on 2026-12-21 and ended SIGNOFF OPEN, with typ_dc_accuracy the one row met (+0.0109 FS at tt).

## 3. Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make typ` | netlists the cells, builds rc_tune for Icarus and runs the whole modulator at the typical corner |
| `make test` | netlists, builds, runs the Tcl unit tests and then `signoff run signoff/wharf.toml` |

`make coeffs` prints the loop coefficients and components of both NTFs, and `make unit` runs the Tcl unit tests alone. What is not met or not built yet is listed in signoff/pending, which CI prints.

## 4. Tools

The project needs the tools below on the PATH, and the sky130A kit under $PDK_ROOT.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with d_cosim for the logic |
| xschem | netlists of the schematics |
| Icarus Verilog 13 | rc_tune inside ngspice |
| tclsh 8.6 | scripts and unit tests |
| GNU make | the targets above |

## 5. Files

| Path | Contents |
|---|---|
| xschem/ | the five leaf cells, the top cell wharf and their symbols |
| rtl/ | rc_tune |
| benches/ | ngspice testbenches |
| scripts/ | loop mapping, decoder and netlist helpers, in Tcl |
| tests/ | Tcl unit tests and their cases |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design notes |

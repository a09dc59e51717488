# WHARF

WHARF is a second-order, 1-bit continuous-time delta-sigma modulator on SKY130 for the sensor and audio ADC of a microcontroller. It runs from a 2.048 MHz clock, resolves a 16 kHz band (OSR 64) and has a full scale of ±1.0 V differential on a 1.8 V supply. Its feedback DAC gives a smooth bump of current whose area is set by ratios and whose current is close to zero at both clock edges that move it, so the edge jitter of an on-chip RC-oscillator clock moves little charge.

## 1. Design

At every falling clock edge a ramp capacitor is reset and then charged by a copy of I_ref = vref/R_ref, where R_ref is made of the input resistors' res_high_po unit. Three capacitively coupled copies of the ramp are refreshed at the end of the reset. For each output pair of the DAC, a stack of two NMOS steering pairs on one tail compares two of the copies with the levels of a resistor string: the lower pair turns the tail on when the ramp passes V1 (a quarter of the tuned ramp), and the upper pair turns it off at V2 (three quarters). The bump I_b·s1·(1 - s2) therefore carries no current at either switching edge, and the nodes that move with the ramp at the edges drain into dumps, not into the output. The data switches steer the stack to one summing node or the other, and the outputs are dumped into vref while the ramp resets. Constant PMOS sources of half the mean sink current hold the summing nodes' common mode at vref.

The tuning logic rc_tune sets an 8-bit bank of the ramp capacitor (208 fixed units) so that a third copy of the ramp reaches the top of the same string at the falling edge, where a tuning comparator samples it on strobed periods only. The crossings then fall at a quarter and three quarters of the tuned ramp, so the pulse area is I_b times half the tuned ramp time, whatever the string current, the coupling attenuation or the clock's duty, and the full scale follows R_in/R_ref. The upper four bits of the code set 4-bit banks in C1 and C2, offset by half a step, and are latched when ready rises. After ready, rc_tune keeps tracking with a strobe every 64 periods.

The signal path is shown below.

    vinp ─┬─ integrator1 ──── integrator2 ──► comparator ──► dout
    vinn ─┘   ▲   ▲ T-network   ▲               ▲ clk      │ d, db
              │   └─────────────┘ (resonator)   │          │
              │ sum1p/n            ▲ sum2p/n     │          │
              └──────────── shaped_dac ◄─────────┴── clk ◄──┘
                              │ tune ▲ ramp_code, strobe
    bias: beta multiplier with start-up, I_ref = vref / R_ref and its copies, ramp source
    rc_tune (SystemVerilog): clk, en, tune ──► ramp_code[7:0], loop_code[3:0] to C1 and C2, strobe, ready

The top cell and its leaves have the following ports.

| Cell | Ports |
|---|---|
| wharf | vdd vss vinp vinn vref clk dout tune strobe ramp_code7..0 loop_code3..0 |
| integrator1 | vdd vss vinp vinn sump sumn voutp voutn rgp rgn vref ibias iref code0..3 |
| integrator2 | vdd vss vinp vinn sump sumn voutp voutn vref ibias iref code0..3 |
| comparator | vdd vss inp inn clk d db |
| shaped_dac | vdd vss clk d db vref iref iramp ramp_code7..0 strobe tune out1p out1n out2p out2n |
| bias | vdd vss vref ibias1 ibias2 iref1 iref2 irefd iramp |
| rc_tune | clk en tune ramp_code[7:0] loop_code[3:0] strobe ready |

rc_tune is logic that runs in Icarus through d_cosim in every whole-modulator run, so wharf exposes its nets. en goes to rc_tune only, and must rise after the supply is within its range. The inputs must be driven at a common mode of vref (0.9 V), at which every result is measured. At a 0.8 V common mode the DAC edge current fails at tt. The bias has no enable and no clocked part: every current starts with the supply.

## 2. Results

The table below gives each transistor row at the three sign-off corners. Every figure is from the schematic (no layout is drawn yet) and comes from the sign-off run of `.ci/run` on a clean clone of commit a03fa5d on 2026-12-22 (build/signoff/wharf/spec/values.csv of that run), with three fixed-seed mismatch samples where the row takes them. signoff/pending lists every row that is not met.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| +0.25 FS decode error | ±0.015 FS | +0.0111 FS | | | modulator_typ |
| Supply current | ≤ 90 uA | 89.7 uA (vref 0.11 uA) | | | modulator_typ |
| Offset, 3 samples | ±0.02 FS | +0.003 to +0.007 FS | +0.002 to +0.005 FS | +0.003 to +0.006 FS | modulator_dc |
| Gain error, 3 samples | ±4% | +1.9% to +8.4% (not met) | -1.1% to -1.4% | +5.4% to +18.0% (not met) | modulator_dc |
| DAC edge current, the DAC block's first 8 edges | ≤ 4% | 3.52% | 3.24% | 3.74% | dac_edge |
| Input noise (estimate) | ≤ 40 uV | 117 uV (not met) | 99 uV (not met) | 119 uV (not met) | frontend_noise |
| Smallest loop phase margin | ≥ 45° | 48.7° | 62.7° | 49.2° | stability |
| Bias start-up to 2% | ≤ 30 us | 1.7 us | 3.1 us | 0.8 us | startup |
| rc_tune bench failures, reset unknowns | 0, 0 | 0, 0 | | | tune_logic |

On the schematic the DAC edge current row fails in the whole modulator at tt and ff_hot, and at 1.98 V with typical and slow transistors, where the V2 output device conducts backwards into the summing node at the end edge (design notes, section 9). The supply current counts wharf's vdd and vref current and leaves out rc_tune, which runs in Icarus and in no transistor run.

Raising the string current to 3.4 uA lowered the tt noise figure from 144 uV to 117 uV (design notes 7.25). The gain error follows the tuned code, which scatters by up to 25 codes between runs (tt codes 63 to 87): see design notes 7.28. Tuned ramp codes were 71 at tt (modulator_typ), 36 to 43 at ss_cold and 128 to 161 at ff_hot (modulator_dc), and ready rises 20.76 us after the supply ramp starts (about 40 periods after en).

The whole modulator costs 0.251 s of analysis time per clock period on a 50-period run of modulator_typ at tt on the 8-core development host, where the first cut's modulator_typ took 1.159 s (57.9 s for 50 periods, with the first cut's options) and 0.315 s with `.option xtrtol=7 bypass=1 klu`: a ratio of 0.22 to the first cut, inside the quarter that the CPU budget of WHARF architecture, section 4, asks for, though the absolute 0.251 s is above that section's 0.23 s, which was measured against 0.92 s for the first cut on a less loaded host. The 340-period modulator_typ reports 0.22 s to 0.29 s per period depending on the host's load. The clean-clone CI run above took 6 min 26 s of wall time and 2308 s of CPU (38.5 CPU-min, user plus system, from `/usr/bin/time -v`) on the same 8-core host; later clean-clone runs of 14c5767 and 7a86521, which changed only tests and documents, took 8 min 20 s and 2706 s, and 8 min 18 s and 2805 s (46.8 CPU-min), on the same host; the spread between runs was not traced to its cause. A clean-clone run of cd92eac, whose dac_edge also prints OTA1's charge loss and the reset and sampling skew (design notes 7.29), gave the same row values in 6 min 05 s and 2168 s of CPU. All are inside the 56 CPU-min of the CPU budget in WHARF architecture, section 4; at 4 times slower on 2 cores the largest is about 94 minutes, inside CI's 120 minutes.

## 3. Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make typ` | netlists the cells, builds rc_tune for Icarus and runs the whole modulator at the typical corner |
| `make test` | netlists, builds, runs the Tcl unit tests and then `signoff run signoff/wharf.toml` |

`make coeffs` prints the loop coefficients, `make unit` runs the Tcl unit tests alone, `make tune-logic` runs rc_tune's self-checking bench and reset test in Icarus, and `make crossings` runs the block benches at the crossings of the specification's ranges (outside CI, see the design notes). The integrator_ac and comparator_tran benches have no row and run in `make crossings` only. What is not met or not built yet is listed in signoff/pending, which CI prints.

## 4. Tools

The project needs the tools below on the PATH, and the sky130A kit under $PDK_ROOT.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with d_cosim for the logic |
| xschem | netlists of the schematics |
| Icarus Verilog 13 | rc_tune inside ngspice, and its own bench |
| tclsh 8.6 | scripts and unit tests |
| GNU make | the targets above |

## 5. Files

| Path | Contents |
|---|---|
| xschem/ | the five leaf cells, the top cell wharf and their symbols |
| rtl/ | rc_tune |
| tb/ | rc_tune's self-checking bench and reset test |
| benches/ | ngspice testbenches and the shared stimulus of the modulator decks |
| scripts/ | loop mapping, decoder, worst-of pick and netlist helper, in Tcl |
| tests/ | Tcl unit tests, and the planted fault under tests/faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| crossings/ | configuration of the crossing runs, outside CI |
| doc/ | design review and design notes |

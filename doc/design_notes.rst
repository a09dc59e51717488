===================
WHARF design notes
===================

1. Purpose
==========

Each design failure met while building WHARF is kept here with its cause and its fix, so that the same mistake is not made twice. Failures of the tools are kept too where they shaped the design or its benches.

2. Loop and scripts
===================

2.1 Error-feedback loop gave -19 dB
-----------------------------------

The sampled 1-bit loop that checks the quantization-limited SNDR first read -19 dB. The error-feedback recursion subtracted the NTF's tail where it must add it, so the loop shaped the error with 1 - (NTF - 1) instead of NTF. The recursion now forms y = u + h1·e[n-1] + h2·e[n-2] with e = v - y, and the test of a known tone in white noise checks the SNDR routine on its own.

2.2 NTF mapping has two solutions for an NRZ pulse
--------------------------------------------------

For the NRZ pulse over [T/2, 3T/2] the three matching equations are bilinear in b2 and tz and have two exact solutions, (b2, tz) and their swap. The Newton solver starts from fixed values and always returns the same one. Both give the target response to 1e-12, and the printed set is the one the comparison loop uses.

3. Integrators
==============

3.1 Common-mode feedback through a mirror had 14° to 23° of margin
------------------------------------------------------------------

The first CMFB fed the first-stage loads through a PMOS diode mirror, which put a pole near 2 MHz inside the common-mode loop. A current-steering pair now injects into the first-stage outputs and the loads stay on a fixed bias, which gives more than 70° at every corner.

3.2 CMFB steering range was too small for load mismatch
-------------------------------------------------------

The steering pair can move each output by only a quarter of its current, and a 10% ratio error in the fixed loads drove the outputs to a rail. The steering current is 1 uA and the load-bias ratio was set by simulation so that the pair works near its centre.

3.3 Second stage too wide at ff_hot
-----------------------------------

With W/L = 80 in the second stage the first-stage outputs rose to 1.78 V at ff_hot, the loads left saturation and the gain fell to 44 dB. The second stage is now W/L = 20 in integrator1 and 10 in integrator2.

3.4 Compensation resistor crossed over twice
--------------------------------------------

A 60 kOhm zero-nulling resistor raised the high-frequency loop gain above 1, which crossed again at 49 MHz with -26° of margin. 30 kOhm with 0.85 pF fixes it, and the stability bench prints the high-frequency peak of each loop gain.

3.5 Idle bank units shunted Rz in integrator2
---------------------------------------------

With Rz on the output side, the idle capacitor units hung on the Rz node and Rz read 120 kOhm. Rz now sits on the summing-node side and the bank switches are on the Rz/C2 node, which moves by at most 0.15 V.

3.6 Integrator banks follow the eight-bit ramp bank
---------------------------------------------------

The ramp capacitor is 208 fixed units and an 8-bit bank, and C1 and C2 take its upper four bits. Each integrator capacitor is 13 fixed units, one half unit and a 1, 2, 4, 8 bank, so C = unit·(13.5 + loop_code) follows the ramp with a residue centred on zero. The units are 347 fF (12.99 um square) in C1 and 90.2 fF (6.528 um square) in C2, which give 7.296 pF and 1.894 pF at the 21 units that the ramp bank holds at tt. Each half unit keeps the unit's L and takes the W that halves its capacitance, because halving the area alone leaves its perimeter term high. The kit trims 25 nm from every MIM edge, so the simulated units are about 0.5% small.

3.7 Integrator2 margin at loop code 0
-------------------------------------

With the smaller fixed part, C2 at loop code 0 is 1.22 pF where the first cut had 1.42 pF, and integrator2's differential loop read 37° at tt in the stability bench. A larger Miller capacitor made it worse (21°), and a smaller one (0.4 pF, 14 um square) gives 48.7° at tt, 62.7° as the smallest of all loops at ss_cold and 50.3° at ff_hot. At tt and ff_hot that loop crosses unity near 14 kHz at code 0, far below the other loops' 3 MHz to 7 MHz, which points at a low loop gain at the bench's operating point rather than at the OTA's crossover; it has not been traced further.

4. Comparator
=============

4.1 d came out inverted
-----------------------

The retiming flip-flop's slave passed the master's inverted node. The output drivers were swapped so that d follows the SR latch.

4.2 SR latch loading gave 2 mV of hysteresis
--------------------------------------------

A NAND latch hung on the StrongARM outputs loaded them according to the held state and favoured the previous decision. Inverter buffers now isolate a NOR latch.

4.3 A strong tail flipped small decisions
-----------------------------------------

With a W = 2, L = 0.15 tail the input-pair drains fell in 0.5 ns, and their gate-source coupling outweighed 1 mV to 2 mV of signal. The tail is now weak (W = 0.6, L = 0.5). The note of the first cut named no run for this. comparator_tran, run at slow and cold and with fast transistors and high passives (``signoff sim crossings/wharf_crossings.toml comparator_tran`` on commit 710d3a7, 2026-12-22), made no wrong decision (decision_errors = 0) over its sequence, whose smallest input at a sampling edge was 0.78 mV and 0.74 mV, and no d change outside the window after the falling edge.

4.4 Simulator tolerance moved the threshold
-------------------------------------------

Trapezoidal integration rang at the regeneration edge and reltol = 1e-3 moved the decision threshold by several mV. The comparator bench runs with gear and reltol = 1e-4.

4.5 SR latch flipped by the retiming master
-------------------------------------------

In the whole modulator some DAC pulses carried almost no charge, and +0.25 FS decoded to 0.377 FS. The data changed about 1 ns after the rising edge and again at the falling edge, so the DAC switched polarity in the middle of its pulse. Node waveforms of a whole-modulator run showed the SR latch output falling from 1.8 V to 0.13 V at the rising clock edge while both StrongARM outputs were still precharged. The retiming master's pass gate hung directly on the latch node, and the gate kick and charge sharing as it opened flipped the weakly held NOR latch. Two inverters now buffer the latch output into the master. The StrongARM tail and precharge devices also take an evaluation clock two inverters after the retiming clock, so the slave is closed before a decision starts. Moving the evaluation clock alone did not cure the flip, which is how the latch was found. The comparator bench drove its inputs through 10 kOhm with only the comparator on the clock, and it never showed the flip.

4.6 Retiming register without keepers
-------------------------------------

The fix of 4.5 did not cure the flip, and the cause named there was wrong: a fine-step run of the first cut's comparator (5 ps to 10 ps steps) moves no held node by more than 27 mV at either clock edge. The whole-modulator runs crossed each rising edge in one time step of 0.25 ns to 0.8 ns, because the comparator's nodes hold less charge (2 fC to 10 fC) than the truncation-error control examines. Inside that step the slave closed and the new decision reached the master, 0.5 ns to 0.8 ns later, and Newton could settle the SR latch or a keeper loop in its other state, so d moved. The master now opens on a copy of the clock delayed by about 3 ns through a 52 kOhm poly resistor and a 78 fF MIM capacitor, and it closes at the falling edge. Master and slave hold their node dynamically on 12 fF for at most half a period (60 mV of droop at ff_hot). The StrongARM still evaluates at the rising edge and precharges 3 ns after the falling edge, once the master has closed. No latch loop is left between the SR latch and d, which stays at 55 transistors. Whole-modulator runs with the project's options, with Gear integration and with the first cut's options show no d change outside the window at tt, ss_cold and ff_hot, where the first cut gave up to 180 with Gear. The comparator bench drives the comparator from the real integrator2 and loads it with the real DAC; it prints d_window_errors.

5. Tuning logic
===============

5.1 Reset without an event leaves the outputs unknown
-----------------------------------------------------

rc_tune resets asynchronously on the falling edge of en, so in Icarus an en that starts low with no transition left the outputs unknown until the first falling clock edge (244 ns into a co-simulation). The reset is now the AND of en with the synchroniser, so the outputs take their reset values at time 0 in co-simulation too. The reset test drives en low across one clock edge from time 0 and again in the middle of the search.

5.2 Tracking by single up and down decisions dithers
----------------------------------------------------

A tuning comparator that is deterministic at the searched code gives the same decision at every strobe, so tracking that steps up after four decisions of one kind and down after four of the other would move the code by one step every 512 periods, a tone at 4 kHz. The tracking strobes therefore alternate between the current code and a one-ramp trial one step above it. A down decision needs the current code's ramp to fall short, and an up decision needs the trial's ramp to pass, so at a steady R·C neither comes and the code holds still. The trial ramp changes that one pulse's area by about 0.4%, once in 128 periods. The self-checking bench of rc_tune holds the code still for at least 24 strobes at every steady R·C and catches a tracker that steps on single decisions.

6. Simulation cost
==================

6.1 The whole modulator runs far slower than planned
----------------------------------------------------

The first whole-modulator runs at tt took about 7 s of CPU per clock period against a limit of 1 s. About 175 time points per period are needed around the comparator and DAC edges, each costing about 4 Newton iterations of 2 ms for 381 transistors. Any XSPICE bridge in the deck, even one whose input never moves and is tied to nothing else, doubles the time points near the clock edges and triples the rejected steps, and the co-simulated logic needs such bridges. A 1 ns maximum step, a smooth clock without breakpoints and a larger itl4 did not help. The whole-modulator benches now run with reltol = 3e-3 and a 50 ns maximum step, which halves the cost. modulator_typ then reads 3.44 s per period at tt, so the limit is still missed and stays in the pending list. The cause was found later from ngspice's source (the analysis set-up in cktdojob.c): whenever a deck holds any XSPICE card, ngspice lowers trtol from 7 to 1 unless the variable xtrtol says otherwise, and ngspice prints "Reducing trtol to 1 for xspice 'A' devices" in the log. With `.option xtrtol=7` a deck with one static bridge takes the same time points as one without, and one modulator_typ run at tt took 1.32 s per period and still met typ_dc_accuracy (-0.0103 FS, tuned code 6 instead of 4). Every transient deck now sets ``.option xtrtol=7 bypass=1 klu`` (section 6.2).

6.2 Measured saving of the simulation options
---------------------------------------------

The first cut's modulator_typ, cut to 50 periods, took 57.9 s of analysis time at tt on the 8-core development host (1.159 s per period; `signoff sim` of that deck on 2026-12-22). With ``.option xtrtol=7 bypass=1 klu`` the same deck took 15.7 s (0.315 s per period), with 3520 accepted time points against 7482. The revised whole modulator is budgeted at a quarter of the first cut's figure on the same host, 0.29 s per period; its figure is in the README with the run that made it.

7. Shaped DAC and bias
======================

7.1 Stacked steering pairs need more than 0.9 V
-----------------------------------------------

The plan's stack of two NMOS pairs on one tail put the pairs' sources 0.45 V apart above a 0.6 V tail, so the bump branch needed at least 1.15 V while the summing nodes sit at 0.9 V. A PMOS pair that turns on at V1 and an NMOS pair that turns off at V2, each with its own tail, replace the stack. Each pair compares in its own capacitively coupled copy of the ramp, refreshed while the ramp is at zero.

7.2 An upper pair used as a switch injected its channel charge
--------------------------------------------------------------

Driven into strong inversion, the upper pair of an early stack injected C·dV/dt of 0.3 uA to 0.5 uA into the output. Parallel pairs, each set by its own tail, removed it.

7.3 Replica dummy gates made the ramp fast
------------------------------------------

Dummy pair gates on the replica sat in strong inversion and gave the replica far more capacitance than the ramp node had, so the ramp ran fast. They were removed, which leaves the coupled-gate load of the ramp without a copy on the replica (see 7.7).

7.4 Mirror errors of 10%
------------------------

A narrow reference device and tails in triode gave a 10% mirror error. Unit devices (W/L = 12/4 for PMOS and 8/4 for NMOS, 1 uA each) bring the residual mismatch to 0.6% to 1%.

7.5 Divider taps sagged when the reference plates stepped
---------------------------------------------------------

Stepping the reference plates pulled the V1 and V2 taps down and moved the tail nodes. The decoupling went from 2 pF to 10 pF, which leaves a sag worth about 0.4% of the area.

7.6 Period reference does not settle at ss_cold
-----------------------------------------------

The weak-inversion period OTA has a linear range of a few tens of mV and slews, and its preset scales with I_ref while the I_f it must reach scales with C·f, so the preset misses by 20% to 25% across the corners. At ss_cold the loop has not settled after 45 us, and at tt the bias start-up takes 32.1 us against 30 us. A second attempt let the replica integrate I_f/2 on three C_r units so that it ends at vref/3, which plain switches pass at 1.62 V and -40 C, compared it with a tap of R_ref at vref/3, raised the OTA tails to 26 nA (100 nA more until ready) and widened the hold switch. That attempt settled at ss_cold and started up in 24.1 us at tt, but its larger native data switches raised the edge current to 41.6% and the area error to +7.9% at tt, so the first cut was kept in the project for now. The row stays open in the pending list.

7.7 Edge current and pulse area
-------------------------------

The first cut measures 16.1% edge current (output 2 source side) and +4.0% pulse area at tt. The p tail node follows the ramp while its ramp-side device conducts at the start of each pulse, and the n tail does the same at the end, so their C·dV/dt lands on the edges, and the 1% mismatch between the P and N currents flows at every edge. The area error comes from the coupled-gate load on the ramp node, which the replica does not copy. Ramp-to-tail compensation capacitors were tried and removed, because the ramp reset yanked the tail nodes through them. These rows stay open in the pending list.

7.8 Noise of the bias chain
---------------------------

The noise estimate reads 78 uV at tt against 40 uV. 1/f noise of the I_b bias chain dominates, and both tails are steered into a node that feeds the p summing node even while the DAC is off, so their noise reaches integrator 1 all the time. The row stays open in the pending list.

7.9 Three attempts at the edge current
--------------------------------------

The edge current of the DAC (the specification's limit is 4% of the pulse peak at each switching edge) was attempted three times.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Attempt
     - Circuit
     - Edge current (dac_edge, schematic)
   * - 1
     - First cut: a PMOS pair at V1 and an NMOS pair at V2, each on its own tail, the bump as the difference of a P and an N current, a period reference with a replica capacitor.
     - 16.1% at tt, 189% at ss_cold (first session's runs)
   * - 2
     - First cut with the replica ending at vref/3 and native source switches.
     - 41.6% at tt (first session's runs)
   * - 3
     - Ramp on a tuned 8-bit bank, coupled copies, stacked NMOS pairs (V1 below, V2 above) on one tail for each output pair, dump into vref, sink-only with constant common-mode sources.
     - see the README's results table

Attempts 1 and 2 were kept in the first session's notes (7.6, 7.7). Attempt 3 is the present design.

7.10 Why the pairs are stacked
------------------------------

A pair whose output device has a fixed gate gives a current into the output that rises with the ramp, whether it is a PMOS pair at V1 or an NMOS pair at V2. A bump on one output needs a falling term as well, which is either a device gated by the ramp conducting into the output at one edge (its tail then moves with the ramp, 50 nA at 30 fF) or the difference of two currents at an edge (a P/N servo). The stack I_b·s1·(1 - s2) avoids both: at the start edge the V1 pair sends the tail to its dump through the fixed-gate device, and at the end edge the V2 pair does, while the moving nodes discharge into the dumps. The cost is headroom. The V1 pair's tail follows the ramp copy by att·(V2 - V1) = 0.43 V during the pulse, so from a 0.9 V summing node only about 0.13 V is left for the tail's degeneration. The sink alone therefore carries the bump (8.7 uA peak for b1), and constant PMOS sources of half the mean sink current (2.2 uA, 0.5 V degeneration) hold the summing nodes' common mode at vref. A source stack from vdd would have 0.72 V at ss_cold, which does not fit. The sink's small degeneration costs noise, which the noise estimate carries.

7.11 Reset too short
--------------------

The first prototype's reset pulse lasted about 1.5 ns and the ramp fell only to 0.43 V. A slower middle stage (L = 2 um with a 6 x 6 um MIM load) stretched the reset to about 4 ns, and the 8 um reset switch discharges 4.5 pF in under 2 ns.

7.12 Refresh during the high clock phase
----------------------------------------

The refresh gate took the wrong polarity of a delay stage, so the copies were tied to their levels for the whole high half of the clock and the ramp slowed by a third from mid-period. The refresh now takes the second half of the reset only, from a delay of n2, and the ramp is linear to within 1% over the period in dac_edge.

7.13 Tuning comparator: three faults
------------------------------------

Three faults of the tuning comparator were met, each in a prototype bench.

- A strong tail (2 um, L = 0.15) pulled both inputs, at 1.3 V, into triode within picoseconds, and the decision fell to node asymmetry. A weak tail (0.6 / 0.5) with 4 / 1 inputs decides ±3 mV correctly at all three corners.
- A NAND latch loaded the two StrongARM outputs according to its state, which gave an offset of more than 100 mV towards the previous decision. Inverter buffers now give both outputs equal loads into a NOR latch.
- At the start of the precharge, the output that had stayed high dipped through the cross-coupled device and reset the latch, so tune lasted only until the next rising edge and the search cleared every bit (code 0). The buffers are now NOR gates with ctb, so both latch inputs are held low outside the evaluation. modulator_typ tunes to code 127 to 130 at tt since.

7.14 Tuning range over the corners
----------------------------------

At one code the ramp's end moved from 0.65 (ss_cold) to 1.34 (ff_hot) of its tt value, a span of 2.08, where the plan assumed 0.72 to 1.35 (1.875). The fixed part is 208 units (13 units of 16) with a unit of 12.6 fF, so the bank spans 208 to 463 units (2.23), each step at most 0.48% of the tuned value, with the tt code near the middle of the span that the corners need.

7.15 Tuning against the string
------------------------------

The ramp copies see the ramp through an attenuation of about 0.96 that depends on the gate capacitance. The tuning comparator therefore compares its own copy of the ramp (g3) with the string's top, 36 units above the copy's refresh level, and the pairs compare their copies with 9 and 27 units of the same string. With equal attenuation the crossings fall at a quarter and three quarters of the tuned ramp, and the string current and the attenuation drop out of the pulse area, which is I_b times half the tuned ramp time. vref enters only through I_ref. The string carries 3.4 uA through 6.25 kOhm units, so the ramp ends near 0.85 V and the crossings keep about 0.2 V from their pairs' thresholds at both edges.

7.16 String settling at ss_cold
-------------------------------

With 3.2 pF on the string's top and 1 uA through 25 kOhm units, the string settled with a time constant of several microseconds, its top was still rising during the search at ss_cold, and the search ended at code 112 where about 50 was right. Smaller decoupling alone was not enough once the tuning comparator's threshold input needed its own 3.2 pF (7.26), because a 1 uA string takes over 4 us just to charge it. The string now carries 3.4 uA through units a quarter as long, with 0.45 pF on the top and 0.2 pF on the other taps, and its top settles within about 8 us of the supply at tt.

7.17 Dump into vdd left the output node high
---------------------------------------------

The first dump switch pulled the stack's output node to about vdd - VT, 0.15 V above the summing node, and the release poured that charge into the integrator. The dump now goes into vref, so the node stays at the summing node's level. The reset's spike and the leakage that reach vref average well under 1 uA.

7.18 Common-mode source gate kicked at every edge
-------------------------------------------------

The gate line of the common-mode sources moved by 30 mV at each dump through the sources' drain overlap and recovered over hundreds of nanoseconds, which read as 1.5% on the idle b2 outputs. A 1.8 pF MIM from vdd holds it.

7.19 Trapezoidal ringing in the edge figure
-------------------------------------------

The ammeter currents in dac_edge alternated by ±1.5 uA from one time point to the next after each edge, the trapezoidal rule's ringing on a capacitive node, and the averages over the edge windows carried it. dac_edge runs with Gear integration and a 1 ns maximum step.

7.20 Window after the dump release
----------------------------------

The dump is released 9 ns (tt) to 14 ns (ss_cold) after the falling edge. For 30 to 40 ns after that the output current still carries the recharge of the stack's inner node between the pairs, about 3 fC, which moves with the release and not with the ramp. The window after the release starts 30 ns after the edge, the window before the end edge ends 2 ns before it, both 10 ns long, and the charge from the edge to the start of the later window is printed per edge (charge_out*_fc).

7.21 Reference loop margin
--------------------------

The reference amplifier's output pole (COA, about 2.5 pF) and the pole at fb (R_ref of 225 kOhm against the 0.34 pF gate of MA1) both fell near 1.5 MHz, which left 43° to 50° of margin. A res_high_po of 28.8 kOhm (RZA) in series with COA places a zero near 2.2 MHz that cancels most of the fb pole, which gives 72° to 81° over the corners with 22 dB to 24 dB of gain margin (stability bench).

7.22 Ramp source filter slowed the start-up
-------------------------------------------

The ramp source's gate filter (0.5 MOhm and 3.9 pF behind a 0.58 MOhm diode) had a time constant of about 4 us, so no bias current reached 0.2% before the first tuning trial. The filter capacitor is now 0.8 pF (a pole near 400 kHz), and startup reports the 0.2% time and its margin to the first trial for both supply ramps.

7.23 Headroom of the b1 stack at ss_cold
----------------------------------------

The stack was read at ss_cold (1.62 V, -40 C) in the middle of a pulse and at the V2 crossing, from dac_edge at that corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Element (from the summing node down)
     - Flat top (V)
     - At the V2 crossing (V)
     - Needed (V)
   * - Summing node
     - 0.826
     - 0.816
     - 0.9 nominal, dips while the pulse flows
   * - Data switch drop (summing node to y1)
     - 0.033
     - 0.018
     - as small as it gets
   * - V2 output device, y1 to x1
     - 0.080
     - 0.058
     - about 0.08 in weak inversion at -40 C
   * - V1 pair, x1 to tail (the tail follows the ramp copy)
     - 0.352
     - 0.195
     - about 0.08
   * - Tail, which swings 0.19 V to 0.55 V during the pulse
     - 0.360
     - 0.545
     - at least 0.19 at the start for the tail device and its 0.13 V degeneration

7.24 Refresh pulse at the rising edge
-------------------------------------

The refresh was the AND of n6 and n3. At the rising clock edge n3 rose about a nanosecond before n6 fell, so the refresh switches closed briefly in the middle of the ramp. That pulled the tuning copy down while the tuning comparator was still evaluating and flipped its decision, and it disturbed the V1 and V2 copies in the middle of the pulse. The refresh is now the AND of n6 and rst, and rst is low at the rising edge.

7.25 Input noise: three attempts
--------------------------------

The noise estimate (frontend_noise) holds the ramp at 25 levels across the period and weights each .noise spectrum by its time, with the data held high, and adds the ramp-width, level-tap and copy-refresh terms from their own spectra. With the data held static, slow noise in the currents that set the pulse area counts as it would at a full-scale input. The specification's limit is 40 uV.

.. list-table::
   :header-rows: 1
   :widths: 10 55 35

   * - Attempt
     - Change
     - Estimate (frontend_noise)
   * - 1
     - Ramp current from an undegenerated 1 uA NMOS mirror and a 0.55 V degenerated PMOS diode, copied 8 times through a gate filter.
     - 343 uV at tt, 342 uV at ss_cold, 323 uV at ff_hot; ramp term 308 uV, crossing 126 uV, DAC 77 uV
   * - 2
     - Ramp source made a direct copy of the reference branch (gate oa, the same 0.25 V degeneration), so the slow noise of I_ref is common to the ramp and the DAC tails and cancels in the pulse area.
     - 143.7 uV at tt; ramp term 31.6 uV, crossing 116.8 uV, DAC 74.4 uV (figures at the other corners in the README)
   * - 3
     - Attempt 2 with 16 times the gate area in the string's feed mirror and four times in the tail chain (L = 8 um and 16 um).
     - 122.2 uV at tt, but the larger tail capacitance raised the edge current to 5.5% at tt, so it was not kept

After the third attempt the string current was raised to 3.4 uA for settling (7.16), not for noise, and the estimate fell to 117.3 uV at tt, 98.6 uV at ss_cold and 119.4 uV at ff_hot (sign-off run of CI on a clean clone of a03fa5d, 2026-12-22).

A held ramp leaves the DAC's sinks on or off for good, so frontend_noise holds each integrator's operating point with DC servos (G sources with noiseless resistors and a pole at 0.16 nHz) that feed current into the summing nodes in place of the loop's DC feedback through the comparator and the switching DAC. They add no noise and leave every loop open above 0.1 Hz, which the deck says beside them; the issue that revised the benches allows such a servo in this bench only, open above 1 Hz. Every other part of the bench is the real bias, DAC and integrators.

What is left is slow (flicker) noise of the devices that set the V1 and V2 levels (the string's feed mirror, which has no room for degeneration under the string's 0.9 V at 1.62 V) and of the tail chain, whose degeneration is limited to 0.13 V by the stack's headroom. A crossing level that drifts slowly moves the pulse width while the ramp code stands still. A fix needs the string and the tails to share the reference branch's noise, as the ramp now does, or a lower-noise level source (for example the string fed from the reference branch with room found by a lower string), and stays open in the pending list.

7.26 Kickback on the tuning threshold
-------------------------------------

The tuning comparator's threshold input sat on the string's top (0.8 pF once the string was made faster), while its ramp input sat on the 3.2 pF copy, so the evaluation's kickback pulled the threshold about four times further than the copy. The first trial after the wait then decided a ramp 60 mV short as long enough and kept the MSB (code 128 where about 107 was right, a pulse 6.8% wide and a decode error of -0.016 FS at tt). The threshold input now has its own node (tref), 100 kOhm from the top with 3.2 pF, so both inputs take the kickback alike. The DAC current had been trimmed 7.5% down to offset the wide pulses before the cause was found; it is back at I_ref/2.

7.27 Tuning latch reset at the rising edge
------------------------------------------

The tuning comparator evaluated for the whole low clock phase. By the rising edge its input had reversed (the ramp had been reset), and the edge tipped the regenerated StrongARM over while the latch's inputs were still open, so tune lasted only until the rising edge and the search read it wrong. The evaluation now ends on n5, about 4 ns after the falling edge, once the decision is made and before the rising edge, and the latch's inputs are closed from then on.

7.28 Tuning accuracy: three attempts
------------------------------------

The gain rows depend on the tuning: a code that stops short of the threshold or passes it moves the crossings and the pulse width with it, by 0.3% a step. Three attempts were made at the tuning comparator's accuracy.

.. list-table::
   :header-rows: 1
   :widths: 10 55 35

   * - Attempt
     - Change
     - Result (whole modulator, mismatch samples)
   * - 1
     - StrongARM with its threshold input on the string's top (0.8 pF), evaluating to the end of the low phase.
     - Tuned code 128 to 192 at tt where about 100 is right; gain error -6.0% to -8.8% at tt
   * - 2
     - Threshold on its own 3.2 pF node (tref), evaluation ended on n5, latch inputs closed outside it, string at 3.4 uA.
     - Gain error +3.4% to +3.9% at tt, -0.3% to -2.9% at ss_cold, +15.0% to +17.6% at ff_hot (code 128 at ff_hot, where about 170 is right)
   * - 3
     - Attempt 2 with a slower first delay stage, so the reset starts later, or with the evaluation ended on n3 and a stronger tail.
     - Slower stage: the first trial still decided a ramp 81 mV long as short at ff_hot (code 127), tt decoded +0.019 FS, and the supply rose to 90.04 uA; n3 and a stronger tail: decisions wrong by up to 160 mV at ff_hot. Neither was kept.

Attempt 2 is the design as it stands. Its decisions are right to within about 15 mV once the search is under way, but the first trials after the wait are not reliable at ff_hot, and the search cannot recover from a wrong upper bit. The trials' inputs sit at about 1.35 V, where the input pair is deep in strong inversion and the evaluation overlaps the start of the reset at the fast corner. A comparator whose inputs sit lower (a tuning copy refreshed to ground and compared with a 36-unit tap above ground), or a sampled input isolated from the reset, is the next step, and dc_gain_error at ff_hot stays in the pending list.

7.29 Gain budget with its measured terms
----------------------------------------

The gain budget of WHARF architecture, section 4, is set beside the terms that dac_edge measures (runs of ``signoff sim signoff/wharf.toml dac_edge`` at each corner on commit 710d3a7, 2026-12-22, schematic, no mismatch). dac_edge prints OTA1's charge loss (charge_loss_pct: each period's summing-node excursion times the conductance of R_in and the T-network, fitted against that period's differential pulse charge, with R_in read from the bench) and the reset and sampling skew (ramp_skew_pct: the ramp's release after one falling edge less the tuning comparator's sample at the next, over a period). The measured gain errors are those of modulator_dc with three mismatch samples (CI run of a03fa5d, 2026-12-22), where the tuned codes differ from dac_edge's.

.. list-table::
   :header-rows: 1
   :widths: 32 16 17 17 18

   * - Term
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Tuned ramp code, loop code (dac_edge)
     -
     - 83, 5
     - 31, 1
     - 151, 9
   * - I_ref to DAC mirror chain, steering pairs, taps and tuning comparator offset (random, 3 sigma)
     - 1.5%, 1.2%, 0.8% (sum 2.1%)
     - not measured apart
     - not measured apart
     - not measured apart
   * - Tuning step of C_r (half a step at the tuned code)
     - ±0.25%
     - ±0.17%
     - ±0.21%
     - ±0.14%
   * - Tracking within one step
     - ±0.5%
     - one step is 0.34%
     - 0.42%
     - 0.28%
   * - Reset and sampling skew (release delay, sample delay)
     - ±0.2%
     - 0.98% (5.30 ns, 0.53 ns)
     - 1.37% (7.57 ns, 0.90 ns)
     - 0.78% (4.17 ns, 0.37 ns)
   * - Charge lost through finite OTA1 bandwidth
     - 1% to 2%, spread ±0.5%
     - 2.42%
     - 3.68%
     - 1.87%
   * - Bump residue: charge from the edge to 30 ns after it, share of the pulse area, largest
     - 0.2%
     - 0.43% (8.1 fC)
     - 0.38% (6.6 fC)
     - 0.62% (12.6 fC)
   * - Pulse area against the full-scale charge (1.0 V over R_in for a period); holds the skew, the bump's shape, I_b and the tuned code
     -
     - -3.5% (1.884 pC)
     - -2.6% (1.746 pC)
     - -7.6% (2.014 pC)
   * - Gain error that the area and the loss give at dac_edge's code
     -
     - +6.2%
     - +6.6%
     - +10.3%
   * - Gain error measured (modulator_dc, three mismatch samples)
     - ±4%
     - +1.9% to +8.4% (codes 63 to 87)
     - -1.1% to -1.4% (codes 36 to 43)
     - +5.4% to +18.0% (codes 128 to 161)

Tracking within one step is checked by rc_tune's own bench (tune_logic, Icarus with a behavioural ramp), not on transistors. The random terms are not measured apart: three mismatch samples give only the total, and their spread at tt and ff_hot follows the tuned code, which moves by up to 25 codes between runs (7.28), 0.3% a code.

Both systematic terms that the architecture asks to measure are over budget. The skew is the release delay of the reset chain, 4 ns to 8 ns after the falling edge, against a sample about 0.5 ns after it; its spread over the corners is -0.26% to +0.33% about its mean of 1.04%, against ±0.2%. The charge loss spreads -0.79% to +1.02% about its mean of 2.66%, against ±0.5%, and is largest at the small C1 of loop code 1 at ss_cold. The bump residue depends on the bit before: a pulse that follows one on the same branch starts with 6 fC to 13 fC in those 30 ns, one that follows a pulse on the other branch with 3 fC to 10 fC, and a branch whose pulse has just ended gives 1 fC to 2 fC. The common parts of the skew and the loss (about 1.0% and 2.7%) are not yet taken into the nominal I_b. The tuning residue (7.28) moves the corners apart by more than either, and ss_cold reads -1.1% to -1.4% today, so a 3.7% trim of I_b would take it to about -5% until the tuning is mended. The expected gain at dac_edge's code (+6.6% at ss_cold) and the measured one at the modulator's codes (-1.1% to -1.4%) differ by more than the 3% to 5% that the codes' difference explains, which has not been traced.

7.30 Ramp degeneration of 0.55 V does not fit at ss_cold
--------------------------------------------------------

The issue that revised the DAC asks for a ramp source degenerated by at least 0.55 V. The ramp source is a straight copy of the reference branch (gate oa), so that the slow noise of I_ref is common to the ramp and the DAC tails (7.25, attempt 2), and every copy on oa carries the reference branch's 0.25 V. A DC sweep of bias alone at ss_cold with its outputs held (a scratch deck, not committed, 2026-12-22) gave oa = 0.477 V, the tail node of the reference amplifier's NMOS pair at 0.368 V, and 7.3 uA out of the ramp source, flat to within 1% up to a ramp of 1.15 V. The copies need about 0.89 V of source-gate voltage at ss_cold (pfet_01v8_lvt), so a 0.55 V drop would put oa at about 0.18 V, below the amplifier's tail node, and its output has no room left: it already sits 0.11 V above that node. A 0.55 V ramp source needs another output stage in the reference amplifier, or its own branch (attempt 1 of 7.25 had one, and its undegenerated NMOS mirror made it noisier). The ramp keeps 0.25 V, and the shortfall stands in signoff/pending.

8. Schematics
=============

8.1 Script-placed sheets
------------------------

The first cut's leaf sheets were placed by a generator script that the project does not hold, which left labels and no wires, every device at rotation 0 and unit strings drawn flat. shaped_dac, bias and the top cell wharf were redrawn by hand for the revised design, with wired signal paths, mirrored halves, titled groups and unit arrays as bus instances (CF[12:0], RLD[25:0], RR[8:0]). integrator1, integrator2 and the comparator still carry the first cut's placement and have been edited by hand since. Every sheet is drawn and edited by hand from now on, and no script writes a schematic.

8.2 A bus label on a wired pin shorts the net
---------------------------------------------

A wire from a single device pin to the end of a resistor array whose pin carries a bus label (fb,rr[7:0]) made xschem report a shorted net and exit with status 10. The single pin now takes its own label, and the Makefile fails on that status, so a sheet with such a fault cannot reach a bench.

9. Crossings of the ranges
==========================

``make crossings`` runs the block benches that carry rows (dac_edge, stability, startup) at the crossings of the specification's ranges, from crossings/wharf_crossings.toml, outside CI. integrator_ac and comparator_tran carry no row, so signoff does not run them there.

It was run twice. The first run (2026-12-22, before integrator2's Miller capacitor was reduced, 3.7) missed the margin at slow and cold (36.9°) and with slow transistors and low passives (34.4°), both integrator2's loop at loop code 0, and the edge current with fast transistors and high passives (5.35% at ramp code 2). The second run, on commit 710d3a7 (2026-12-22), gave the following.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Crossing
     - dac_edge (edge current, ramp code)
     - stability (smallest margin)
     - startup (settle)
     - Verdict
   * - slow and cold (ss, 1.62 V, -40 C, R and C high)
     - 3.24%, 31
     - 62.7°
     - 3.10 us
     - met
   * - fast and hot at low supply (ff, 1.62 V, 85 C, R and C low)
     - 2.05%, 165
     - 53.2°
     - 0.99 us
     - met
   * - slow transistors, passives low (ss, 1.62 V, -40 C, R and C low)
     - 2.52%, 219
     - 46.0°
     - 2.55 us
     - met
   * - fast transistors, passives high (ff, 1.98 V, 85 C, R and C high)
     - 6.84%, 3
     - 54.0°
     - 1.39 us
     - edge current missed

The smaller Miller capacitor of 3.7 mended both margins; slow transistors with low passives keep only 1.0° over the limit. The edge current with fast transistors and high passives is the end edge of the b2 output (edge_out2p_end_64) at ramp code 3, at the bottom of the bank, with integrator2 at loop code 0, and it has grown from 5.35% at code 2 in the first run. A copy of that crossing's dac_edge deck with the stack's nodes and device currents saved (a scratch run, not committed, 2026-12-22) traced it. At the end of a pulse the V2 pair has sent the tail to its dump, so x2 follows the V2 ramp copy at about g2 - 0.54 V and reaches 1.00 V, above the output node y2 at 0.93 V to 0.96 V (integrator2's summing node). The output device MB2, whose gate is on the string's top at 1.37 V, then conducts backwards from x2 into the output with 0.43 V on its gate over y2, and feeds integrator2 0.05 uA to 0.13 uA that the dump does not carry: the figure grows from 3.2% to 6.8% over five pulses in a row as integrator2's summing node falls. High passives raise the string and the ramp, and fast low-VT devices follow them with a small gate-source voltage, which lifts x2 at this crossing. The same backward conduction fails the row at 1.98 V with typical and slow transistors at both ends of the temperature range, and in the whole modulator at tt and ff_hot: it grows with the supply, as the summing node falls, and over runs of pulses of one sign, which the DAC block's first 8 edges in dac_edge do not reach. A mend has to keep x2 below the output node at the end edge (a lower V2 level or a smaller ramp past it) without taking headroom that the stack needs at ss_cold (7.23); it is not made yet, and the case stays in signoff/pending.

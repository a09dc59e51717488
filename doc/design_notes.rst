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

With a W = 2, L = 0.15 tail the input-pair drains fell in 0.5 ns, and their gate-source coupling outweighed 1 mV to 2 mV of signal. A weak tail (W = 0.6, L = 0.5) fixed it.

4.4 Simulator tolerance moved the threshold
-------------------------------------------

Trapezoidal integration rang at the regeneration edge and reltol = 1e-3 moved the decision threshold by several mV. The comparator bench runs with gear and reltol = 1e-4.

4.5 SR latch flipped by the retiming master
-------------------------------------------

In the whole modulator some DAC pulses carried almost no charge, and +0.25 FS decoded to 0.377 FS. The data changed about 1 ns after the rising edge and again at the falling edge, so the DAC switched polarity in the middle of its pulse. Node waveforms of a whole-modulator run showed the SR latch output falling from 1.8 V to 0.13 V at the rising clock edge while both StrongARM outputs were still precharged. The retiming master's pass gate hung directly on the latch node, and the gate kick and charge sharing as it opened flipped the weakly held NOR latch. Two inverters now buffer the latch output into the master. The StrongARM tail and precharge devices also take an evaluation clock two inverters after the retiming clock, so the slave is closed before a decision starts. Moving the evaluation clock alone did not cure the flip, which is how the latch was found. The comparator bench drove its inputs through 10 kOhm with only the comparator on the clock, and it never showed the flip.

5. Tuning logic
===============

5.1 Reset without an event leaves the outputs unknown
-----------------------------------------------------

rc_tune resets asynchronously on the falling edge of en, so in Icarus an en that starts low with no transition leaves the outputs unknown until the first clock edge. Benches hold en low across at least one clock edge.

6. Simulation cost
==================

6.1 The whole modulator runs far slower than planned
----------------------------------------------------

The first whole-modulator runs at tt took about 7 s of CPU per clock period against a limit of 1 s. About 175 time points per period are needed around the comparator and DAC edges, each costing about 4 Newton iterations of 2 ms for 381 transistors. Any XSPICE bridge in the deck, even one whose input never moves and is tied to nothing else, doubles the time points near the clock edges and triples the rejected steps, and the co-simulated logic needs such bridges. A 1 ns maximum step, a smooth clock without breakpoints and a larger itl4 did not help. The whole-modulator benches now run with reltol = 3e-3 and a 50 ns maximum step, which halves the cost. modulator_typ then reads 3.44 s per period at tt, so the limit is still missed and stays in the pending list. The cause was found later from ngspice's source (the analysis set-up in cktdojob.c): whenever a deck holds any XSPICE card, ngspice lowers trtol from 7 to 1 unless the variable xtrtol says otherwise, and ngspice prints "Reducing trtol to 1 for xspice 'A' devices" in the log. With `.option xtrtol=7` a deck with one static bridge takes the same time points as one without, and one modulator_typ run at tt took 1.32 s per period and still met typ_dc_accuracy (-0.0103 FS, tuned code 6 instead of 4). It is not adopted yet, because the full sign-off has not been rerun with it. Fewer transistors in the digital parts of the DAC and the comparator come after it.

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

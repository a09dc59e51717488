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

5. Tuning logic
===============

5.1 Reset without an event leaves the outputs unknown
-----------------------------------------------------

rc_tune resets asynchronously on the falling edge of en, so in Icarus an en that starts low with no transition leaves the outputs unknown until the first clock edge. Benches hold en low across at least one clock edge.

6. Simulation cost
==================

6.1 The whole modulator runs far slower than planned
----------------------------------------------------

The first whole-modulator runs at tt took about 7 s of CPU per clock period against a limit of 1 s. About 175 time points per period are needed around the comparator and DAC edges, each costing about 4 Newton iterations of 2 ms for 381 transistors. Any XSPICE bridge in the deck, even one whose input never moves, doubles the time points near the clock edges and triples the rejected steps, and the co-simulated logic needs such bridges.

4.5 Retiming race let large decisions through at the rising edge
----------------------------------------------------------------

In the whole modulator some DAC pulses carried almost no charge, and +0.25 FS decoded to 0.377 FS. The data changed twice in those periods, once about 1 ns after the rising edge and again at the falling edge, so the DAC switched polarity in the middle of its pulse. The StrongARM tail and the retiming slave were driven by the same buffered clock, and the tail turns on at a lower clock voltage than the slave's PMOS turns off, so a large input decided in under 1 ns and ran through the still-open slave. The comparator bench drove the inputs through 10 kOhm and did not reach such fast decisions. The tail and reset devices now take an evaluation clock two more inverters later, the first of them slowed by L = 0.5, so the slave is closed before evaluation starts.

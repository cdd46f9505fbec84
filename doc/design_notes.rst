..
   ==========================================================================
   design_notes.rst : design failures met and their fixes
   ==========================================================================

====================
PWDC8 design notes
====================

Each entry gives a failure met while designing, its cause and its fix. Figures
name the run that showed them. All runs are on the schematic with the kit's
models.

1. Integrator amplifier
=======================

1.1 Mirror copies ran up to 1.9 times high
   The output stage drew 23 uA instead of 12 uA, because the 1.08 um diode
   has a narrow-width threshold shift that the wider copies lack. Every copy
   is now built as fingers of the reference width.

1.2 Input pair saturation margin of 20 mV at slow_cold
   The pair was lengthened to 2 um, the cascode-gate target raised to 0.2 V
   and the mirror gm/ID raised to 18. The margins are now 62 mV (pair) and
   82 mV (tail) in a block run of the amplifier alone at slow_cold.

1.3 Power-down current of 129 nA at fast_hot
   The first-stage output floated low and turned the output PMOS fully on,
   and pulling it up opened a leak through the long tail device. A PD_B
   inverter, a pull-up on the first-stage output, a pull-down on the cascode
   gate and a minimum-length cut in series with the tail bring it to 41 nA.

1.4 Loop gain read wrong below 10 kHz
   The loop closes inside the core, so ``integrator_ac`` drives the amplifier's
   non-inverting input and computes T = H / (1 - H). The amplifier's
   common-mode gain spoils this at low frequency (80 dB read against 71.7 dB
   from a series break). The gain figure is taken at 100 kHz, and near
   crossover the method agrees with a series break within 2 to 6 degrees.

1.5 Phase wrapped by 360 degrees
   Some integrating runs showed 455 degrees. The bench now takes the
   principal value and the last 0 dB crossing.

1.6 Operating point failed at slow_cold with the real comparator as load
   The comparator's auto-zero nodes float while integrating, and ngspice fell
   back to a transient operating point that left OUT 0.19 V from S. The bench
   sets ``rshunt`` to 10 Gohm, which moves the phase margin by about 0.1 degree
   at typical.

2. Comparator
=============

2.1 Latch offset of about 4 mV that followed the stored state
   The set-reset gates loaded the StrongARM outputs unequally depending on Q.
   Inverters now isolate the latch outputs, and the clocked tail is 0.5 um.

2.2 Offset of 138 mV at fast_hot after a realistic hold
   The PMOS half of each auto-zero switch conducted once the held gate rose
   above VDDA. The switches are NMOS only, which leaves no junction on the
   held node to forward-bias.

2.3 Droop from input gate leakage
   After auto-zero the input device is driven 0.36 V above its drain level,
   goes into triode and its channel leaks up to 97 pA. Halving the input width
   and narrowing the switch reduced the residual from 1.29 mV to 0.60 mV at
   fast_hot. The residual is still above its 0.14 mV budget at fast_hot. A
   gate level held near VDDA/2 with the input drains above the gates would
   remove it and has not been built.

2.4 Dummy switches added imbalance
   Their own gate current added to the droop, so they were removed.
   Injection stays common mode because the two sides match.

2.5 Set-reset latch settled half-set in the operating point
   It drew about 16 uA and left DECISION near 0.38 V. Q is now cleared while
   AZ or PD is high.

3. Integrator core and top level
================================

3.1 Capacitor not emptied in reset
   In the first conversion run at typical the plates still differed by 0.09 V
   when the reset gate opened. The 32 pF discharged only through two 0.5 um
   orientation gates and the reset gate, a time constant near 1 us. A 2 um
   transmission gate now shorts CAP_P to CAP_N during reset (75 ns at
   typical), and adds about 2.6 fF to each plate.

3.2 Control drivers shorted input to output
   ngspice folds the case of node names, so ``WINDOW`` and ``window`` in
   ``pwdc_core`` were one net, and every kit driver had its input tied to its
   output. The conversion run at typical read code 0 at 6.25 %. The
   logic-side nets now carry the prefix ``logic_``.

3.3 Clock counted twice by the co-simulated logic
   With two thresholds in the input bridge, each clock edge passed through an
   unknown state, and Verilog counts both 0 to X and X to 1 as rising edges.
   Integration lasted 128 cycles. The bridges now use one threshold at VDD/2.

3.4 Benches ran their transient twice
   In batch mode ngspice runs the analysis after the control block as well,
   which doubled the CPU time of ``chip`` and made the co-simulated logic
   refuse the second run in ``wakeup``. Control blocks now end with ``quit``.

3.5 Power-down current of 2.81 uA at fast_hot
   Measured by ``powerdown`` at fast_hot before the fixes below, against the
   2 uA limit. A block-by-block run at fast_hot gave 0.64 uA for the analog
   blocks, 0.37 uA for the always-on logic and 74 nA for the header, so about
   1.7 uA was dynamic: the running clock toggled the always-on synchroniser,
   and the running pulse toggled the steering driver's input buffer. The
   synchroniser's clock is now gated by PD, and the header is 10 um stacked.

4. Simulation time
==================

4.1 CPU rate of the chip netlist
   A 0.2 us slice of ``chip`` at typical had 6,787 equations and spent 18 ms
   of CPU an iteration, about 135 s of CPU per us of simulated time. The
   analog blocks alone (``conversion``) run at about 25 s of CPU per us. The
   plan assumed 65 s per us at most. The chip conversion is kept at 6.25 %
   duty, about 30 us, and given 150 minutes.

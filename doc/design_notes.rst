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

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

2.6 Hold residual of 0.60 mV at fast_hot, closed
   The residual of note 2.3 came from three gate leaks: the input device
   carrying the whole tail while a plate was lifted, the off device with its
   drain near VDDA, and the PMOS switch halves (20 pA). A level shift from
   drain to load gate cut it only to 0.37 mV and added 5 ns of delay at
   slow_cold. The comparator is now two resistor-loaded preamplifier stages,
   each storing its offset on the coupling capacitors of the next stage
   (2 pF before stage 2 and before the latch), with every held node reset to
   a replica level VB of 0.62 to 0.65 V and NMOS switches only.
   ``comparator_hold`` gives 0.109 mV at fast_hot, 0.010 mV at typical and
   0.003 mV at slow_cold, with a preamplifier delay of 2.3 to 4.5 ns.

2.7 Input device gate current
   At 15 uA and fast_hot a 2.31 um x 0.5 um input device drew 6.4 to 9 pA of
   gate current, 4.62 um x 0.25 um 2.0 to 2.8 pA, and 4 um x 0.13 um 1.0 to
   1.3 pA (ngspice DC). The inputs are now 2 um x 0.13 um.

2.8 Auto-zero of the first stage alone
   Storing the offset on the first stage's own gates leaves Vos/(1+A), about
   0.7 mV sigma at a gain near 6. Each stage therefore stores its offset at
   its output.

2.9 Noise bandwidth of the resistor-loaded stages
   Two resistor-loaded stages gave 0.59 mV rms at fast_hot, most of it above
   100 MHz. 15 fF on each second-stage output brings ``comparator_noise`` to
   0.39 mV rms.

2.10 Latch input leaked into its held node
   The 3.9 um x 0.5 um latch input, with its drain precharged to VDDA, leaked
   16 pA into KN. It is now 2 um x 1 um behind 2 pF.

2.11 Mismatch run stopped at the latch strobes
   ``mismatch_comparator`` at typical stopped with a time step too small at
   the latch strobes, 59 us in, in 6 of 30 samples. Trapezoidal integration
   stopped 2 of 12, and a 5 ns step cap in place of 20 ns stopped 1 of 30,
   10.6 us into the slow approach. With the 5 ns cap and the run ending once
   the input is 1.5 mV past zero, all 30 samples end, with thresholds from
   -0.58 to 0.62 LSB (sigma 0.26 LSB, ``signoff sim`` with 30 samples).

2.12 Latch noise above its assumed 1 mV
   ``comparator_noise`` took the StrongARM latch's input noise as 1 mV rms.
   Simulated, it is 1.15 to 1.47 mV rms at the latch inputs at typical,
   slow_cold and fast_hot (125 C), most of it the reset noise left on DA and
   DB, and the row rose from 0.40 to 0.43 mV rms at fast_hot. The balance
   point with the strobe high gives .noise a gain of 0.17 at typical, but DA
   sits near 0.15 V there and the input pair is in triode, so the pair is
   biased as in its integration phase instead. A transient at typical over
   200 strobes, with trrandom sources of the pair's white density on KP and
   of the precharge devices' current noise on DA and DB (seeds 1 and 2), gave
   an S-curve sigma of 1.29 mV at the latch inputs (1.53 and 1.00 mV for each
   seed alone) against 1.30 mV from the bench. It took 18 minutes of CPU for
   each seed and stays out of CI.


2.13 Held nodes floated in power-down
   In power-down the auto-zero switches were open and the comparator's six
   held nodes floated, so their level at PD release followed from the run
   before. In one ``wakeup`` run at slow_cold they started at 0.07 V, the
   plates' fall at release took them below ground, and the auto-zero
   switches pulled VB down to -0.24 V, after which its 400 kohm source needed
   several us to recover (note 4.18).

   A first fix was simulated and not taken. An NMOS switch to VB closed by
   PD on each held node, a PMOS pulling VB to VDDA in power-down and a VB
   string at 5.6 uA (100 kohm, a 4 um copy and 45 kohm) kept VB above 0.28 V
   after 1 us of power-down from held nodes at 0.07 V in a scratch
   ``wakeup`` at slow_cold, but VB read only 0.60 V against 0.65 V at the end
   of Reset, and sample 22 of 30 of ``mismatch_comparator`` at typical
   stopped with a time step too small.

   The same cause also lengthened the wake-up. From the power-down operating
   point at slow transistors, 1.08 V and 125 C, the held gates sat at 0.34 to
   0.48 V, auto-zero pulled VB down to below 0.2 V, and the current of the
   held gates following VB through the 3 pF input capacitors held OUT off its
   reset level: ``wakeup`` read 2.34 us at slow_cold with temp 125
   (``signoff sim``, extracted core, row ``case_wake_slow_hot``).

   The auto-zero switches now close in power-down as well (AZ_HOLD, AZ or PD
   on VDDA), and the open string leaves VB at VDDA there, so every held node
   starts each wake-up from a threshold or less below VDDA, whatever the run
   before left on it. No device of the tie draws current in power-down. The
   string runs at 14 uA (40 kohm, ten copies of the diode and 18 kohm), so
   VB recovers from the charge that the held nodes take at release within
   Wake. The 5 um power-down switch of the string leaks about 43 nA at
   fast_hot. With the switch sizes of note 2.15, ``signoff sim`` on the
   extracted core gave a wake-up of 1.07, 0.65 and 0.89 us at typical,
   slow_cold and fast_hot, and 0.94 us at slow_cold with temp 125.

2.14 Comparator held low after power-down at slow_cold
   Started from a power-down state with GP, GN, G2P and G2N at 0.03 to
   0.07 V, ``conversion`` at slow_cold read code 0 at 6.25, 50 and 93.75 %
   under trapezoidal integration (note 6.9), and at 6.25 % under gear with
   that state set by .ic. GP and GN rose only to 0.15 V and stayed there
   through auto-zero, KP and KN sat together at 0.118 V, and the comparator
   decided at the first strobe. VB had to recharge about 14 pF of held nodes
   through 400 kohm, a time constant near 5.6 us, within the 2.4 us of Wake
   and Reset. The row ``case_held_low_conversion`` starts the six held nodes
   at 0.05 V by .ic, 300 ns before PD release, and read code 0 (16 LSB) at
   slow_cold and 6.25 % on the old comparator. With the fix of note 2.13 it
   reads code 16 with a plate error of 0.25 LSB (``signoff sim``, extracted
   core). As auto-zero ends, VB is still 15 mV below its final level and
   every held node lies within 15.4 mV below VB, with GP - GN at 0.01 mV.
   The VB string at 15 and 20 times the level's current, in place of ten,
   brought the held nodes within 10.3 and 6.3 mV of VB (VB 4.6 and 1.6 mV
   low) for another 8 and 17 uW, and the rest is the narrow switches of note
   2.15, so the string stays at ten.

2.15 Wide auto-zero switches drooped the held gates
   Near VB at slow_cold an NMOS switch sees only 0.43 V of gate drive above
   its source, and 0.15u x 0.5u conducted 860 kohm at 0.63 V. The first cut
   of note 2.13 used 4u x 1u on GP and GN and 2u x 1u on the later held
   nodes (12 and 30 kohm), and every held node sat within 2 mV of VB at the
   end of Reset at slow_cold. ``comparator_hold`` at fast_hot, however, read
   0.268 mV against 0.14 mV (0.109 mV before). The drain edge of an off NMOS
   tunnels into its grounded gate, about 1.5 pA per um at 0.63 V and 4.1 pA
   per um at 0.93 V at fast_hot, so a gate lifted by the plates droops faster
   than a level one. With all six switches at 0.3, 0.5 and 1 um the residual
   read 0.113, 0.125 and 0.152 mV. The switches are now 0.3 um on the first
   stage, 0.6 um on the second and 1 um at the latch, whose droop is divided
   by the gains in front of it, all 1 um long, because the longer device has
   the lower threshold in this kit: 0.124 mV at fast_hot, a comparator noise
   of 0.43 mV rms and a delay of 4.66 ns at slow_cold.

   The narrow first-stage switches conduct only a few tens of nA when a
   held gate is above VB at slow_cold, so the kick that the plates' rise
   from their wake-up undershoot gives GP and GN recovers slowly. That keeps
   its current into the integrator small, and the wake-up short, but leaves
   GP and GN some mV above VB as auto-zero ends. ``conversion`` prints every
   held node's distance from VB just before the switches open
   (``held_offset_mv``, the largest).

2.16 Open: latch inputs droop through a top-code hold at fast_hot
   ``make end-codes`` at fast_hot read 253 and 254 for codes 254 and 255,
   with plate and comparator errors of -0.11 and -0.15 LSB, which leave the
   code exact. Saved waveforms of the code 254 run showed the second stage
   saturated (LP - LN near 450 mV) for about 45 us, while the charge on the
   latch input capacitors drifted by 4.0 mV. At the last strobe before the
   crossing LP - LN was 3.5 mV and KP - KN -0.5 mV, so the latch read the
   crossing one strobe early. The comparator before its power-down tie read
   254, with the same drift at 2.9 mV and KP - KN at +0.8 mV, because its VB
   sat 41 mV below its design level at fast_hot when auto-zero ended. Every
   auto-zero switch at 0.15u x 0.5u still read 253, so the switches are not
   the cause. ``comparator_hold`` reads 0.124 mV, because its hold does not
   keep the second stage saturated that long. The code error stays within
   1 LSB. The part ``latch_hold_droop`` in the pending list holds it open.

3. Bias, VCM and steering
=========================

3.1 NMOS mirrors copied 16 % high at fast_hot
   The bottom devices sat in weak-inversion triode behind short cascodes.
   160 kohm head resistors set their drain voltage and the cascodes are now
   1 um long. The copies are now 9 % high at fast_hot.

3.2 VCM 10.7 mV low at slow_cold
   NMOS gm/gds near 25 left the error amplifier at 27 dB. A self-cascode input
   pair and a 2 um PMOS load bring the error to 4.1 mV.

3.3 vcm_buffer drew 224 nA in power-down at fast_hot
   The floating divider tap turned the pair on into the clamped follower
   gate. A PD switch on the PMOS mirror sources brings it to 47 nA.

3.4 A PMOS-follower clamp cannot work at slow_cold
   Its reference would sit at VCM - VSG, about 0.04 V. The clamp uses an NMOS
   follower referenced to VCM + VGS through a replica.

3.5 Dump clamp unstable
   The clamp has two high-impedance nodes, and its true phase margin was -14
   to +14 degrees. 0.1 pF from Y to VDDA brings it to at least 79 degrees
   with the real load. Injection at the clamp's own reference is not a valid
   check here, because it read 46 to 75 degrees while the loop was unstable.

3.6 DUMP dipped 68 mV at each load step
   The follower carried only 0.22 uA. It now carries 0.89 uA with a 1.11 uA
   sink, so the cell draws 3.0 uA against its 2.5 uA budget.

3.7 Steering outputs crossed low
   With 3 um pull-ups on the reduced rail the outputs crossed at 0.16 to
   0.33 V. 6 um pulse devices with 12 um enables and 0.6 um pull-downs move
   the crossing to 0.42 to 0.6 V.

3.8 Charge error grew with pulse width
   With 3 pF the VHI rail stepped 3 to 5 mV per edge. The rail now has 6 pF
   and 8x output mirrors, which keep its wake-up within budget.

3.9 Open: pulse-width linearity below about 2.5 ns
   Gate-drain coupling in the output stage kicks the turning-off gate up,
   TAIL jumps 50 to 80 mV and only the 0.44 uA sink pulls it back. In a block
   run with 0.1 ns edges the width shrink was constant within 17 ps from 2.5
   to 25 ns, but a 0.15 ns pulse was lost at slow_cold. Neutralisation
   capacitors of 2.7 fF made short pulses worse and were left out. The
   constant shrink of -37 to +64 ps is outside the 30 ps per-pulse budget.

3.10 Open: power-down leakage of the sink and the driver
   In a block run at fast_hot the steering cell drew 329 nA and the driver
   142 nA in power-down. Clamping Y to VSS and holding VHI at VSS bring them
   to 31 nA and 94 nA in block runs, but these changes have not been through
   the sign-off run and are not in the netlists.

3.11 Charge tolerance of the pulse-charge bench
   With ngspice's default chgtol (10 fC) the shrink of a 0.3 ns pulse read
   -50, +53 or +83 ps depending on the time step. ``pulse_charge`` sets
   chgtol to 1e-18, which agrees with reltol 1e-6 within 1.5 ps.

3.12 Open: 0.15 ns pulses and gaps lost at slow_cold
   In ``pulse_charge`` at slow_cold the buffer nodes swing fully for a
   0.15 ns pulse, but the edge of PN kicks STEER to -0.17 V through the
   gate-drain capacitance of the 6 um pull-up, and PP kicks STEER_B up to
   1.05 V. STEER then peaks at 0.49 V and the pair never switches. The shrink
   spans 402 ps at slow_cold, 98 ps at typical and 44 ps at fast_hot, against
   30 ps. Pull-downs of 1.2 um, pull-ups of 12 um with 24 um enables, the
   enable beside the output and a 0.5 um pair each failed to pass 0.15 ns at
   slow_cold. Pull-ups of 3 um with 6 um enables narrowed the mid range but
   moved the 0.15 ns pulse to +80 ps at typical, so the driver is unchanged.

3.13 Spread of a list read in the control language
   ``compose ... values`` reads a list of negative numbers as a difference,
   so the first ``pulse_charge`` runs printed a wrong spread. Each value now
   enters the vector on its own.

3.14 Open: code 1 narrowed by the runt onset and the pair's switching charge
   The model's DNL at code 1 is set by two figures of the pulse path. A pulse
   below a threshold width delivers nothing, and a wider one delivers its
   width plus a gain of the steering pair. Code 1 keeps at least half an LSB
   only while the threshold plus the gain stays under one LSB of width
   (0.195 ns). At slow_cold the threshold is 0.175 ns and the gain 0.08 to
   0.13 ns, so code 1 is 0.2 to 0.35 LSB wide.

   The gain comes from the pair, not from the driver's timing. In
   ``pulse_charge`` at slow_cold with a 1 ns pulse, each edge moves about
   0.55 fC through the S device's gate and channel (1.25 ns of the steering
   current), and the net gain of 0.1 ns is a 7 % imbalance between the two
   edges. The tail node settles with a time constant near 0.3 ns, because the
   pair runs in weak inversion at 0.45 uA, so pulses of 0.2 to 1 ns carry
   more gain than long ones.

   Three driver changes were simulated at slow_cold (widths 0.1 to 25 ns):

   - Gates ahead of plain output inverters on VHI, with the complement
     through a pass gate, with and without cross-coupled keepers. The pass
     gate's output took 150 ps to fall, STEER reached 0.15 V for a 0.15 ns
     pulse, and the shrink read +149 ps at 0.15 ns and -112 ps at 0.3 ns.
   - An AOI21 straight from PULSE for STEER and an inverter with an OAI21 for
     STEER_B, each into a plain output inverter. Every stage took 80 to
     100 ps, 0.2 ns pulses were lost (+162 ps), and STEER_B lagged STEER by
     80 ps, so the pair underlapped at the end of each pulse. A stronger
     output pull-down cut the long-pulse gain to 18 ps but lost 0.2 ns pulses
     as well.
   - The present driver with its pull-downs doubled on one or both outputs,
     or the STEER pull-up halved. The long-pulse shrink moved between -74
     and -104 ps and the threshold stayed near 0.175 ns.

   Width points 25 ps apart in ``model_charge`` showed that the charge steps
   from nothing at 0.17 ns to the full width plus gain at 0.2 ns at
   slow_cold, steeper than the 50 ps grid let the model see (0.125 to
   0.25 ns at typical gave the same picture). The grid is now 25 to 50 ps
   below 0.3 ns, so the model shows this step, and ``model_linearity`` at
   typical then read 0.52 LSB at code 1 (0.49 on the old grid).

   A fourth change returned the present driver's pull-downs to a low rail,
   an ideal source at 0.2, 0.3 or 0.35 V in a scratch deck, to cut the
   swing on the pair's gates. The charge against width did not become
   monotonic (at 0.35 V a 0.175 ns pulse gained 638 ps and a 25 ns pulse
   26 ps), and the cause was not traced. Closing the row needs an output stage designed for a low
   swing near 0.5 V with its own buffered low rail, or a smaller pair in the
   drawn core with its matching recovered elsewhere. The row stays open with
   its figure.

3.15 Output inverters between VHI and VLO floated while they switched
   The first low-swing driver fed each gate from an inverter with its PMOS on
   VHI and its NMOS on a new rail VLO, both driven by one full-swing input.
   The PMOS opens once the input passes VHI less its threshold and the NMOS
   only closes near VLO plus its threshold, so the falling gate floated over
   most of the input edge and its gate-drain capacitance lifted it. In the
   scratch deck at slow_cold (driver, sink, VCM buffer and bias mirror, S
   held at VCM by an ideal source) STEER_B rose to 1.14 V against VHI at
   0.85 V, TAIL rose by 166 mV and a 1 ns pulse gained 261 ps. Each gate now
   has a switch pair to each rail, driven by complementary signals.

3.16 Complements from one node arrived 150 ps apart
   With both polarities taken from one gate output, through an inverter and a
   pass gate, the pass-gate side lagged by about 150 ps at slow_cold in the
   scratch deck, because the node also carried the next stage through the
   pass gate. The switch pairs then no longer cancelled each other, the gates
   still overshot VHI by 0.12 V, and 0.15 ns pulses were lost. Cross-coupled
   inverters on the two outputs made it worse, since they fought the weak
   pass-gate drive. The polarities now come from two chains that start at
   PULSE.

3.17 A pass gate in the second chain lost short pulses
   With the same stage count in both chains and a pass gate standing in for
   one inverter, the skew between the ends read 12 ps at the rising edge of
   PULSE and 37 ps at the falling edge (scratch deck, slow_cold), and resizing
   the pass gate or the later inverters moved the two edges in opposite
   directions. A 0.15 ns pulse reached only 0.46 V after the pass gate. The
   second chain now has one inverter fewer and larger steps, and two pairs of
   cross-coupled inverters pull the ends into line (skew under 9 ps at both
   edges at typical).

3.18 A series switch to VHI sagged as its gate rose
   To hold STEER_B low in power-down, each output stage was first fed from
   VHI through its own PMOS switch. The switch (10 um, 0.25 um long, chosen
   to keep its power-down leakage near 20 nA) let the stage's rail fall from
   0.81 to 0.68 V while STEER rose. STEER then rose in about
   150 ps and TAIL fell by 58 mV at every edge (scratch deck, typical). The
   output stages now sit on VHI directly, and power-down acts on the switch
   drivers (NAND2 and NOR2 with PD), which leave both gates at VLO.

3.19 Open: pulses and gaps of 0.1 ns lost, and a drift between 1 and 25 ns
   With the driver of commit 1ce76fd, TAIL moves by about 14 mV at each edge
   of a 1 ns pulse at typical (102 mV with the previous driver), and at
   fast_hot the shrink of pulses and gaps from 0.15 to 25 ns spans 50 ps,
   both in the scratch deck. The row still misses at every corner.
   ``pulse_charge`` with this driver reads:

   ========= ========= ============= ============= ============= ==============
   corner    spread    0.1 ns pulse  0.1 ns gap    worst of rest TAIL, 1 ns
   ========= ========= ============= ============= ============= ==============
   slow_cold 362.2 ps  +100.0 ps     -100.0 ps     -210.2 ps     47.6 mV
   typical   199.6 ps  +99.6 ps      -100.0 ps     -81.1 ps      14.9 mV
   fast_hot  186.0 ps  +87.6 ps      -98.4 ps      -23.3 ps      42.4 mV
   ========= ========= ============= ============= ============= ==============

   The previous driver, to which the netlist has returned (3.21), reads
   402.9, 198.4 and 147.1 ps at slow_cold, typical and fast_hot on the same
   points, with TAIL moving by 151, 102 and 97 mV at a 1 ns pulse (commit
   6fc9aae). Without the 0.1 ns points it read 98.7 ps at typical and
   43.5 ps at fast_hot, where the driver of 1ce76fd reads 116.5 and 42.7 ps.
   With either driver the S device's current with PULSE low stays under
   0.01 nA at every corner. Two causes are left for the driver of 1ce76fd:

   - The chains and the switch drivers take 5 stages. A 0.1 ns pulse or gap
     from 0.1 ns source edges does not reach the gates at typical, nor 0.15
     to 0.2 ns ones at slow_cold, so those points read the full width as
     shrink. Larger first gates, larger middle stages and weaker aligners
     were each tried at slow_cold and typical and did not pass 0.15 ns at
     slow_cold.
   - The shrink falls by about 20 ps from 1 ns to 25 ns pulses at every
     corner in the scratch deck, with S on an ideal source, against 9 ps
     with the previous driver at typical. TAIL's excursion does not change
     with width, so the drift comes from a slower node. It is not traced,
     and VLO, VHI and the DUMP clamp are the candidates.

3.20 Open: the driver draws 17.8 uA at 20 MHz
   In a scratch deck at typical with the driver on its own supply, pulses of
   25 ns at 20 MHz and WINDOW high, the driver drew 17.8 uA against 4.9 uA
   for the previous driver and 6 uA in the power budget. The chains, the
   switch drivers (NOR2 PMOS of 20 um in series) and the output switches
   are charged at every edge, and the split between them was not measured.
   Smaller switch drivers were not tried, because their edges set the skew
   that 3.17 aligns.

3.21 The low-swing driver drew 2.18 uA in power-down at fast_hot
   ``powerdown`` at fast_hot read 2.18 uA for the whole IP with the driver of
   commit 1ce76fd, against 1.65 uA before and a 2 uA limit. The chains and
   the switch drivers sit on VDDA, and in power-down each inverter and one
   NAND2 and one NOR2 hold a single off device across the supply, while the
   switches to VHI, held at VDDA, leak into the grounded outputs. From the
   leakage of single devices at fast_hot (12 nA/um for a minimum-length
   PMOS, 13 nA/um for an NMOS) the chains account for about 0.3 uA, the two
   single off devices of the switch drivers for 0.4 uA and the output
   switches for 0.2 uA. The driver was therefore returned to the previous
   design, and 1ce76fd stays in the history as the starting point. A cut
   supply for the chains (as for the previous pulse buffer), power-down
   states that leave both devices of every stack off, and longer switches
   to VHI are the fixes to try.

3.22 The low-swing driver slowed the wake-up
   ``wakeup`` at slow_cold read 0.98 us with the driver of commit 1ce76fd and
   0.66 us with the previous driver. VHI was still 15 mV above its final
   level 0.6 us after PD release (3.9 mV before, scratch deck of the driver,
   bias mirror and VCM buffer), because the VLO mirror XM81 added four
   copies to the gate load of PB, which also biases the VHI amplifier. With
   XM81 on its own diode and branch the same deck read -0.2 mV. That version
   was not run through ``wakeup``.


4. Integrator core and top level
================================

4.1 Capacitor not emptied in reset
   In the first conversion run at typical the plates still differed by 0.09 V
   when the reset gate opened. The 32 pF discharged only through two 0.5 um
   orientation gates and the reset gate, a time constant near 1 us. A 2 um
   transmission gate now shorts CAP_P to CAP_N during reset (75 ns at
   typical), and adds about 2.6 fF to each plate.

4.2 Control drivers shorted input to output
   ngspice folds the case of node names, so ``WINDOW`` and ``window`` in
   ``pwdc_core`` were one net, and every kit driver had its input tied to its
   output. The conversion run at typical read code 0 at 6.25 %. The
   logic-side nets now carry the prefix ``logic_``.

4.3 Clock counted twice by the co-simulated logic
   With two thresholds in the input bridge, each clock edge passed through an
   unknown state, and Verilog counts both 0 to X and X to 1 as rising edges.
   Integration lasted 128 cycles. The bridges now use one threshold at VDD/2.

4.4 Benches ran their transient twice
   In batch mode ngspice runs the analysis after the control block as well,
   which doubled the CPU time of ``chip`` and made the co-simulated logic
   refuse the second run in ``wakeup``. Control blocks now end with ``quit``.

4.5 Power-down current of 2.81 uA at fast_hot
   Measured by ``powerdown`` at fast_hot before the fixes below, against the
   2 uA limit. A block-by-block run at fast_hot gave 0.64 uA for the analog
   blocks, 0.37 uA for the always-on logic and 74 nA for the header, so about
   1.7 uA was dynamic: the running clock toggled the always-on synchroniser,
   and the running pulse toggled the steering driver's input buffer. The
   synchroniser's clock is now gated by PD, the driver's pulse buffer has its
   own rail cut in power-down, and the header is 10 um stacked. The sign-off
   run of commit 5e5ca16 gives 1.45 uA at fast_hot.

4.6 Chip run stopped with a time step too small at node iref_pin
   The first ``chip`` run at typical stopped at 4.85 us. The IREF pin had only
   gate and junction capacitance against an ideal 1 uA source. The benches
   now give the pin 1 pF, as a bonded pin has.

4.7 Power-down operating point failed at slow_cold
   ``powerdown`` at slow_cold gave no figure, because the operating point was
   singular. At -40 C the PMOS mirror gates of the bias block and the inner
   nodes of several kit resistors sat in islands joined only by channels that
   barely conduct, and the kit's compiled models add no gmin there. The mirror
   gates are now tied to VDDA in power-down, and the bench puts 1 Tohm from
   every node to ground, which adds at most a few nA to the measured current.

4.8 Wake-up of 2.62 us at slow_cold
   The comparator woke first and auto-zeroed its held gates. The plates then
   rose from VSS to VCM and kicked those gates 0.4 V up through the 1 pF input
   capacitors. Above the preamplifier outputs the NMOS auto-zero switches
   conduct weakly, so the gates took 2 us to come back, and their current
   through the plates and the orientation gates held OUT off its reset level.
   In power-down the integrator now holds OUT, and through the PMOS switch
   halves S and the plates, at VDDA. At wake-up the plates fall, the kick is
   downward and the switches recover fast. The sign-off run in a clean clone
   of commit 5e5ca16 gives 0.84 us at typical, 1.30 us at slow_cold and
   0.63 us at fast_hot (``wakeup``, schematic).

4.9 Output sink leaked 0.6 uA with OUT held high
   The first run of ``powerdown`` at fast_hot with OUT at VDDA gave 2.04 uA.
   Per-block supply currents showed 0.66 uA in the integrator core, nearly
   all through the 22.8 um output sink at VGS = 0. A 5 um switch in its source
   stacks it off, and the core draws 60 nA again.

4.10 Chip run stopped at PD release with a time step too small
   About 3.8 ns after PD fell, every latch of the switched logic powered up
   together and ngspice cut the step to 1e-21 s. The header was driven
   straight from PD and charged the decap with more than 0.9 mA. Its gate now
   falls through a starved device, so the switched supply rises in about
   15 ns with a 0.55 mA peak, and the run goes on. A Norton source on IREF
   and ten times the iteration limit did not get past this point.

4.11 Chip run stopped at clock edges in wake-up
   With the new header the first CI run of ``chip`` stopped at 2.05 us with a
   time step too small, again reported at node iref_pin. Runs of the same
   deck to 2.6 us stopped at 1.15 us with abstol raised to 1e-10 or with a
   1 Tohm shunt on every node, and at 2.00 or 2.05 us with the sparse solver
   or KLU. Trapezoidal integration reached 2.6 us, so the chip bench alone
   uses it, but the next CI run stopped at 3.15 us, also on a clock edge.
   In a run stopped at 1.15 us the clock input was halfway up and the clock
   gate's latch was switching, while IREF, the switched supply and the
   header gate were quiet. An ideal resistor in place of the kit resistor on
   IREF, or no pin capacitance on IREF, stopped at the same edge. With IREF
   held by a voltage source the run passed 1.15 us and stopped at 1.25 us,
   naming the clock input instead, while a probe node fed only through
   resistors was never named. The failed test therefore reaches every node
   coupled to the circuit, which points to a device evaluation at the clock
   edge rather than to IREF. Gear limited to first order (backward Euler)
   passed 1.3 us in twice the CPU time. The cause has not been traced, and
   the chip rows stand in ``signoff/pending`` as not measured.

4.12 Power reading never ran
   ``chip`` read its power with ``source`` from a control block. ngspice reads
   a sourced file as a netlist, so the ``let`` line was taken for an inductor
   and no figure came out. No chip run had reached the end, so it went
   unseen. The reading is now a ``.control`` block in ``measure_power.inc``,
   included after the block that runs the analysis, and a known-answer case
   (180 uW from 100 uA and 50 uA at 1.2 V) and a case without VALID test it.

4.13 Switched rail dipped 58 mV at each clock edge
   The clock gate drove 29 clock pins with a 0.85 ns edge, on 4.9 pF of
   decoupling. A ``sg13g2_buf_8`` after the gate now drives the pins, and
   10.1 pF more MIM holds the rail. Between 0.9 and 1.2 us of ``chip.sp`` at
   typical the rail swing fell from 57.7 to 25.3 mV. ``powerdown`` at
   fast_hot still gives 1.45 uA, and the rail now rises in about 30 ns on PD
   release, against the 15 ns of note 4.10.

4.14 Logic alone stopped under gear
   The logic alone as transistors on ideal supplies (``chip_logic.sp`` at
   typical) stopped at the 3.25 us clock edge with gear integration, so the
   rail sag is not the whole cause of note 4.11. The transistor-level logic
   decks use trapezoidal integration.

4.15 Icarus missed the reset with PD high from time 0
   The RTL clears on ``negedge clear_n`` and ``negedge run``. In a testbench
   holding PD high from time 0 neither edge fired, and BUSY rose after 2
   clock edges instead of 22. The kit's gate-level flip-flop models reset on
   the level and gave 22. The co-simulated benches are not affected, because
   their bridges make the edge. A reset test must raise PD after time 0.

4.16 Plates not settled within Reset at slow_cold
   ``core_reset`` on the extracted core took 0.83 us at slow_cold to bring
   3 mV across the plates within 0.02 LSB, against the 0.4 us that RESET is
   high in Reset (0.72 us on the schematic). The plate short is now 6 um per
   device, which gives 0.25 us at slow_cold on the extracted core (4 um gave
   0.41 us).


4.17 Open: conversion error grows with duty
   The fractional readout of the CI run of commit 432e91f gives plate errors
   of 0.27, 0.50 and 0.77 LSB at slow_cold for 6.25, 50 and 93.75 %, -0.05,
   0.16 and 0.30 LSB at typical, and -0.58, -0.25 and -0.04 LSB at fast_hot.
   The comparator's readout agrees within 0.01 LSB, so the error is in the
   integrated charge. Two causes were found, and neither is mended yet.

   At fast_hot the three points fit -0.62 (1 - P) LSB within 0.06 LSB, which
   is a constant current into S against the sink over the 256 cycles of
   Integrate and the 256 P cycles of De-integrate: about 1.1 nA, ten times
   the 0.1 nA budget line. Note 4.18 traces it to the PMOS halves of the
   switches on S and the plates.

   At typical and slow_cold the per-pulse shrink of ``pulse_charge`` in the
   same CI run, times 512 pulses, predicts 0.15, 0.18 and 0.28 LSB at typical
   and 0.46, 0.43 and 0.65 LSB at slow_cold, read at a 3.1 ns pulse, a 25 ns
   pulse and a 3.1 ns gap. That matches the 50 and 93.75 % points within
   0.12 LSB, so the growth there is the pulse path's shrink spread (note
   3.12, row pulse_shrink_spread). The 6.25 % point sits about 0.2 LSB below
   this prediction at both corners, and that part is not traced.

4.18 Open: leakage of 0.65 nA into S at fast_hot
   With the extracted core held in orientation A at fast_hot and its current
   steered to DUMP, the plate difference drifted by 0.056 mV in 3 us, about
   0.65 nA into the S side, whatever the voltage across the plates. Single
   devices at fast_hot with both terminals at 0.66 V gave 36 pA for an off
   0.5 um PMOS, whose diffusions face a well at 1.32 V, against -1 pA for an
   off NMOS. The 6 um PMOS half of the plate short alone gave about 0.44 nA.
   At slow_cold the PMOS halves carry little at mid-rail (0.5 um by 0.5 um
   conducts 300 kohm at 0.54 V against 33 kohm for the NMOS).

   A core with NMOS alone on S and on the plate short cut the schematic
   drift to 0.055 nA, and a conversion at fast_hot and 6.25 % read code 16
   with a plate error of -0.14 LSB (code 15 and -0.58 LSB before). It was
   taken back, because it broke the comparator at slow_cold: the end-code
   runs at 1, 2, 254 and 255 all read 0. Without a PMOS the plates leave
   VDDA slowly at PD release and OUT falls to 0.39 V, and the comparator's
   held gates, which float in power-down and started near 0.07 V in that
   run, were kicked below ground. The auto-zero switches then pulled the
   replica level VB down to -0.24 V, and its 400 kohm source recharged it
   by only 0.2 V in 3 us. A narrow PMOS on the reset switch did not change
   this, and restoring the PMOS plate short left VB at 0.55 V, 0.1 V low,
   3 us after release (``wakeup`` at slow_cold with the held nodes saved).
   The leakage fix therefore waits for a defined power-down level on the
   comparator's held nodes and a stiffer VB (note 2.13).

5. Simulation time
==================

5.1 CPU rate of the chip netlist
   A 0.2 us slice of ``chip`` at typical had 6,787 equations and spent 18 ms
   of CPU an iteration, about 135 s of CPU per us of simulated time. The
   analog blocks alone (``conversion``) run at about 25 s of CPU per us. The
   plan assumed 65 s per us at most. In CI with twelve workers on eight cores
   the chip run reached its 115 minute limit and failed.

5.2 Where the chip run spends its time
   ngspice's own accounting of the first 1 us of ``chip`` at typical, with
   KLU, gave 219 s of model evaluation against 9 s of matrix factoring over
   3,025 time points, so the 1,648 transistors of the logic set the rate. KLU
   cut the time by 15 %, and a ten times longer maximum step changed little,
   because the clock and pulse edges set the step. The sign-off now uses KLU,
   and the chip run keeps only the measured nodes and has 200 minutes. In
   the first CI run with eight workers the sign-off started the nine
   conversions first, whatever the chip's place in the configuration, so CI
   now runs ten workers and the chip run starts with them.

5.3 Transistor chip run after the mends
   ``make chip`` at typical ran at 235 s of CPU per simulated us with
   trapezoidal integration, passed the old stop at 3.15 us and stopped with a
   time step too small at 30.30 us, at the strobe edge before VALID, after
   about 7,100 s of CPU. No singular-matrix warning came before the stop.
   The first 2 us at default tolerances took 469 s. The main function and
   power are therefore measured by ``chip`` with the logic as its gate-level
   netlist in Icarus, plus a transistor window of the logic alone.

5.4 CI at 117 minutes
   The CI run of commit 6490519 took 6,990 s against the 120 minute limit.
   Benches start in row order, so the three ``chip_wake`` states, whose rows
   follow every locked row, started 76 minutes in and ran about 21 minutes,
   and the faults followed for 18 minutes. The same decks also used 15 to
   25 % more CPU than in the run before. ``chip_wake`` now stops at 2.6 us,
   0.15 us after BUSY, which cut its CPU to 1,027 to 1,076 s in a
   ``signoff sim`` at typical, and the ``powerdown_entry`` rows now follow
   the review cases so that ``chip_wake`` starts ahead of them.


5.5 CI at 70 minutes
   The CI run of commit 22d6f82 took 4,213 s against the aim of an hour. The
   spec check of pwdc packed into 3,000 s on eight workers, and the faults
   followed it for 1,163 s. The pulse-buffer fault reruns ``model_linearity``
   at every corner, two corners at a time, and ``model_linearity`` had just
   doubled its charge runs to cover both ends of the PULSE edge range, one
   edge after the other (about 11 minutes a corner). The two edges, and the
   model's sweeps at them, now run in parallel threads, and each deck run
   reaps its own ngspice so that its CPU is read apart from the other runs.
   A ``model_linearity`` run at slow_cold then took 4.8 minutes of wall time
   and 574 s of CPU, with the same DNL of 0.7891 LSB. The CI run of commit 51832e5 then took
   3,534 s, with faults of 570 s, and every row kept its figure.

6. Benches
==========

6.1 Planted amplifier fault no longer applied
   The Miller-capacitor patch was written before the output sink got its
   source switch (note 4.9). Its context no longer matched, ``patch``
   applied it only with fuzz and ``git apply`` refused it. The patch is now
   generated from the current netlist and applies cleanly.

6.2 Ideal elements around the integrator in ``integrator_ac``
   The bench fed VCM and DUMP from ideal sources, sank 0.45 uA with an
   ideal current source and held STEER at VDDA, which put the steering
   device in triode and hung the sink node on S. Each copy now has its own
   bias mirror, VCM buffer, sink, steering driver (DEINT high, so STEER sits
   at the driver's own high level) and comparator. The amplifier's input is
   a separate node held by the real buffer through 1 GH and driven through
   1 F, so the drive reaches no other block. A run at typical gave 95.6
   degrees in reset and 93.8 degrees integrating, against 95.4 and 93.3
   with the ideal elements.

6.3 Latch noise from its integration phase
   The latch's balance point with the strobe high has a finite .noise gain,
   but DA sits near 0.15 V there with the input pair in triode, and the
   density read there gives about 5 mV over the integration phase, which
   describes no decision. ``comparator_noise`` biases the pair as in its
   integration phase, integrates its input-referred density up to
   1/(2 T_int), and adds the reset noise on DA and DB divided by the gain
   from the latch inputs to DA - DB at the end of T_int (note 2.12). The
   noise sampled across the input capacitors when auto-zero opens is
   simulated too: 0.101 mV rms at fast_hot, against 0.100 mV of analytic
   kT/C.

6.4 Conversion step cap
   ``conversion`` at typical and 6.25 % gave code 16 with a 0.5 ns and a
   2 ns step cap. The plate error was -0.136 and -0.139 LSB, and the
   comparator error -0.139 and -0.142 LSB. The 2 ns cap took 1,063 s of CPU
   against 1,361 s and is now the bench's default.

6.5 chip_wake state named by a string
   Splitting ``chip_wake`` into one run a starting state with a string
   parameter (``state = "low"``) stopped ngspice at its first line, because
   signoff writes each row parameter into the deck header as a .param and
   ``{low}`` is no parameter. The states are numbered 0, 1 and 2, and
   ``tools/chip_wake.py`` refuses any other value of ``SIGNOFF_STATE``.

6.6 Power-down entry current read over 50 ns windows
   While integrating, every PULSE edge draws a spike on VDDA, so a threshold
   on the raw current of ``powerdown_entry`` found no settling instant. The
   bench averages over windows of one pulse period, and the entry time is
   given in steps of 50 ns.

6.7 Power-down entry halfway through Integrate
   With PD entering halfway through Integrate, ``powerdown_entry`` took
   about 10 CPU-minutes a corner, 43 % of its time points being steps under
   50 ps at edges. PD now enters 32 cycles into Integrate, which took
   3.9 CPU-minutes at fast_hot.

6.8 Reader of the power-down waveform
   The first ``last_rise`` in ``doc/plots.py`` passed a voltage level to a
   helper that expects a time, and its known-answer test failed. The
   crossing is now computed in the function itself.

6.9 Trapezoidal integration of the conversion
   ``conversion`` ran with ``method=trap`` in place of gear (KLU kept) at
   the three corners and 6.25, 50 and 93.75 %, from a scratch copy of the
   configuration with the deck of commit 64c1c0e. Every slow_cold point read
   code 0. The operating point fails at slow_cold under either method and
   ngspice falls back on a transient one, which under trap left the
   comparator's held nodes near 0.07 V and under gear near 1.08 V (note
   2.14). At typical and 6.25 % the plate and comparator errors moved by
   0.030 LSB against gear on the same machine (-0.079 and -0.069 LSB
   against -0.049 and -0.039 LSB), and at slow_cold and 6.25 %, started
   from the gear run's power-down state, by 0.033 LSB. The other points at
   typical and fast_hot kept their codes and moved by at most 0.019 LSB
   against the CI run of 6490519, whose figures are rounded to 0.01 LSB.
   Gear therefore stays. Where trap ran
   normally it used 20 to 37 % less CPU (661 s against 829 s at typical and
   50 %, 403 s against 635 s at typical and 6.25 %).


6.10 Wake-up read before its level was final
   ``wakeup`` took the reset level as OUT's mean 3.8 to 4.0 us after
   release, while OUT was still moving towards its final level at slow
   transistors and 125 C. Read that way, the slow_hot corner of ``make
   crossed`` gave 1.61 us (schematic core). Read against the final level,
   the same conditions gave 2.34 us before the fix of note 2.13 (``signoff
   sim`` at slow_cold with temp 125, extracted core). The bench now runs to
   10 us, and ``settle.py`` takes the level as the time-weighted mean of the
   last 0.5 us and fails when it moved by 0.1 mV or more from the 0.5 us
   before.

6.11 Open: the operating point of ``integrator_ac`` on the schematic core
   With the comparator of note 2.13, ``integrator_ac --schematic`` at
   slow_cold failed gmin and source stepping, and ngspice's transient
   fallback left each amplifier input near ground behind its 1 GH inductor,
   so no unity-gain crossing was found. On the extracted core, as in CI,
   every corner converged by stepping and gave the figures of the CI run.
   The old VB string, the old switch sizes, or switches without the
   power-down tie each let the same deck converge, so the operating point is
   marginal rather than wrong. A guess of VDDA/2 on every summing node and
   amplifier input (.nodeset) cured slow_cold but sent typical to the
   transient fallback, 1 Gohm from each held node to VB did not help, and
   rshunt of 1 Gohm converged with VCM 2.5 mV low. The bench is unchanged,
   and its schematic figures stay those of commit 432e91f.

6.12 Mismatch sample stopped at a strobe edge
   With the comparator of note 2.13, sample 2 of 30 of ``mismatch_comparator``
   at typical stopped with a time step too small at a strobe edge 0.8 us into
   the slow approach, under the 5 ns step cap. The same deck ended under a
   2 ns cap, under trapezoidal integration, and with abstol 1e-13 and chgtol
   1e-16, at thresholds of -0.169, -0.170 and -0.169 mV, so the stop was
   numerical. The bench now caps the step at 2 ns, and all 30 samples of
   ``model_mismatch`` ended (``signoff sim`` and both CI runs).

7. Layout of the integrator core
================================

7.1 Solid shield failed Slt.c.M4
   A 290 um x 174 um Metal4 sheet needs slits. It is cut into strips under
   the row gaps and joined by 3 um edge bars.

7.2 Shield cuts let CAP_N fringe to the substrate
   The cuts added 5.2 fF to CAP_N in a trial extraction. Metal3 strips on
   CAP_P, tied to the shield, lie under each cut.

7.3 CAP_N tracks across the amplifier rows
   The first extraction gave CAP_N 12.6 fF to VSS, because its tracks ran
   the full width of the amplifier rows. The plate columns now sit beside
   the switch rows, with CAP_N on the track nearest the devices and CAP_P
   beside it.

7.4 Gaps between the active plates
   Open gaps between the unit bottom plates fringed about 2.1 fF to the
   substrate in Magic's model, and extending the shield did not help. One
   Metal5 sheet under the active units took CAP_N from 6.3 to 4.0 fF, and
   3.7 fF once the plate short was drawn as two fingers around one CAP_N
   diffusion. With the 6 um short the wiring on CAP_N is 4.06 fF, against
   the 5 fF of the flip budget.

7.5 Minimum-area errors
   Resistor heads not joined to their via pads, single-terminal tracks and
   the Metal4 pads of the compensation capacitor failed the Metal1, Metal3
   and Metal4 area rules. They are joined or enlarged.

7.6 One PCell written
   ``SaveLayoutOptions.select_cell`` replaces the selection, so only the last
   PCell was written. ``add_cell`` adds to it.

7.7 Top-plate capacitance lowers the integrating phase margin
   The shield puts 598 fF from CAP_P to ground, against the 150 fF estimate,
   and adds 1.98 pF to C. ``integrator_ac`` at typical reads 79 degrees
   integrating on the extracted core against 98 degrees on the schematic
   without wire loads (81 degrees on the schematic with 613 fF on CAP_P).
   A shield over the active block alone gave 81 degrees but 4.16 fF on
   CAP_N, so the full shield is kept.


8. Logic flow
=============

8.1 Detailed routing took 27 iterations
   In the first run of ``flow`` on the platform's own tracks, one Metal3
   spacing marker between VDD and the OVERFLOW pin stayed from iteration 3 to
   26, and routing took 5 of the flow's 9 minutes. The platform's tracks miss
   the cells' 0.48 um by 0.42 um grid. Tracks on that grid for Metal1 to
   Metal5 and a layer adjustment of 0.3 bring routing to 4 iterations and the
   flow to 3 minutes, with no violation.

8.2 Clock buffer removed at global placement
   The placer's buffer removal took out the sg13g2_buf_8 after the clock gate
   (present after IO placement, gone after global placement). It is marked
   dont_touch at floorplan.

8.3 Phase register re-encoded
   The flow's synthesis recoded the phase register one-hot, giving 36
   flip-flops against the 32 of the project's own synthesis. With
   ``SYNTH_ARGS = -nofsm`` the flow keeps the RTL's encoding.

8.4 save_image stops in batch OpenROAD
   Called straight from a script it ended with a stack trace. The picture is
   taken inside ``gui::show`` with ``QT_QPA_PLATFORM=offscreen``.


9. Real-number model
====================

9.1 String parameters in Icarus
   A string parameter passed to the model did not bind in Icarus 13, and a
   case statement on a string stopped vvp with width errors. The model reads
   its parameter file, named by ``+parameters=``, through an if chain.

9.2 Measure on an expression
   ``meas tran ... find v(cap_n)-v(cap_p)`` gave no such vector in the first
   ``model_charge`` run, so no capacitance was printed. The plate voltage is
   a vector of its own, measured by name.

9.3 Code 1 is narrow
   ``model_linearity`` gives a DNL of 0.49 LSB at typical and 0.66 LSB at
   slow_cold, both at code 1, from the step in shrink between 0.1 and 0.2 ns
   pulses (note 3.12). Not mended, so the row stands in the pending list.

9.4 First model fault candidate not caught
   A steering driver device drawn at 0.6 um made narrow pulses lose charge
   evenly, so DNL at typical fell to 0.30 LSB while code 1 moved by 1.82 LSB.
   The planted fault is an input device of the pulse buffer drawn 50 um wide,
   which gives a DNL of 0.70 LSB at typical.
9.5 Open: DNL at both ends of the PULSE edge range
   ``model_linearity`` characterises the pulse charge from PULSE edges of
   0.05 and 0.1 ns and gives the worse DNL of the two. ``signoff sim`` runs
   at each corner on the extracted core (commit 996806c) read the DNL below,
   always at code 1, so the row stays open at typical and slow_cold
   whichever edge the source has.

   =========  ==============  =============
   Corner     0.05 ns edges   0.1 ns edges
   =========  ==============  =============
   typical    0.516 LSB       0.523 LSB
   slow_cold  0.789 LSB       0.789 LSB
   fast_hot   0.102 LSB       0.109 LSB
   =========  ==============  =============

   The sharper edge mostly moves the runt points. At typical it passes more
   of a 0.125 ns pulse (shrink 65 ps against 114 ps), and at slow_cold the
   onset of a 0.175 ns pulse (111 ps against 166 ps). A 0.1 ns pulse
   delivers nothing at either edge at typical and slow_cold (shrink 97 to
   104 ps).


10. Logic bench and timer
=========================

10.1 PD released while CLK is high
   The release synchroniser's clock was CLK and not PD. Released while CLK was
   high, that clock rose as the clear lifted, and the RTL counted 21 edges to
   BUSY against 22 (``logic_bench``, four cases); the kit's gate models
   resolved the race the other way. The clock now passes a latch clock gate,
   which opens only while CLK is low. ``powerdown`` at fast_hot rose from
   1.48 to 1.65 uA with it.

10.2 Unknown check in Icarus
   ``$isunknown`` reported known vectors as unknown from the eleventh case on
   in Icarus 13. The bench compares an XOR reduction with X.

10.3 Sampling race in the PD cases
   PD raised 1.0 ns after an edge coincided with the bench's own sample at
   1 ns. The PD offsets are 0.3 and 0.9 ns.

10.4 Seeding the RTL registers
   Icarus cannot cast to an enum reached through a hierarchical path, and
   keeps no queue of class objects or unpacked structs. The phase is forced
   from its named constants, and finished conversions are kept in one queue
   per field. Consecutive small ``$random`` seeds gave the same first draw,
   so the first draw is dropped.

10.5 Flip-flop budget
   The rate timer adds a two-flip-flop RATE synchroniser, a 14-bit interval
   counter and the WAITING flip-flop, 51 flip-flops against the plan's 32.
   The counter is held while RATE is 00, so the additions cost mostly their
   clock pins: the logic window of ``chip`` at typical reads 15.7 uW against
   11.0 uW before.


11. Set-up
==========

11.1 Plot tests stopped without matplotlib
   On a machine without matplotlib ``.ci/run`` stopped in pytest at
   ``tests/test_plots.py`` with ModuleNotFoundError, so the sign-off never
   started. ``make setup`` installed pytest alone, and the layout target
   installed gdstk for itself. ``make setup`` now installs every package
   that the code imports (pytest, gdstk and matplotlib) when ``python3``
   cannot import it, and the layout target waits for it.

..
   ==========================================================================
   design_review.rst : review findings of the PWDC8 plan and their cover
   ==========================================================================

========================
PWDC8 design review
========================

1. Findings
===========

The plan was reviewed by working concrete cases through it before any design
work. Findings R1 to R11 come from that review, and S1 and S2 from a second
reading of the plan and the specification. The table below gives each finding with its failing case, severity, fix
and the test or run that covers it. Where that run is not built yet, the key of
its row in ``signoff/pending`` is given instead.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Error lines summed to 0.70 LSB against 0.5 LSB, without integrator lag,
       preamplifier delay, off-state leakage, pair mismatch or comparator noise.
     - Budget without margin
     - The comparator senses the capacitor plates themselves (see S2), so
       integrator offset and lag drop out. Preamplifier delay at most 5 ns,
       steering off-swing at least 0.4 V, budget rebuilt to 0.45 LSB.
     - ``conversion`` at every corner and duty. Per-pulse and comparator-delay
       block runs for the model are pending (``pwdc:spec:model_agreement``).
   * - R2
     - Vcm from a fixed divider and a follower drifts by 0.15 V over corners.
     - Breaks headroom
     - Divider at exactly 1/2 with the follower in an OTA loop.
     - ``wakeup`` (``vcm_error_mv``), ``loops_ac`` (``pm_vcm_deg``),
       ``conversion`` at 93.75 % at slow_cold and fast_hot.
   * - R3
     - Flip-flop leakage at fast_hot (109 nA each) exceeds the power-down
       limit.
     - Breaks ``powerdown_current``
     - Logic behind a stacked PMOS header, outputs isolated, every analog
       branch opened by a minimum-length switch, IREF sunk in every mode.
     - ``powerdown`` at fast_hot with the logic as transistors.
   * - R4
     - The chip run at 50 % took 31 to 52 CPU minutes.
     - Breaks the CI time aim
     - One chip conversion at 6.25 %, at most 32 flip-flops (30 used).
     - ``chip`` at typical; its CPU time is recorded in the design notes.
   * - R5
     - 100 fF auto-zero capacitors give 0.33 mV rms of kT/C and too little
       droop margin.
     - Budget without margin
     - 1 pF MIM auto-zero capacitors.
     - ``comparator_noise`` at 125 C. The 52 us hold residual run at fast_hot
       is a block check of the comparator (design notes).
   * - R6
     - Steering-pair threshold mismatch moves 35 aC per pulse, 0.4 LSB at
       1 sigma.
     - Uses half the mismatch allowance
     - Separate statistical line, small TAIL capacitance, symmetric drive.
     - Pending: ``pwdc:spec:code_error_mismatch``.
   * - R7
     - The plate that moves to S at the flip carries about 12 fF.
     - Breaks the flip line
     - At most 5 fF of switch parasitic on the moving plate, shield tied to the
       top-plate node, gain at least 60 dB over the span.
     - ``conversion`` at 93.75 % at slow_cold. The extracted core is pending
       (``layout_integrator_core``).
   * - R8
     - Block ports did not close (no TAIL, DUMP or phase controls on the core).
     - Top level could not be built
     - Pair in the core, ports listed with both polarities, plates brought out
       for the comparator.
     - The ``chip`` netlist builds and runs, but stops 3.15 us in (pending,
       design notes 4.11); ``conversion`` converts with the same blocks.
   * - R9
     - Minimum-length transmission gates at mid-rail are dead at slow_cold.
     - Breaks ``code_error`` at slow_cold
     - Gates on S, OUT and the plates use L of 0.5 um or more.
     - ``conversion`` and ``wakeup`` at slow_cold.
   * - R10
     - Runt clocks and partial resets around asynchronous PD and RST_N.
     - Risk
     - Two-flip-flop release synchroniser on the always-on supply, latch
       clock gate (sg13g2_lgcp_1), Wake after either release, every switch
       control from a flip-flop.
     - ``wakeup``; the logic bench and the recorded PD-edge runs are pending
       (``logic_bench``, ``pd_edge_runs``).
   * - R11
     - End codes need 0.195 ns pulses, which kit gates at slow_cold swallow,
       while a one-ratio model would pass DNL.
     - Risk
     - One buffer before the steering driver, WINDOW and DEINT on the driver's
       enables, charge against pulse and gap width characterised per corner.
     - Pending: ``pwdc:spec:dnl`` and ``end_code_runs``.
   * - S1
     - Releasing PD powers up the switched logic with its synchroniser
       unpowered during power-down, so it can start in any state and skip Wake.
     - Risk
     - The release synchroniser sits on the always-on VDDD, cleared by PD or
       RST_N, and holds the sequencer in reset and the outputs isolated until
       two clock edges after release.
     - Row ``case_pd_release_wake``: ``chip`` at typical starts in power-down
       and converts after PD falls, with the logic as transistors behind its
       header. The row is pending because that run stops 3.15 us in.
       ``powerdown`` counts the two always-on flip-flops. No run forces a
       random power-up state of the switched logic.
   * - S2
     - Sensing OUT against S puts the orientation gates' resistance in series
       with 0.45 uA, so the crossing is seen about 3 LSB early at slow_cold.
     - Breaks ``code_error``
     - The comparator senses the two capacitor plates (CAP_P, CAP_N) through
       its own input capacitors, a path that carries no integration current.
       Its input load is counted in the flip parasitic.
     - Row ``case_plate_sensing`` (``conversion`` at 93.75 % at every corner)
       and ``code_error`` at every corner and duty.

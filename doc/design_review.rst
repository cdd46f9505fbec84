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
     - ``comparator_noise`` at 125 C, and row ``comparator_residual``
       (``comparator_hold``, 52 us hold at every corner). The comparator now
       stores its offsets on 3 pF and 2 pF capacitors (design notes 2.6).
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
     - ``conversion`` at 93.75 % at slow_cold on the extracted core, whose
       moving plate carries 4.06 fF of wiring (design notes 7.4).
   * - R8
     - Block ports did not close (no TAIL, DUMP or phase controls on the core).
     - Top level could not be built
     - Pair in the core, ports listed with both polarities, plates brought out
       for the comparator.
     - The core's LVS in ``signoff/integrator_core.toml``; ``chip`` and
       ``chip_wake`` build and run the top level.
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
     - ``wakeup``, ``logic_bench`` (PD in every phase and near every clock
       edge, RTL and netlist), ``powerdown_entry`` (PD in Integrate, analog
       part on transistors). PD-edge runs on transistors are pending
       (``pd_edge_runs``).
   * - R11
     - End codes need 0.195 ns pulses, which kit gates at slow_cold swallow,
       while a one-ratio model would pass DNL.
     - Risk
     - One buffer before the steering driver, WINDOW and DEINT on the driver's
       enables, charge against pulse and gap width characterised per corner.
     - ``make end-codes`` (README section 3.6). Pending:
       ``pwdc:spec:dnl`` (design notes 3.14).
   * - S1
     - Releasing PD powers up the switched logic with its synchroniser
       unpowered during power-down, so it can start in any state and skip Wake.
     - Risk
     - The release synchroniser sits on the always-on VDDD, cleared by PD or
       RST_N, and holds the sequencer in reset and the outputs isolated until
       two clock edges after release.
     - Row ``case_pd_release_wake``: ``chip_wake`` at typical releases PD
       with the logic as transistors behind its header, from the operating
       point, all low and all high at half VDD, and counts 22 edges to BUSY.
       ``powerdown`` counts the two always-on flip-flops.
   * - S2
     - Sensing OUT against S puts the orientation gates' resistance in series
       with 0.45 uA, so the crossing is seen about 3 LSB early at slow_cold.
     - Breaks ``code_error``
     - The comparator senses the two capacitor plates (CAP_P, CAP_N) through
       its own input capacitors, a path that carries no integration current.
       Its input load is counted in the flip parasitic.
     - Row ``case_plate_sensing`` (``conversion`` at 93.75 % at every corner)
       and ``code_error`` at every corner and duty.

2. Review of the first landing
==============================

The first landing was read block by block and bench by bench, and its rows
were run again in a clean clone. Findings V1 to V12 come from that reading,
and W1 to W5 from a second reading of the revised verification plan. The
table below gives each finding with its failing case, severity, fix and the
test or run that covers it. Where the fix is not complete, the key of its row
in ``signoff/pending`` is given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The whole-chip run stopped with a time step too small at a clock edge
       in wake-up, and could not fit CI if it ran.
     - Breaks ``function_typical``, ``power``, ``case_pd_release_wake``
     - A ``sg13g2_buf_8`` after the clock gate, 10.1 pF more decoupling on
       the switched rail (swing 57.7 to 25.3 mV). ``chip`` runs the top level
       on transistors with the logic as its gate-level netlist in Icarus and
       adds the logic's supply from a transistor window. ``chip_wake`` runs the
       logic as transistors from three starting states.
     - Rows ``function_typical`` and ``power`` (``chip``),
       ``case_pd_release_wake``, ``case_wake_reset_hold`` and
       ``case_wake_rail_dip`` (``chip_wake``), all at typical. ``make chip``
       still stops at 30.30 us (``chip_transistor_run``).
   * - V2
     - Comparator hold residual 0.60 mV and pulse shrink -37 to +64 ps, over
       their budget lines, hidden by whole-code test duties.
     - No margin on ``code_error``
     - Two offset-stored preamplifier stages with held nodes at a replica
       level. ``conversion`` prints its error with fractional resolution at
       the plates and at the comparator's input.
     - Rows ``comparator_residual`` and ``comparator_delay``
       (``comparator_hold``), met. Row ``pulse_shrink_spread``
       (``pulse_charge``) is pending. ``plate_error_lsb`` and
       ``comparator_error_lsb`` in every ``conversion`` run.
   * - V3
     - 0.15 ns pulses and gaps lost at slow_cold, and no source made the
       exact end-code widths.
     - Missing charge at both ends of the range
     - The conversion bench takes an edge time and keeps the width at half
       swing exact. The driver is unchanged after four attempts (design
       notes 3.12, 3.14).
     - ``make end-codes`` on the extracted core: codes 1, 2, 254 and 255
       read 1, 3, 254 and 255. Row ``pulse_shrink_spread`` and the DNL row
       of the model, both pending.
   * - V4
     - Steering-pair mismatch of 0.35 LSB at 1 sigma, no block mismatch run.
     - Risk to ``code_error_mismatch``
     - ``mismatch_pulse`` and ``mismatch_comparator`` with separate device
       instances. At typical over 30 samples the pair gives 0.18 LSB sigma
       and the comparator 0.24 LSB, so 3 sigma of the sum is 0.91 LSB and
       the pair stays 1 um x 0.5 um.
     - Row ``code_error_mismatch`` (``model_mismatch``, 30 samples). A 5 ns
       step cap lets every comparator sample run (design notes 2.11).
   * - V5
     - ``integrator_ac`` used ideal VCM, DUMP, sink and bias, and STEER at
       VDDA.
     - Ideal elements between blocks
     - Each copy has its own mirror, VCM buffer, sink, driver and comparator,
       with STEER at the driver's high level.
     - Rows ``integrator_pm_reset`` and ``integrator_pm_integrate``.
   * - V6
     - CONVERT entered a multi-bit state change unsynchronised.
     - Risk of a wrong code flagged VALID
     - Two flip-flops on the gated clock, cleared with the sequencer
       (32 flip-flops in all).
     - ``chip`` and ``conversion``, and the logic bench (``logic_bench``).
   * - V7
     - The amplifier fault no longer applied cleanly.
     - Fault could land on the wrong line
     - Regenerated, and planted in the netlist and the drawing alike, with the
       layout rebuilt under it.
     - The ``[[fault]]`` on ``integrator_pm_integrate``.
   * - V8
     - The latch's noise was assumed, the preamplifier noise sampled in
       auto-zero was left out.
     - Noise figure rests on a guess
     - The noise sampled across each pair of storage capacitors is simulated
       and referred to the input. The latch's pair is biased as in its
       integration phase, its density integrated to 1/(2 T_int), and the
       reset noise on DA and DB added (design notes 2.12, 6.3). At its
       balance point the pair is in triode, so that point is not used.
     - Row ``comparator_noise``.
   * - V9
     - CI ran ten workers on eight cores, with the chip run as the long pole.
     - Near the time limit
     - Eight workers. The chip bench is now about 31 CPU-minutes.
     - CI prints its own wall time.
   * - V10
     - The README printed plan targets as limits and derived behaviour as
       results.
     - Cosmetic
     - Plan targets are labelled as such. The abnormal-input table says it
       follows from the RTL.
     - The logic bench backs the table (``logic_bench``).
   * - V11
     - Open budget lines were not on the pending list.
     - Unmet figure outside the list
     - Budget lines are rows of the project's configuration.
     - ``pwdc:spec:pulse_shrink_spread`` in ``signoff/pending``.
   * - V12
     - A conversion's wall time sat close to its limit.
     - CI fails on a busy machine
     - A 2 ns step cap (22 % less CPU, 0.003 LSB difference at typical), and
       100 minutes for each conversion.
     - ``conversion`` runs in CI.
   * - W1
     - A plate readout would hide the comparator's error.
     - Margin hidden
     - A second readout at the comparator's input against its level when
       auto-zero opens.
     - ``comparator_error_lsb`` in every ``conversion`` run.
   * - W2
     - A gate-level chip run shows nothing of the rail sag or the slow gated
       clock.
     - Verification gap
     - Both mended first. ``chip_wake`` keeps the logic as transistors.
     - ``chip_wake`` at typical. ``make chip`` timed at 235 s per us.
   * - W3
     - Power-up from an arbitrary state was not reached.
     - Risk
     - ``chip_wake`` starts from the operating point, all low at 0 V, and
       all high at half VDD released with CLK high.
     - Row ``case_pd_release_wake``, and the reset test from X and from
       seeded states (``reset_test``).
   * - W4
     - Power from windows of every phase could not be built.
     - Verification gap
     - One transistor window of the logic from late Wake into Integrate,
       inside the chip bench.
     - Row ``power``.
   * - W5
     - The CPU table did not close.
     - Against the CI time aim
     - The chip bench cost and the step cap are measured, and CI prints its
       wall time.
     - The README's record of the CI run.

3. Review of the model and logic landing
========================================

The model and logic landing was read block by block, its CI was run in a
fresh clone on a machine with nothing installed beyond the kit and the tools,
and a conversion was profiled with ngspice's own counters. Findings X1 to X9
come from that review, and Y1 to Y4 from a second reading of the revised plan.
The table below gives each finding with its failing case, severity, fix and
the test or run that covers it. Where the fix is not complete, the key of its
row in ``signoff/pending`` is given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - On a machine without matplotlib, ``.ci/run`` stopped in pytest before
       the sign-off started.
     - No landing on a new machine
     - ``make setup`` installs every package that the code imports.
     - The CI runs of commits 22d6f82 and 51832e5 in fresh clones, with
       ``python3`` from a virtual environment that held pip alone and an
       empty HOME (README section 3.7).
   * - X2
     - CI took 6,990 s of its 7,200 s, and the 50 % conversion ran twice a
       corner.
     - No landing on a slow machine
     - The conversion bench compares the model at 50 %, with the block
       characterisation beside the transistor run. Only the measured vectors
       are saved. Trapezoidal integration moved errors by 0.03 LSB and lost
       the comparator's state at slow_cold, so gear stays (design notes 6.9).
     - Row ``model_agreement`` (``conversion`` at 50 %), and the wall time
       that ``.ci/run`` prints (README section 3.7).
   * - X3
     - Code 1 squeezed by the runt threshold and the pair's gain, DNL 0.52
       and 0.79 LSB at typical and slow_cold.
     - Row ``dnl`` unmet
     - A low-swing driver between VHI and a replica VLO rail, fed by
       squared complementary chains, was built and lost 0.1 ns pulses, and
       drew 2.18 uA in power-down at fast_hot (design notes 3.15 to 3.22). The
       driver is unchanged.
     - ``pwdc:spec:dnl`` in ``signoff/pending``.
   * - X4
     - The pulse-buffer fault could not count while ``dnl`` failed without it.
     - A planted fault not caught
     - Follows X3.
     - ``pwdc:faults:pulse_buffer_input_oversized`` in
       ``signoff/pending``.
   * - X5
     - The comparator's held nodes float in power-down, so VB collapsed at PD
       release after a low start.
     - Wrong codes after some power-down histories
     - The auto-zero switches also close in power-down, tying every held
       node to VB, which sits at VDDA there, and VB runs at 14 uA (design
       notes 2.13 to 2.15).
     - Rows ``case_held_low_conversion``, ``case_wake_slow_hot`` and
       ``wakeup``.
   * - X6
     - About 0.65 nA of well leakage into S at fast_hot, plate error
       -0.58 LSB at 6.25 %.
     - Deterministic budget overrun
     - NMOS-only switches on S. Not built yet.
     - ``error_budget`` in ``signoff/pending``.
   * - X7
     - ``make chip`` stops at 30.30 us at the strobe edge before VALID.
     - No code from the whole-IP transistor run
     - One attempt with trapezoidal integration and reltol=1e-4. Not made
       yet.
     - ``chip_transistor_run`` in ``signoff/pending``.
   * - X8
     - PD near clock edges, PD pulses and RST_N after the ramp run only in
       Icarus.
     - Verification gap at the analog and logic boundary
     - Transistor windows of the logic around each edge. Not made yet.
     - ``pd_edge_runs`` and ``rst_after_ramp_run`` in ``signoff/pending``.
   * - X9
     - A runt's charge followed the source's edge, and the narrowest gap at
       slow_cold left about 1.7 LSB of extra charge.
     - End codes rest on an unstated source edge
     - ``model_charge`` takes the source edge, and ``model_linearity``
       runs at 0.05 and 0.1 ns edges and keeps the worse DNL. The datasheet
       states the accepted edge range. The squaring stages were not kept
       (follows X3).
     - Row ``dnl`` at both edges, pending. ``make end-codes`` at the
       three corners (``doc/end_codes.txt``).
   * - Y1
     - An overlap of the gates gives short pulses a gain and short gaps a
       loss, a 39 ps spread at fast_hot.
     - Row ``pulse_shrink_spread`` unmet
     - ``pulse_charge`` prints TAIL's excursion at the edges of
       0.1 and 1 ns pulses and counts the 0.1 ns points. Gates crossing at
       VHI less n UT ln 2 are not built (follows X3).
     - ``pwdc:spec:pulse_shrink_spread`` in ``signoff/pending``.
   * - Y2
     - A smaller pair neither settles TAIL faster nor matches better, and
       mismatch bends both ends of the transfer.
     - Model mismatch spread understated at the ends
     - The pair keeps its size. ``mismatch_pulse`` gives the model each
       sample's shrink at 0.1 ns and 25 ns.
     - ``mismatch_pulse`` in every sample of row ``code_error_mismatch``
       (``model_mismatch``).
   * - Y3
     - S, OUT and the plates sit at VDDA in power-down, so their fall at
       release lands the held gates near ground.
     - Follows X5
     - The plates keep their level. The held nodes start each wake-up a
       threshold or less below VDDA, so the plates' fall lands them below VB,
       and the auto-zero switches and the 14 uA string bring them back within
       Wake (design notes 2.13).
     - Rows ``case_held_low_conversion`` and ``wakeup``.
   * - Y4
     - The merged 50 % bench becomes the long pole, and two cores cannot
       close CI.
     - CI time
     - The characterisation runs beside the conversion as a second process.
       The two-core limit is written in the README.
     - The CI runs' wall times and the CPU of each bench (README section
       3.7).

4. Review of the wake-up
========================

The wake-up was run again from the power-down operating point at slow
transistors and 125 C, and read against a level that had stopped moving.
The table below gives the finding in the form of the tables above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - Wake-up of 2.34 us at slow transistors and 125 C, and code 0 at
       slow_cold after a low-held power-down, both from held nodes that VB
       recharged through 400 kohm.
     - Wake-up limit missed, wrong codes
     - As X5.
     - Rows ``case_wake_slow_hot`` and ``case_held_low_conversion``.

..
   ==========================================================================
   datasheet.rst : PWDC8 datasheet
   ==========================================================================

===================================================================
PWDC8: 8-bit dual-slope pulse-width-to-digital converter, SG13G2
===================================================================

1. Description
==============

PWDC8 converts the duty cycle P of a 20 MHz phase-detector pulse train into an
8-bit code within 2 LSB of 256 P at every corner, without trim. It is built
from sg13_lv devices of the IHP SG13G2 kit for a 1.08 V to 1.32 V supply from
-40 C to 125 C.

For 256 cycles of the 10 MHz clock the pulse steers a 0.45 uA sink between the
summing node of an integrator and a dump node held at VDDA/2. The 32 pF
capacitor is then flipped, so the same sink discharges it while a counter
runs. Current, capacitance and clock period cancel. The code is the index of
the first falling-edge strobe at which the comparator sees the capacitor
empty. The comparator senses the two capacitor plates through its own input
capacitors, and both of its preamplifier stages store their offsets in every
reset, so the amplifier's and the comparator's offsets do not enter the code.

2. Block diagram
================

The analog blocks and the control logic are connected as shown below.

.. code-block:: text

                IREF                      VCM
                 |                         |
           +-----------+   IB_*   +-------------+
           |bias_mirror|--------->| vcm_buffer  |
           +-----------+          +-------------+
                 |                  | VCM
      PULSE  +----------------+   +-------------+  TAIL   +-----------------------------+
     ------->|steering_driver |-->|steering_cell|<------->|      integrator_core        |
             +----------------+   +-------------+  DUMP   | amp, steering pair, PHI_A/B |
             STEER, STEER_B ------------------------------>| and reset gates, 32 x 1 pF  |
                                                          +-----------------------------+
                                                             CAP_N | | CAP_P
                                                          +-----------------+
                                                          |   comparator    | DECISION
                                                          +-----------------+-----+
                                                                                  v
      CLK, PD, RST_N,          +--------------------------------------------------------+
      CONVERT, RATE[1:0]       | pwdc_control: synchroniser (always-on), sequencer,     |
     ------------------------->| counter and rate timer (switched supply), isolation    |--> CODE, VALID,
                               +--------------------------------------------------------+    OVERFLOW, BUSY,
                                                                                             WAITING

3. Pins
=======

The pins of the IP are listed in the table below.

================  =========  ===================================================================
Pin               Direction  Description
================  =========  ===================================================================
VDDA, VDDD        supply     analog and logic supplies, 1.08 V to 1.32 V, same voltage
VSS               ground     common ground
IREF              in         1 uA reference current, sunk to VSS in every mode
CLK               in         10 MHz conversion clock
PULSE             in         phase-detector pulse train at 20 MHz, duty P, edges of 0.05 to 0.1 ns
RST_N             in         asynchronous reset of the logic, active low
PD                in         power-down, active high, asynchronous
CONVERT           in         conversions repeat while high
RATE[1:0]         in         00 back-to-back; 01, 10, 11 one conversion every 1024, 4096, 16384
                             cycles while CONVERT is high
CODE[7:0]         out        last result, held until the next; low in power-down and reset
VALID             out        high for one cycle when CODE updates
OVERFLOW          out        the last conversion saturated at 255
BUSY              out        a conversion is in progress
WAITING           out        the rate timer waits between conversions
================  =========  ===================================================================

4. Operating conditions
=======================

The IP is specified over the conditions in the table below.

==========================  ==================  ==============================================================
Parameter                   Range               Note
==========================  ==================  ==============================================================
Supply VDDA = VDDD          1.08 V to 1.32 V    both supplies at the same voltage
Junction temperature        -40 C to 125 C
Reference current IREF      1 uA                from the system's bias source
Clock CLK                   10 MHz              0.5 ns edges in every bench
Pulse train PULSE           20 MHz, duty P      locked to CLK in frequency, any phase
PULSE edges                 0.05 ns to 0.1 ns   from an on-chip gate, and the model is characterised at both ends
Pulse and gap width         0.195 ns and up     one LSB of width is 0.195 ns
==========================  ==================  ==============================================================

The corners used for every figure are typical (tt, 1.20 V, 27 C), slow_cold
(ss, 1.08 V, -40 C, resistors high, MIM -10 %) and fast_hot (ff, 1.32 V,
125 C, resistors low, MIM +10 %).

5. Operation
============

A conversion runs through the phases below, counted in 100 ns clock cycles.
Every switch and steering control comes from a flip-flop.

================  ============  =====================================================
Phase             Cycles        Action
================  ============  =====================================================
Wake              20            after PD or RST_N release; integrator reset, auto-zero
Reset             4             the short opens at the fourth rising edge
Integrate         256           PULSE steers the sink into the summing node
Flip              2             the capacitor's plates exchange places
De-integrate      up to 256     continuous sink, strobe at every falling edge
Done              1             back to reset, VALID high for one cycle
================  ============  =====================================================

The code is the index, from 0, of the first strobe that sees the capacitor
empty. If none of strobes 0 to 255 does, the code is 255 and OVERFLOW is set.
While CONVERT is high, conversions repeat from Reset (RATE = 00) or start
every 1024, 4096 or 16384 cycles, counted from the start of the previous one,
with WAITING high in between. One conversion takes at most 519 cycles.

6. Electrical characteristics
=============================

The figures below come from one CI run of commit d5a9589 (``signoff run`` of
every configuration in a clean clone). Transistor figures use the extracted
integrator core and the other blocks on the schematic with estimated wire
loads. Model figures take their parameters from block runs on those netlists
at the same corner.

============================================  ============  ==========  =========  =========  ===========
Parameter                                     Limit         typical     slow_cold  fast_hot   Source
============================================  ============  ==========  =========  =========  ===========
Code error at 6.25 % (LSB)                    at most 2     0           0          1          transistors
Code error at 50 % (LSB)                      at most 2     0           1          0          transistors
Code error at 93.75 % (LSB)                   at most 2     0           1          0          transistors
Code error, whole IP from power-down (LSB)    at most 2     0                                 transistors
Code error after held nodes at 0.05 V (LSB)   at most 2                 0                     transistors
Power while converting (uW)                   at most 200   97.9                              transistors
Wake-up to 1 mV (us)                          at most 2     1.07        0.65       0.89       transistors
Wake-up to 1 mV, slow_cold at 125 C (us)      at most 2                 0.94                  transistors
Power-down current (uA)                       at most 2     0.13        0.08       1.71       transistors
Integrator phase margin, reset (deg)          at least 55   89.3        91.6       84.8       transistors
Integrator phase margin, integrate (deg)      at least 55   79.3        70.9       81.4       transistors
Other loops, least phase margin (deg)         at least 55   62.8        61.7       65.7       transistors
Comparator noise at 125 C (mV rms)            at most 0.5   0.36        0.33       0.43       .noise
Model against transistors at 50 % (LSB)       at most 1     0           1          0          model
Code error under mismatch, 30 samples         at most 2     1                                 model
DNL over all codes (LSB)                      at most 0.5   0.52        0.79       0.11       model
============================================  ============  ==========  =========  =========  ===========

The code error rows start from the benches' own power-down state, and the
row after held nodes at 0.05 V from a power-down that began with the
comparator's held nodes there, converting at 6.25 % (section 10). The wake-up
at 125 C uses slow transistors with the slow_cold supply and passives. The
DNL misses its limit at code 1 at typical and slow_cold (section 8). It is
the worse of PULSE edges of 0.05 and 0.1 ns. The
noise is an estimate from .noise, because ngspice has no periodic noise
analysis. The
logic passes its self-checking bench and the reset test with no failure, and
the routed logic has no violation and a hold slack of 0.13 ns at the fast
corner with a 5 % derate.

7. Transfer error
=================

The plot below shows the conversion error at the plates against duty, in LSB
with fractional resolution, at the three corners. The lines are the model's
fine duty sweep, characterised from PULSE edges of 0.1 ns (solid) and 0.05 ns
(dashed), and the dots are the transistor-level conversions. The code error
limit of 2 LSB and the 0.5 LSB within which the code is exact are marked.

.. image:: transfer.png

At fast_hot the transistor conversions lie up to 0.5 LSB below the model's
line at low duty. The model's leakage figure is the off current of the
steering device alone, while the conversions also carry about 0.65 nA of well
leakage from the PMOS halves of the switches on the summing node, which acts
for the whole window.

8. Linearity
============

The DNL of every code comes from a fine duty sweep of the model, with the
charge of runt pulses and gaps characterised on transistors at each corner.
Code 1 is narrow at typical and slow_cold, because a pulse below a threshold
width (0.175 ns at slow_cold) delivers no charge, while a wider one delivers
its width plus a gain of 0.08 to 0.13 ns from the steering pair's switching
charge. The runt region is characterised every 25 to 50 ps, from PULSE
edges of 0.05 and 0.1 ns, and the plot shows both.

.. image:: dnl.png

9. Mismatch
===========

The histograms below come from 30 fixed-seed samples at typical. Each sample
runs the steering pair and sink over 512 pulses and the comparator through
auto-zero and a 52 us hold on transistors with the kit's mismatch models, and
feeds the results to the model at 6.25, 50 and 93.75 % duty.

.. image:: mismatch.png

10. Wake-up and power-down
==========================

The integrator output settles to within 1 mV of its reset level after PD is
released, as the waveform below shows for the three corners. No block is
self-biased, and every bias comes from IREF. In power-down the logic supply
is switched off behind a stacked header, every analog branch is opened, and
the outputs are held low.

.. image:: wakeup.png

PD can rise at any time, also in the middle of a conversion. It clears the
release synchroniser at once, without a clock edge, and the sequencer is
reset to Wake. The conversion in progress is abandoned without VALID and its
count is lost. From the moment PD rises, the logic holds the levels listed
below.

==========================================  ===================================
Signal                                      Level in power-down
==========================================  ===================================
CODE[7:0], VALID, OVERFLOW, BUSY, WAITING   low
WINDOW, DEINT, STROBE, PHI_B                low
PHI_A, RESET_SWITCH, AUTO_ZERO              high
==========================================  ===================================

Every bias branch opens, the integrator output is pulled to VDDA and the
capacitor is left with no charge. The comparator's auto-zero switches stay
closed and tie its six held nodes to its held-gate level VB, which the open
VB string leaves at VDDA, so the held nodes wait a threshold or less below
VDDA whatever the conversion before left on them. No device of that tie draws
current. When PD falls again, the IP wakes as described above, and with
CONVERT high a new conversion starts from Reset. A conversion after a
power-down that began with the held nodes at 0.05 V reads the same code as
one from the benches' own power-down state (section 6).
WINDOW then rises 2.55 us after the release, which covers two synchroniser
edges, 20 cycles of Wake and 4 of Reset.

The waveform below shows the VDDA current, averaged over 50 ns, and the
integrator output when PD rises 32 cycles into Integrate (3.225 us after
WINDOW) with the clock and a 50 % pulse running. The figures in the next
table come from the powerdown_entry bench in the CI run of commit d5a9589,
with the extracted integrator core, the other blocks on the schematic and the
logic as RTL. The entry time is resolved in steps of 50 ns, one pulse
period. The logic supply is left out because the logic runs as RTL, and the
power-down current of section 6 covers both supplies.

=============================================  ==========  =========  =========  =========
Parameter                                      Limit       typical    slow_cold  fast_hot
=============================================  ==========  =========  =========  =========
VDDA current, last 1 us before PD (uA)                     68.2       56.6       93.5
PD to VDDA current settled within 2 uA (us)                0.1        0.1        0.1
VDDA current, 1.5 to 2 us after PD (uA)        at most 2   0.011      0.005      0.93
Capacitor voltage after PD (uV)                            0.09       0.04       6.7
Signals away from their power-down level       none        0          0          0
=============================================  ==========  =========  =========  =========

.. image:: powerdown.png

11. Layout
==========

The integrator core (amplifier, steering pair, switches and the 32 x 1 pF
array under its Metal4 shield) is drawn, checked by DRC and LVS in the
sign-off, and simulated from its extracted netlist in every bench. The
control logic is placed and routed by the kit's stock OpenROAD flow.

.. image:: integrator_core_layout.png

.. image:: logic_routed.png

12. Abnormal inputs
===================

Every abnormal input has a defined result, listed in the table below. The
logic bench runs each case on the RTL and on the synthesised netlist, and
``chip_wake`` runs PD release with the logic as transistors from three
starting states.

===================================  ===============================================================
Input                                Result
===================================  ===============================================================
PD raised during a conversion        conversion abandoned without VALID; outputs low at once, logic
                                     supply switched off
PD released                          22 clock edges to BUSY, also where PD falls while CLK is high
RST_N low                            as PD, with the supplies left on
PULSE stuck high                     CODE = 255 with OVERFLOW after the full de-integration
PULSE stuck low                      CODE = 0
CONVERT falls during a conversion    the conversion completes, then the logic idles with CODE held
CONVERT changes near a clock edge    BUSY rises on the third rising edge after CONVERT rises, or the
                                     fourth where it rises within 1 ns before an edge
RATE changes while CONVERT is high   takes effect two edges later
CONVERT falls in a timed wait        WAITING falls on the third edge, CODE held
PD raised in a timed wait            WAITING and the other outputs go low at once
CLK stops                            the logic holds its state until CLK returns
PD released after held nodes low     the comparator's held nodes are tied to VB in power-down, and the
                                     next conversion reads the code it reads from the benches' own
                                     power-down state
===================================  ===============================================================

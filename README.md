# PWDC8: 8-bit dual-slope pulse-width-to-digital converter

PWDC8 measures the duty cycle P of the XOR phase-detector output in the
phase-shifter self-calibration loop of an SG13G2 radar transceiver and returns
a code within 2 LSB of 256 P. It uses sg13_lv devices only, on a 1.08 V to
1.32 V supply from -40 C to 125 C, and needs no trim.

For 256 cycles of the 10 MHz clock the pulse steers a 0.45 uA sink between the
summing node of an integrator and a dump node clamped to Vcm. The 32 pF
capacitor is then flipped, so the same current from the same sink discharges
it while a counter runs. Current, capacitance and clock period cancel, and the
code is the index of the first falling-edge strobe at which the comparator sees
the capacitor empty. The comparator senses the two capacitor plates through its
own input capacitors, so neither the amplifier's offset and lag nor the drop
across the orientation switches enter the code. Its two preamplifier stages
each store their offset on the coupling capacitors of the next stage. The
integrator core (amplifier, steering pair, switches and the 32 x 1 pF array
under its shield) is drawn, and every bench simulates its extracted netlist.
A real-number SystemVerilog model runs the same control logic with its
current ratio, comparator residual, delay and leakage taken from block runs at
each corner, and gives the DNL over all codes and the spread under mismatch.
The logic goes through the kit's stock OpenROAD flow.

## 1 Block diagram

The analog blocks and the control logic are connected as shown below.

```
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
```

## 2 Pins

The pins of the IP are listed in the table below.

| Pin | Direction | Description |
|---|---|---|
| VDDA, VDDD | supply | analog and logic supplies, 1.08 V to 1.32 V, same voltage |
| VSS | ground | common ground |
| IREF | in | 1 uA reference current, sunk to VSS in every mode |
| CLK | in | 10 MHz conversion clock |
| PULSE | in | phase-detector pulse train at 20 MHz, duty P |
| RST_N | in | asynchronous reset of the logic, active low |
| PD | in | power-down, active high, asynchronous |
| CONVERT | in | conversions repeat while high; passes two flip-flops on the gated clock |
| CODE[7:0] | out | last result, held until the next; low in power-down and reset |
| VALID | out | high for one cycle when CODE updates |
| OVERFLOW | out | the last conversion saturated at 255 |
| BUSY | out | a conversion is in progress |
| RATE[1:0] | in | conversion rate while CONVERT is high: 00 back-to-back, 01, 10 and 11 one conversion every 1024, 4096 and 16384 cycles; passes two flip-flops on the gated clock |
| WAITING | out | the rate timer waits between conversions; low in power-down and reset |

### 2.1 Abnormal inputs

The control logic gives every abnormal input a defined result, listed in the
table below. The logic bench (`logic_bench`) runs each of them in Icarus,
around a behavioural stand-in of the analog blocks, on the RTL and on the
synthesised netlist, and `chip_wake` runs PD release with the logic as
transistors from three starting states.

| Input | Result |
|---|---|
| PD raised during a conversion | the conversion is abandoned without VALID; CODE, VALID, OVERFLOW and BUSY go low at once and the logic supply is switched off |
| PD released | two CLK edges, then 20 cycles of wake-up (22 edges to BUSY, also where PD falls while CLK is high); conversions start if CONVERT is high |
| RST_N low | as PD, with the supplies left on |
| PULSE stuck high | CODE = 255 with OVERFLOW, after the full 256-cycle de-integration |
| PULSE stuck low | CODE = 0 |
| CONVERT falls during a conversion | the conversion completes, then the logic idles in reset with CODE held |
| CONVERT changes near a clock edge | the synchroniser resolves it; BUSY rises on the third rising edge after CONVERT rises, or the fourth where it rises within 1 ns before an edge |
| RATE changes while CONVERT is high | it takes effect two edges later; a wait under way ends at once if the new interval has passed, and 00 starts the next conversion on the third edge |
| CONVERT falls in a timed wait | WAITING falls on the third edge and the logic idles with CODE held |
| PD raised in a timed wait | WAITING and the other outputs go low at once |
| CLK stops | the logic holds its state until CLK returns; there is no time-out |
| PD released after a power-down that began with the comparator's held nodes at 0.05 V | the held nodes are tied to VB in power-down, and the next conversion reads the same code as one from the benches' own power-down state (row `case_held_low_conversion`) |

## 3 Results

### 3.1 Sign-off rows

Every figure in the tables of sections 3.1 to 3.4 comes from one run of
`.ci/run` in a clean clone of commit d5a9589 with an empty HOME and `python3`
from a virtual environment that held pip alone, which runs `signoff run` on
both configurations in `signoff/`. The integrator core is
extracted from its layout (capacitance only) and every other block is on the
schematic with estimated wire loads. The corners are typical (tt, 1.20 V,
27 C), slow_cold (ss, 1.08 V, -40 C, MIM -10 %) and fast_hot (ff, 1.32 V,
125 C, MIM +10 %). The model's rows take their parameters from block runs on
the same netlists at the same corner.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| code_error at 6.25 % (LSB) | at most 2 | 0 | 0 | 1 | conversion |
| code_error at 50 % (LSB) | at most 2 | 0 | 1 | 0 | conversion |
| code_error at 93.75 % (LSB) | at most 2 | 0 | 1 | 0 | conversion |
| function_typical at 6.25 % (LSB) | at most 2 | 0 | | | chip |
| power (uW) | at most 200 | 97.9 | | | chip |
| wakeup (us) | at most 2 | 1.07 | 0.65 | 0.89 | wakeup |
| powerdown_current (uA) | at most 2 | 0.13 | 0.08 | 1.71 | powerdown |
| integrator_pm_reset (deg) | at least 55 | 89.3 | 91.6 | 84.8 | integrator_ac |
| integrator_pm_integrate (deg) | at least 55 | 79.3 | 70.9 | 81.4 | integrator_ac |
| loops_pm (deg) | at least 55 | 62.8 | 61.7 | 65.7 | loops_ac |
| comparator_noise at 125 C (mV rms, estimate from .noise) | at most 0.5 | 0.36 | 0.33 | 0.43 | comparator_noise |
| model_agreement, model against transistors at 50 % (LSB) | at most 1 | 0 | 1 | 0 | conversion |
| code_error_mismatch, 30 samples at typical (LSB) | at most 2 | 1 | | | model_mismatch |
| dnl (LSB, model, worse of 0.05 and 0.1 ns PULSE edges) | at most 0.5 | 0.52, unmet | 0.79, unmet | 0.11 | model_linearity |
| logic_bench (failures) | 0 | 0 | | | logic_bench |
| reset_test (unknown outputs) | 0 | 0 | | | reset_test |
| route_violations | 0 | 0 | | | flow |
| setup_slack_slow, hold_slack_slow (ns) | at least 0 | 9.43, 0.38 | | | flow |
| setup_slack_fast, hold_slack_fast (ns) | at least 0 | 9.77, 0.13 | | | flow |

The stretch row (code error within 1 LSB) is met wherever the code error is 0
or 1. The power is 81.8 uW of analog and driver supplies over the conversion
and 16.1 uW of logic from its transistor window. The analog part rose from
65.7 uW with the comparator's 14 uA VB string (design notes 2.13), and the
power-down current at fast_hot from 1.65 uA with the string's 5 um power-down
switch. The logic's budget of 32
flip-flops in the plan is revised to 51: the rate timer adds a two-stage RATE
synchroniser, a 14-bit interval counter and the WAITING flip-flop, held while
RATE is 00. The logic window rose from 11.0 uW (CI of 432e91f) to 16.1 uW with
them and the latch gate of the release synchroniser. The DNL misses at typical
and slow_cold at code 1 (section 3.4) and stands in `signoff/pending`. The flow's rows come
from one ORFS run that times the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners with 5 % early and late derates; the setup figures are set by
the 10 ns bound on the asynchronous inputs PD, RST_N and CONVERT, and the
worst clocked setup slack is 28.3 ns at the slow corner.

### 3.2 Conversion error with fractional resolution

Each conversion prints its error in LSB twice: the instant at which the plate
voltage crosses zero in de-integration, and the instant at which the
comparator's input (GP - GN) returns to its level when auto-zero opens, each
in clock cycles after DEINT rises, less 256 P. The code is exact while the
figure lies between -0.5 and 0.5. The table below gives both from the same CI
run, as plates / comparator.

| Duty | typical | slow_cold | fast_hot |
|---|---|---|---|
| 6.25 % | -0.06 / -0.06 | 0.28 / 0.27 | -0.59 / -0.59 |
| 50 % | 0.15 / 0.15 | 0.50 / 0.49 | -0.26 / -0.28 |
| 93.75 % | 0.30 / 0.29 | 0.78 / 0.76 | -0.05 / -0.09 |

The error exceeds the 0.45 LSB deterministic budget at slow_cold and fast_hot,
so the stretch row fails there, and the item stands in `signoff/pending`
(`error_budget`). At fast_hot the three points fit -0.62 (1 - P) LSB, a
current of about 1.1 nA into the summing node against the sink: the PMOS
halves of the switches on S and the plates leak about 36 pA per 0.5 um from
their wells, and the 6 um half of the plate short alone about 0.44 nA. A core
with NMOS alone on S cut the leakage twelvefold and read 16 with -0.14 LSB at
fast_hot and 6.25 %, but broke the comparator's wake-up at slow_cold, so it
was taken back (design notes 2.13, 4.17, 4.18). At typical and slow_cold the
growth follows the pulse path's shrink spread (row pulse_shrink_spread).

### 3.3 Project rows

The project's own configuration holds review cases, the budget lines of the
deterministic error and the drawn core as rows. The figures below come from
the same CI run.

| Row | Bound | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| case_plate_sensing, code error at 93.75 % (LSB) | at most 2 | 0 | 1 | 0 | conversion |
| case_wake_slow_hot, wake-up at slow_cold with temp 125 (us) | at most 2 | | 0.94 | | wakeup |
| case_held_low_conversion, code error at 6.25 % after held nodes at 0.05 V (LSB) | at most 2 | | 0 | | conversion |
| case_pd_release_wake (edges to BUSY, three starting states) | exactly 22 | 22, 22, 22 | | | chip_wake |
| case_wake_reset_hold (V) | at most 0.12 | 0.0004 | | | chip_wake |
| case_wake_rail_dip (mV) | at most 50 | 41.2 | | | chip_wake |
| comparator_residual (mV) | within 0.14 | 0.012 | 0.004 | 0.124 | comparator_hold |
| comparator_delay (ns) | at most 5 | 3.52 | 4.66 | 2.32 | comparator_hold |
| pulse_shrink_spread, pulses and gaps of 0.1 to 25 ns (ps) | at most 30 | 198.4 | 402.9 | 147.1 | pulse_charge |
| core_reset_settle (us) | at most 0.4 | 0.13 | 0.25 | 0.12 | core_reset |
| core_area (um2) | at most 100000 | 85901 | | | integrator_core layout |
| powerdown_entry_current, 2 us after PD in Integrate (uA) | at most 2 | 0.011 | 0.005 | 0.93 | powerdown_entry |
| powerdown_entry_outputs (outputs away from their power-down level) | 0 | 0 | 0 | 0 | powerdown_entry |

The shrink spread counts the 0.1 ns pulse and gap since the CI run of 22d6f82. The present
driver loses the 0.1 ns pulse at every corner (a shrink of 99 to 104 ps), so
the figures at typical and fast_hot are twice those without the 0.1 ns points
(98.7 and 43.5 ps in the CI run of 6490519). TAIL moves by 102, 151 and
97 mV at the edges of a 1 ns pulse at typical, slow_cold and fast_hot, and the
S device passes under 0.01 nA with PULSE low (`pulse_charge`). The rail dip
rose from 34 to 41 mV with the rate timer's 19 flip-flops on the switched
rail. VCM stays within the plan's target of 20 mV of VDDA/2 (a design target, not a
limit of the specification): 1.9, 4.1 and 1.6 mV (`wakeup`).

Each conversion also prints how far the comparator's held nodes lie from VB
just before auto-zero ends. From the benches' own power-down state the
largest is 0.22, 26.5 and 0.03 mV at typical, slow_cold and fast_hot, set by
GP and GN at slow_cold, where the plates' rise from their wake-up undershoot
lifts them above VB and the narrow switches conduct little in that direction
(design notes 2.15). After held nodes at 0.05 V it is 15.4 mV below VB at
slow_cold, with VB itself 15 mV below its final level (design notes 2.14).
GP and GN lie within 0.17 mV of each other in every run, and the held start
reads code 16, as the benches' own state does.

### 3.4 Model

The real-number model (`model/pwdc_model.sv`) runs the same control RTL as
the transistors. A steered pulse of width w after a gap g adds
I (w - s(w, g)) to the charge on C, where the shrink s is read from block runs
of the steering driver, sink and pair at widths and gaps from 0.1 to 25 ns at
the same corner, 25 to 50 ps apart below 0.3 ns. Leakage into S acts with the orientation's sign, the
de-integration removes (I + I_leak) per unit time, and at strobe j the
comparator reads the charge at t_j less its delay against C times its
threshold, both from `comparator_hold`. Each model bench characterises what it
needs itself. The model is compared with the transistors inside `conversion`
at 50 %, whose block runs (charge at 0.1 ns edges and comparator) go beside
the transistor conversion as a second process, and the model converts the
same duty after it. `model_linearity` characterises the charge from PULSE
edges of 0.05 and 0.1 ns, the ends of the accepted range, and keeps the worse
DNL. The table below gives the figures of the CI run.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| model code at 50 % / transistor code | 128 / 128 | 128 / 129 | 128 / 128 |
| model plate error at 50 % (LSB) | 0.18 | 0.43 | -0.06 |
| DNL at 0.05 / 0.1 ns edges (LSB), at code 1 | 0.52 / 0.52 | 0.79 / 0.79 | 0.10 / 0.11 |
| CPU of the conversion at 50 %, with its block runs (s) | 669 | 679 | 686 |
| CPU of model_linearity (s) | 332 | 365 | 347 |

Over 30 mismatch samples at typical the worst code error over 6.25, 50 and
93.75 % was 0 in 20 samples and 1 in 10. Each sample gives the model its own
shrink of a 0.1 ns pulse, a 0.1 ns gap and 3.125 and 25 ns pulses and gaps
from `mismatch_pulse`, so mismatch bends both ends of the transfer.

### 3.5 Schematic against extracted core

The core's schematic has no wire loads since it was drawn. The schematic
phase margins below come from `signoff sim --schematic` runs of commit
432e91f, whose comparator had no power-down tie, the schematic reset settling
from `signoff sim --schematic` runs of commit d5a9589, and the extracted
figures from the CI run of d5a9589. With the present comparator the schematic
`integrator_ac` at slow_cold fell back to a transient operating point, which
left the amplifier's input near ground, and gave no figure (design notes
6.11).

| Figure | Netlist | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| integrator_pm_reset (deg) | schematic, 432e91f | 96.1 | 102.9 | 90.1 |
| | extracted | 89.3 | 91.6 | 84.8 |
| integrator_pm_integrate (deg) | schematic, 432e91f | 98.6 | 101.1 | 95.1 |
| | extracted | 79.3 | 70.9 | 81.4 |
| core_reset_settle (us) | schematic | 0.12 | 0.20 | 0.12 |
| | extracted | 0.13 | 0.25 | 0.12 |

The integrating phase margin falls by up to 30 degrees, because the shield
puts 598 fF from CAP_P to ground (design notes 7.7). The extraction gives
4.06 fF of wiring on CAP_N, the plate that moves to S at the flip, against the
5 fF of the flip budget, and the shield adds 1.98 pF to C.

![Integrator core layout](doc/integrator_core_layout.png)

### 3.6 Runs outside CI

These runs were made once, at the corners named, and are not repeated by CI.

| Run | Result |
|---|---|
| `make chip`, typical, logic as transistors | stopped with a time step too small at 30.30 us, at the strobe edge before VALID, after about 7,100 s of CPU (235 s per simulated us); no code or power |
| first 2 us of `chip.sp` at default tolerances | 469 s of CPU |
| `make -j8 end-codes`, typical, slow_cold and fast_hot, 0.1 ns edges, extracted core (commit 66950d4), each code also from held nodes at 0.05 V | codes 1, 2, 254 and 255 read 1, 2, 254 and 255 at typical, 1, 3, 254 and 255 at slow_cold, where code 255 has a plate error of 1.77 LSB, and 1, 2, 253 and 254 at fast_hot, where the latch inputs droop through the long hold (design notes 2.16); the held start read the same codes everywhere (`doc/end_codes.txt`). Commit c06cccd, with the comparator before its power-down tie, read 254 and 255 at fast_hot |
| `make end-codes` with switches onto S as NMOS alone (design notes 4.18, not kept) | every code read 0: the comparator's replica level VB collapsed at PD release |
| `make crossed`, schematic core, netlists of commit c08d931, wake-up read against its final level | every row met at slow_hot, fast_cold_low, slow_fast_passives and fast_slow_passives (table below) |
| `mismatch_pulse`, typical, 30 samples, schematic core (commit 794eb96) | error over 512 pulses, sigma 0.17, 0.18 and 0.17 LSB at 6.25, 50 and 93.75 % |
| `mismatch_comparator`, typical, 30 samples, deck of f0bb138 | threshold after auto-zero and 52 us from -0.58 to 0.62 LSB, sigma 0.26 LSB, every sample ended |
| latch noise cross-check, typical, 200 strobes with trrandom sources (seeds 1 and 2) | S-curve sigma 1.29 mV at the latch inputs against 1.30 mV from `comparator_noise` (design notes 2.12) |
| leakage into S, extracted core held in orientation A at fast_hot | 0.65 nA (design notes 4.18) |
| `powerdown_entry` with PD halfway through Integrate, `signoff sim` at the three corners, extracted core | VDDA current 0.012, 0.005 and 0.88 uA after 2 us, settled within 0.1 us, no output away from its power-down level, about 10 CPU-minutes each (design notes 6.7) |
| `model_linearity` at typical with `model_charge` sampling the runt region every 25 ps, `signoff sim` | DNL 0.52 LSB at code 1 (design notes 3.14) |
| `model_linearity` from PULSE edges of 0.05 and 0.1 ns, `signoff sim` at each corner, extracted core (commit 996806c) | DNL at code 1 of 0.516 and 0.523 LSB at typical, 0.789 and 0.789 LSB at slow_cold, 0.102 and 0.109 LSB at fast_hot; `model_charge` took 171 to 205 s of CPU an edge (191 and 177 s at typical), and a whole run 497 to 527 s (design notes 9.5) |
| `model_mismatch` at typical, samples 1 and 2 (`--samples 2`, the fewest `signoff sim` takes), extracted core (commit 4d51d43) | code error 0 in both; shrink of a 0.1 ns pulse 102.8 and 103.2 ps, of a 0.1 ns gap -98.1 and -95.1 ps, of a 25 ns pulse -15.2 and -15.5 ps; 94 and 103 s of CPU a sample, of which `mismatch_pulse` 60 and 69 s |
| four steering driver variants at slow_cold, scratch decks of the `model_charge` circuit | none passed a 0.15 ns pulse with the gain of longer ones (design notes 3.14) |
| `pulse_charge` with 0.1 ns pulses and gaps counted, present driver, `signoff sim` at each corner (commit 6fc9aae) | spread 402.9, 198.4 and 147.1 ps at slow_cold, typical and fast_hot; the 0.1 ns pulse is lost (+100 ps) at every corner; TAIL moves 151, 102 and 97 mV at the edges of a 1 ns pulse; S device off current under 0.01 nA (design notes 3.19) |
| low-swing steering driver between VHI and a replica VLO rail (commit 1ce76fd, not kept), `signoff sim` | `pulse_charge` 362.2, 199.6 and 186.0 ps at slow_cold, typical and fast_hot, 0.1 ns pulses still lost; `powerdown` 2.18 uA at fast_hot, over the 2 uA limit; `wakeup` 0.98 us at slow_cold (design notes 3.15 to 3.22) |
| `conversion` at slow_cold and 50 %, merged bench with the model, `signoff sim` (commit 8c853b5) | transistors 129 (plate error 0.50 LSB), model 128, model_delta_lsb 1; 1,184 s of CPU, of which 968 s in the conversion and 216 s in the block runs beside it |
| comparator with power-down switches to VB and a 5.6 uA VB string (not kept), `signoff sim` one corner each | `wakeup` 0.80 us at slow_cold, `comparator_hold` 0.118 mV at fast_hot, `powerdown` 1.65 uA at fast_hot, sample 22 of 30 of `mismatch_comparator` at typical stopped (design notes 2.13) |
| `conversion` with trapezoidal integration, `signoff sim` at the three corners and 6.25, 50 and 93.75 %, deck of commit 64c1c0e | code 0 at every slow_cold point, and 0.03 LSB away from gear at typical and 6.25 %, so gear is kept (design notes 6.9) |
| `conversion` at slow_cold and 6.25 %, gear, from that run's power-down state set by .ic (scratch deck) | code 0, with the comparator inputs held at 0.15 V through auto-zero (design notes 2.14) |
| `wakeup` at slow_cold with temp 125 and `conversion` at slow_cold, 6.25 % and held nodes started at 0.05 V, `signoff sim`, comparator of commit 8d7e20f | 2.34 us, and code 0 (16 LSB) (design notes 2.13, 2.14) |
| comparator with 4u x 1u and 2u x 1u auto-zero switches (first cut, not kept), `signoff sim` | `comparator_hold` 0.268 mV at fast_hot; `wakeup` 0.91, 1.29 and 0.85 us at typical, slow_cold and fast_hot, 0.97 us at slow_cold with temp 125 (design notes 2.15) |
| all six auto-zero switches at 0.3, 0.5 and 1 um by 1 um, `comparator_hold` at fast_hot | 0.113, 0.125 and 0.152 mV (design notes 2.15) |
| VB string at 15 and 20 times the level's current, `conversion` at slow_cold, 6.25 %, held nodes started at 0.05 V | code 16; held nodes within 10.3 and 6.3 mV of VB as auto-zero ends, against 15.4 mV at ten times (design notes 2.14) |
| `mismatch_comparator` sample 2 of 30 at typical, comparator of commit c08d931, scratch copies of its deck | stopped at a strobe edge with a time step too small under the 5 ns step cap; ended under a 2 ns cap, trapezoidal integration, and abstol 1e-13 with chgtol 1e-16, at thresholds of -0.169, -0.170 and -0.169 mV (the bench now uses the 2 ns cap) |
| `integrator_ac --schematic` at the three corners, comparator of commit d5a9589, with and without a .nodeset of VDDA/2 on the summing nodes and amplifier inputs | without it slow_cold fell back to a transient operating point and gave no figure; with it slow_cold converged (102.6 and 101.1 degrees) and typical fell back instead, so the bench is unchanged (design notes 6.11) |

The crossed corners combine the specification's ranges in ways the locked
corners do not: slow_hot (ss, 1.08 V, 125 C, res wcs, MIM bcs), fast_cold_low
(ff, 1.08 V, -40 C, res bcs, MIM wcs), slow_fast_passives (ss, 1.08 V, -40 C,
res bcs, MIM wcs) and fast_slow_passives (ff, 1.32 V, 125 C, res wcs, MIM bcs).
The table below gives their figures. No block stopped working there.

| Row | slow_hot | fast_cold_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| wakeup (us) | 1.09 | 1.09 | 0.76 | 0.74 |
| powerdown_current (uA) | 0.18 | 0.11 | 0.08 | 1.71 |
| integrator_pm_reset (deg) | 92.9 | 96.7 | 98.6 | 91.7 |
| integrator_pm_integrate (deg) | 93.4 | 100.2 | 97.3 | 98.2 |
| loops_pm (deg) | 63.5 | 63.4 | 64.8 | 61.3 |
| comparator_noise (mV rms), latch simulated | 0.33 | 0.23 | 0.24 | 0.32 |

### 3.7 CI time

The CI run of commit d5a9589 took 2,218 s (37 minutes) of wall time on eight
cores with eight workers, exit 0, with `SIGNOFF PASS` for integrator_core and
`SIGNOFF OPEN` for pwdc, and 251 minutes of user and 1.4 minutes of system
CPU. Nothing else ran on the machine. The spec check of pwdc took 1,840 s and
its three faults 342 s. The machine ran faster than in the earlier CI runs:
`pulse_charge`, which no change since touched, took 159 to 175 s against 287
to 341 s in the run of commit 22d6f82 (4,213 s in all). The comparator's tie
in power-down also shortened every run that starts from power-down: a
conversion at slow_cold and 6.25 % took 377 s against 542 s with the floating
held nodes in `signoff sim` runs on the same machine.

The table below gives the CPU of each bench in the run of d5a9589. Commands
print their own CPU, and the wall time of a deck bench stands in for its
CPU, because each ngspice run has one thread.

| Bench | Runs | Each (s) | Total (CPU-min) |
|---|---|---|---|
| conversion at 6.25 %, and after held nodes at 0.05 V | 4 | 362 to 394 | 25 |
| conversion at 50 %, with the model's block runs beside it | 3 | 669 to 686 | 34 |
| conversion at 93.75 % | 3 | 684 to 748 | 36 |
| chip (conversion and logic window) | 1 | 889 | 15 |
| chip_wake | 3 | 413 to 425 | 21 |
| model_mismatch | 30 | 86 on average, 96 at most | 43 |
| model_linearity | 3 | 332 to 365 | 17 |
| powerdown | 3 | 308 to 352 | 16 |
| pulse_charge | 3 | 159 to 175 | 8 |
| powerdown_entry | 3 | 96 to 100 | 5 |
| wakeup (four runs), integrator_ac, loops_ac, comparator_noise, comparator_hold | 16 | 4 to 160 | 11 |
| logic_bench, reset_test, flow | 3 | 5, 17 and 126 | 2 |
| faults (logic, Miller capacitor, pulse buffer) | 3 | about 8, 73 and 341 of wall time | 7 |

The total is about 240 CPU-minutes, and the run's own count of 252 includes
the set-up, the layout checks and the faults' parallel work. A machine with
two cores of the same speed needs at least 126 minutes of wall time, so it
cannot run CI inside its 120 minutes. Only faster conversions would change
that, and trapezoidal integration, which saved 20 to 37 % of a conversion's
CPU, moved the figures and lost the comparator's state at slow_cold (design
notes 6.9). A larger step cap does not help either (design notes 6.4),
because the pulse and clock edges set the time points.

## 4 Getting started

The project needs the `signoff` command, which is installed on the design
machines and judges every row of the specification. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list in `signoff/pending`. The project also needs ngspice, Yosys
with read_slang, Icarus Verilog, KLayout, Magic, netgen and the ihp-sg13g2 kit
under `$PDK_ROOT`. `make setup` stops when one of these tools is missing. It
runs first in `make all`, on which every command below depends.

The code imports three packages from PyPI: pytest, gdstk and matplotlib
(which brings numpy). `make setup` installs each one that `python3` cannot
import, with pip, into the environment that `python3` runs in, so a virtual
environment first on `PATH` works too. `signoff` runs under its own
interpreter, and the bench scripts need the standard library alone.

One conversion at typical, at 50 % duty, which prints the code and its
fractional error, and the model's code and errors at the same duty:

    make conversion

The tests and the whole sign-off of every configuration in `signoff/`, as CI
runs them:

    make test

These runs are kept out of CI, and their results are recorded in section 3.

| Command | Run |
|---|---|
| `make layout` | draws the integrator core into `build/layout/integrator_core.gds` |
| `make chip` | one whole conversion at typical with the logic as transistors |
| `make chip-wake` | the three wake-up runs of `chip_wake`, outside the sign-off |
| `make -j4 end-codes` | codes 1, 2, 254 and 255 at typical, slow_cold and fast_hot with 0.1 ns edges, each also from held nodes at 0.05 V (the `at` of row `case_held_low_conversion`), into `doc/end_codes.txt` |
| `make flow` | the stock ORFS flow of the logic into `build/flow`, timed at the slow and fast corners |
| `make flow-image` | the routed logic's view, `doc/logic_routed.png`, from that run |
| `make crossed` | the short benches at the crossed corners of `runs/crossed.toml` |

The layout view is made from the GDS by
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py -rd gds=build/layout/integrator_core.gds -rd png=doc/integrator_core_layout.png`.

## 5 Repository

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `pwdc_core.sp` and `pwdc.sp` at top level |
| `design/` | gm/ID tables (`gmid.py`) and one sizing script a block |
| `layout/` | gdstk script of the integrator core, its kit PCells and the layout view |
| `model/` | real-number model of the analog part and its testbench |
| `flow/` | ORFS configuration, constraints and the flow script of the logic |
| `rtl/` | `pwdc_control.sv`, the synthesisable control logic |
| `synth/` | Yosys script; `tools/netlist_spice.py` turns its netlist into SPICE |
| `benches/` | ngspice testbenches and the measurement includes |
| `tools/` | settling reader, the conversion, chip and chip_wake runners, the model's benches, the logic bench and reset test runners, and the flow's report reader |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `runs/` | configuration of the crossed-corner runs |
| `tests/` | pytest tests, the logic testbenches (`tests/logic/`), planted faults and test inputs |
| `doc/` | design review, design notes, end-code record and the layout view |

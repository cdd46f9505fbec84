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
own auto-zeroed input capacitors, so neither the amplifier's offset and lag nor
the drop across the orientation switches enter the code.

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
   CLK, PD, RST_N, CONVERT  +--------------------------------------------------------+
  ------------------------->| pwdc_control: synchroniser (always-on), sequencer and   |
                            | counter (switched supply), output isolation            |--> CODE, VALID,
                            +--------------------------------------------------------+    OVERFLOW, BUSY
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
| CONVERT | in | conversions repeat while high; sampled on rising CLK edges |
| CODE[7:0] | out | last result, held until the next; low in power-down and reset |
| VALID | out | high for one cycle when CODE updates |
| OVERFLOW | out | the last conversion saturated at 255 |
| BUSY | out | a conversion is in progress |

### 2.1 Abnormal inputs

The control logic gives every abnormal input a defined result, listed in the
table below. These follow from `rtl/pwdc_control.sv`; no bench runs them yet,
because the self-checking logic testbench is on the pending list.

| Input | Result |
|---|---|
| PD raised during a conversion | the conversion is abandoned without VALID; CODE, VALID, OVERFLOW and BUSY go low at once and the logic supply is switched off |
| PD released | two CLK edges, then 20 cycles of wake-up; conversions start if CONVERT is high |
| RST_N low | as PD, with the supplies left on |
| PULSE stuck high | CODE = 255 with OVERFLOW, after the full 256-cycle de-integration |
| PULSE stuck low | CODE = 0 |
| CONVERT falls during a conversion | the conversion completes, then the logic idles in reset with CODE held |
| CLK stops | the logic holds its state until CLK returns; there is no time-out |

## 3 Results

Every figure below comes from one `signoff run signoff/pwdc.toml` in a clean
clone of commit 5e5ca16 through `.ci/run` (the CI command), on the schematic
with estimated wire loads and the kit's models. Nothing is drawn or extracted
yet, and no figure comes from the real-number model, which is not built yet.
The corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C,
MIM -10 %) and fast_hot (ff, 1.32 V, 125 C, MIM +10 %).

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| code_error at 6.25 % (LSB) | at most 2 | 0 | 0 | 1 | conversion |
| code_error at 50 % (LSB) | at most 2 | 0 | 0 | 0 | conversion |
| code_error at 93.75 % (LSB) | at most 2 | 0 | 1 | 0 | conversion |
| function_typical at 6.25 % (LSB) | at most 2 | not measured (1) | | | chip |
| power (uW) | at most 200 | not measured (1) | | | chip |
| wakeup (us) | at most 2 | 0.84 | 1.30 | 0.63 | wakeup |
| VCM error against VDDA/2 (mV) | within 20 | 1.9 | 4.1 | 1.6 | wakeup |
| powerdown_current (uA) | at most 2 | 0.07 | 0.04 | 1.45 | powerdown |
| integrator_pm_reset (deg) | at least 55 | 95.4 | 99.6 | 91.0 | integrator_ac |
| integrator_pm_integrate (deg) | at least 55 | 93.3 | 90.4 | 91.0 | integrator_ac |
| loops_pm (deg) | at least 55 | 62.9 | 61.8 | 65.8 | loops_ac |
| comparator_noise at 125 C (mV rms, estimate from .noise) | at most 0.5 | 0.41 | 0.40 | 0.41 | comparator_noise |

(1) The chip run (every block and the synthesised logic as transistors) stops
3.15 us in, at a clock edge during wake-up, with a time step too small. The
three chip rows stand in `signoff/pending` as not measured. The conversion
bench, with the same analog netlists and the logic in Icarus, gives the codes
above.

The rows of the model (model_agreement, code_error_mismatch, dnl) and of the
logic sign-off (logic_bench, reset_test and the flow's rows) have no bench yet
and stand in `signoff/pending` with every other open item. The stretch row
(code error within 1 LSB) is met wherever the code error is 0 or 1.

## 4 Getting started

The project needs the `signoff` command, which is installed on the design
machines and judges every row of the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
on the pending list in `signoff/pending`. It also needs ngspice, Yosys with
read_slang, Icarus Verilog and the ihp-sg13g2 kit under `$PDK_ROOT`. pytest is
installed from PyPI by the first command that needs it.

One conversion at typical, at 50 % duty, which prints the code:

    make conversion

The tests and the whole sign-off, as CI runs them:

    make test

## 5 Repository

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `pwdc_core.sp` and `pwdc.sp` at top level |
| `design/` | gm/ID tables (`gmid.py`) and one sizing script a block |
| `rtl/` | `pwdc_control.sv`, the synthesisable control logic |
| `synth/` | Yosys script; `tools/netlist_spice.py` turns its netlist into SPICE |
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, planted faults and test inputs |
| `doc/` | design review and design notes |

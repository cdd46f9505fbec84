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
| CONVERT | in | conversions repeat while high; passes two flip-flops on the gated clock |
| CODE[7:0] | out | last result, held until the next; low in power-down and reset |
| VALID | out | high for one cycle when CODE updates |
| OVERFLOW | out | the last conversion saturated at 255 |
| BUSY | out | a conversion is in progress |

### 2.1 Abnormal inputs

The control logic gives every abnormal input a defined result, listed in the
table below. The results follow from `rtl/pwdc_control.sv`. No bench runs them
yet, because the self-checking logic testbench is on the pending list, except
PD release, which `chip_wake` runs from three starting states of the logic.

| Input | Result |
|---|---|
| PD raised during a conversion | the conversion is abandoned without VALID; CODE, VALID, OVERFLOW and BUSY go low at once and the logic supply is switched off |
| PD released | two CLK edges, then 20 cycles of wake-up (22 edges to BUSY in `chip_wake`); conversions start if CONVERT is high |
| RST_N low | as PD, with the supplies left on |
| PULSE stuck high | CODE = 255 with OVERFLOW, after the full 256-cycle de-integration |
| PULSE stuck low | CODE = 0 |
| CONVERT falls during a conversion | the conversion completes, then the logic idles in reset with CODE held |
| CONVERT changes near a clock edge | the synchroniser resolves it, and the change takes effect two or three edges later |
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
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list in `signoff/pending`. The project also needs ngspice, Yosys
with read_slang, Icarus Verilog, KLayout, Magic, netgen and the ihp-sg13g2 kit
under `$PDK_ROOT`. pytest and gdstk are installed from PyPI by the first
command that needs them.

One conversion at typical, at 50 % duty, which prints the code and its
fractional error:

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
| `make -j2 end-codes` | codes 1, 2, 254 and 255 at slow_cold with 0.1 ns edges, into `doc/end_codes.txt` |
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
| `rtl/` | `pwdc_control.sv`, the synthesisable control logic |
| `synth/` | Yosys script; `tools/netlist_spice.py` turns its netlist into SPICE |
| `benches/` | ngspice testbenches and the measurement includes |
| `tools/` | settling reader and the chip and chip_wake runners |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `runs/` | configuration of the crossed-corner runs |
| `tests/` | pytest tests, planted faults and test inputs |
| `doc/` | design review, design notes, end-code record and the layout view |

// =============================================================================
// reset_bench.sv : unknown outputs of the conversion control after reset
// =============================================================================
`timescale 1ns/1ps

module reset_bench;
  logic clk = 1'b0;
  always #50 clk = ~clk;

  logic pd      = 1'b0;
  logic rst_n   = 1'b1;
  logic convert = 1'b1;
  logic [1:0] rate = 2'b01;

  logic pulse = 1'b0;
  initial begin
    #13.7;
    forever begin
      pulse = 1'b1;
      #20.0;
      pulse = 1'b0;
      #30.0;
    end
  end

  wire [7:0] code;
  wire       valid, overflow, busy, waiting;
  wire       window, deint, strobe, phi_a, phi_b, reset_switch, auto_zero;
  wire       decision;

  pwdc_control dut (
    .clk, .pd, .rst_n, .convert, .decision, .rate,
    .code, .valid, .overflow, .busy,
    .window, .deint, .strobe, .phi_a, .phi_b, .reset_switch, .auto_zero, .waiting
  );

  pwdc_analog_standin analog (
    .window, .deint, .strobe, .pulse, .phi_a, .phi_b, .reset_switch, .auto_zero, .decision
  );

  // every flip-flop and latch of the control from a seed
  `include "seed_state.svh"

  // ---------------------------------------------------------------------------
  // Unknown outputs after reset
  // ---------------------------------------------------------------------------
  // Each output bit counts once if it is ever X or Z from 1 ns after the
  // reset input is asserted to the end of the run.
  localparam int OUTPUTS = 19;

  bit                 armed = 1'b0;
  logic [OUTPUTS-1:0] ever_unknown = '0;

  function automatic logic [OUTPUTS-1:0] outputs();
    return {code, valid, overflow, busy, waiting, window, deint, strobe, phi_a, phi_b, reset_switch, auto_zero};
  endfunction

  task automatic sample();
    logic [OUTPUTS-1:0] now = outputs();
    if (armed)
      for (int index = 0; index < OUTPUTS; index++)
        if (now[index] !== 1'b0 && now[index] !== 1'b1) ever_unknown[index] = 1'b1;
  endtask

  always @(posedge clk) begin #1 sample(); end
  always @(negedge clk) begin #1 sample(); end
  always #10 sample();

  int seed;
  bit by_power_down;
  int unknown;

  initial begin
    if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("power_down=%d", by_power_down)) begin
      $display("Error: give +seed=N (0 leaves the registers unknown) and +power_down=0 or 1");
      $finish;
    end

    // A seeded state runs free for three cycles before reset.
    #10;
    if (seed != 0) seed_state(seed);
    #300;

    if (by_power_down) pd = 1'b1;
    else               rst_n = 1'b0;
    #1;
    armed = 1'b1;
    sample();
    #500;
    pd    = 1'b0;
    rst_n = 1'b1;

    // Wake and two conversions 1024 cycles apart
    repeat (1600) @(posedge clk);

    unknown = 0;
    for (int index = 0; index < OUTPUTS; index++) unknown += ever_unknown[index];
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule

// =============================================================================
// chip_gates.v : PWDC8 logic top over the synthesised netlists
// =============================================================================
// Compile this file first: the synthesised modules carry no timescale and
// take this one.
`timescale 1ns/1ps

module pwdc_control (
  input  wire       clk,
  input  wire       pd,
  input  wire       rst_n,
  input  wire       convert,
  input  wire       decision,
  input  wire [1:0] rate,
  output wire [7:0] code,
  output wire       valid,
  output wire       overflow,
  output wire       busy,
  output wire       window,
  output wire       deint,
  output wire       strobe,
  output wire       phi_a,
  output wire       phi_b,
  output wire       reset_switch,
  output wire       auto_zero,
  output wire       waiting
);
  wire       run;
  wire [7:0] held_code;
  wire       held_valid, held_overflow, held_busy, held_waiting;

  pwdc_always_on u_always_on (
    .clk(clk), .pd(pd), .rst_n(rst_n), .run(run),
    .\held_code[0] (held_code[0]), .\code[0] (code[0]),
    .\held_code[1] (held_code[1]), .\code[1] (code[1]),
    .\held_code[2] (held_code[2]), .\code[2] (code[2]),
    .\held_code[3] (held_code[3]), .\code[3] (code[3]),
    .\held_code[4] (held_code[4]), .\code[4] (code[4]),
    .\held_code[5] (held_code[5]), .\code[5] (code[5]),
    .\held_code[6] (held_code[6]), .\code[6] (code[6]),
    .\held_code[7] (held_code[7]), .\code[7] (code[7]),
    .held_valid(held_valid), .held_overflow(held_overflow), .held_busy(held_busy),
    .held_waiting(held_waiting),
    .valid(valid), .overflow(overflow), .busy(busy), .waiting(waiting)
  );

  pwdc_sequencer u_sequencer (
    .clk(clk), .run(run), .convert(convert), .decision(decision),
    .\rate[0] (rate[0]), .\rate[1] (rate[1]),
    .\held_code[0] (held_code[0]),
    .\held_code[1] (held_code[1]),
    .\held_code[2] (held_code[2]),
    .\held_code[3] (held_code[3]),
    .\held_code[4] (held_code[4]),
    .\held_code[5] (held_code[5]),
    .\held_code[6] (held_code[6]),
    .\held_code[7] (held_code[7]),
    .held_valid(held_valid), .held_overflow(held_overflow), .held_busy(held_busy),
    .held_waiting(held_waiting),
    .window(window), .deint(deint), .strobe(strobe), .phi_a(phi_a), .phi_b(phi_b),
    .reset_switch(reset_switch), .auto_zero(auto_zero)
  );
endmodule

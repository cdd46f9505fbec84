// =============================================================================
// analog_standin.sv : behavioural integrator and comparator for logic benches
// =============================================================================
`timescale 1ns/1ps

// Charge is kept in nanoseconds of full current. Orientation A adds while
// WINDOW and PULSE are high, orientation B removes while DEINT is high, and
// the reset switch empties the capacitor in orientation A. Both orientations
// closed at once, or a strobe during auto-zero, leave the decision unknown
// until the next reset, so a logic fault shows as X downstream.
module pwdc_analog_standin #(
  parameter real DELAY = 5.0
) (
  input  logic window,
  input  logic deint,
  input  logic strobe,
  input  logic pulse,
  input  logic phi_a,
  input  logic phi_b,
  input  logic reset_switch,
  input  logic auto_zero,
  output logic decision
);
  real charge = 0.0;
  real rate   = 0.0;
  real last   = 0.0;
  bit  spoiled = 1'b0;

  task automatic advance();
    charge = charge + rate * ($realtime - last);
    last   = $realtime;

    if (phi_a === 1'b1 && phi_b === 1'b1) spoiled = 1'b1;
    if (reset_switch === 1'b1 && phi_a === 1'b1 && phi_b === 1'b0) begin
      charge  = 0.0;
      spoiled = 1'b0;
    end

    if (window === 1'b1 && pulse === 1'b1 && phi_a === 1'b1 && phi_b === 1'b0)
      rate = 1.0;
    else if (deint === 1'b1 && phi_b === 1'b1 && phi_a === 1'b0)
      rate = -1.0;
    else
      rate = 0.0;
  endtask

  initial decision = 1'bx;

  always @(window, deint, pulse, phi_a, phi_b, reset_switch) advance();

  // comparator, read at the strobe's rising edge
  always @(posedge strobe) begin
    logic sample;
    advance();
    if (spoiled || auto_zero !== 1'b0 || (^{window, deint, phi_a, phi_b, reset_switch}) === 1'bx)
      sample = 1'bx;
    else
      sample = charge > 0.0;
    decision <= #(DELAY) sample;
  end
endmodule

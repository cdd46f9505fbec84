// =============================================================================
// pwdc_control.sv : PWDC8 conversion sequencer, counter and isolation
// =============================================================================
`timescale 1ns/1ps

// -----------------------------------------------------------------------------
// Always-on part: release synchroniser and output isolation
// -----------------------------------------------------------------------------
// PD and RST_N both clear the two stages at once, and the sequencer leaves
// reset two clock edges after the later of the two releases. The stages sit on
// the ungated supply, so they are known before the switched supply comes up,
// and they hold the outputs low until then.
module pwdc_always_on (
  input  logic       clk,
  input  logic       pd,
  input  logic       rst_n,
  input  logic [7:0] held_code,
  input  logic       held_valid,
  input  logic       held_overflow,
  input  logic       held_busy,
  input  logic       held_waiting,
  output logic       run,
  output logic [7:0] code,
  output logic       valid,
  output logic       overflow,
  output logic       busy,
  output logic       waiting
);
  logic       clear_n;
  logic       clock;
  logic [1:0] stage;

  assign clear_n = rst_n & ~pd;

  // The stages see no clock in power-down, where they only leak. A latch
  // gate in place of an AND keeps a release of PD while CLK is high from
  // making an edge of its own as the clear lifts.
  sg13g2_lgcp_1 u_stage_gate (.GCLK(clock), .CLK(clk), .GATE(~pd));

  always_ff @(posedge clock or negedge clear_n)
    if (!clear_n) stage <= 2'b00;
    else          stage <= {stage[0], 1'b1};

  assign run = stage[1];

  // isolation
  assign code     = held_code & {8{run}};
  assign valid    = held_valid & run;
  assign overflow = held_overflow & run;
  assign busy     = held_busy & run;
  assign waiting  = held_waiting & run;
endmodule

// -----------------------------------------------------------------------------
// Sequencer (switched supply)
// -----------------------------------------------------------------------------
module pwdc_sequencer (
  input  logic       clk,
  input  logic       run,
  input  logic       convert,
  input  logic       decision,
  input  logic [1:0] rate,
  output logic [7:0] held_code,
  output logic       held_valid,
  output logic       held_overflow,
  output logic       held_busy,
  output logic       held_waiting,
  output logic       window,
  output logic       deint,
  output logic       strobe,
  output logic       phi_a,
  output logic       phi_b,
  output logic       reset_switch,
  output logic       auto_zero
);
  typedef enum logic [2:0] {
    WAKE   = 3'd0,
    IDLE   = 3'd1,
    RESET  = 3'd2,
    INTEG  = 3'd3,
    FLIP   = 3'd4,
    DEINT  = 3'd5,
    DONE   = 3'd6,
    WAIT   = 3'd7
  } phase_t;

  phase_t      phase, next_phase;
  logic [7:0]  count, next_count;
  logic        gated_clock, clock;
  logic [1:0]  convert_sync;
  logic        converting;
  logic        crossed;
  logic [1:0]  rate_meta, rate_sync;
  logic        timed;
  logic [13:0] elapsed, last_cycle;

  // clock gate and clock buffer
  // The gate alone gave the clock pins an edge of 0.85 ns on the switched
  // rail, so a strong buffer drives them.
  sg13g2_lgcp_1 u_clock_gate   (.GCLK(gated_clock), .CLK(clk), .GATE(run));
  sg13g2_buf_8  u_clock_buffer (.X(clock), .A(gated_clock));

  // CONVERT synchroniser
  always_ff @(posedge clock or negedge run)
    if (!run) convert_sync <= 2'b00;
    else      convert_sync <= {convert_sync[0], convert};

  assign converting = convert_sync[1];

  // RATE synchroniser
  always_ff @(posedge clock or negedge run)
    if (!run) begin
      rate_meta <= 2'b00;
      rate_sync <= 2'b00;
    end else begin
      rate_meta <= rate;
      rate_sync <= rate_meta;
    end

  // conversion-rate timer
  // A timed conversion starts every 1024, 4096 or 16384 cycles, counted from
  // the rising edge at which the previous one entered Reset. The counter only
  // moves while a rate is chosen, so back-to-back conversions toggle none of it.
  always_comb
    case (rate_sync)
      2'd1:    last_cycle = 14'd1023;
      2'd2:    last_cycle = 14'd4095;
      2'd3:    last_cycle = 14'd16383;
      default: last_cycle = 14'd0;
    endcase

  assign timed = rate_sync != 2'd0;

  always_ff @(posedge clock or negedge run)
    if (!run)                                       elapsed <= 14'd0;
    else if (next_phase == RESET && phase != RESET) elapsed <= 14'd0;
    else if (timed && elapsed != 14'h3fff)          elapsed <= elapsed + 14'd1;

  // next phase
  always_comb begin
    next_phase = phase;
    next_count = count + 8'd1;
    case (phase)
      WAKE:    if (count == 8'd19) begin
                 next_phase = IDLE;
                 if (converting) next_phase = RESET;
                 next_count = 8'd0;
               end
      IDLE:    begin
                 next_count = 8'd0;
                 if (converting) next_phase = RESET;
               end
      RESET:   if (count == 8'd3) begin
                 next_phase = INTEG;
                 next_count = 8'd0;
               end
      INTEG:   if (count == 8'd255) begin
                 next_phase = FLIP;
                 next_count = 8'd0;
               end
      FLIP:    if (count == 8'd1) begin
                 next_phase = DEINT;
                 next_count = 8'd0;
               end
      DEINT:   if (crossed || count == 8'd255) begin
                 next_phase = DONE;
                 next_count = 8'd0;
               end
      WAIT:    begin
                 next_count = 8'd0;
                 if (!converting)                next_phase = IDLE;
                 else if (elapsed >= last_cycle) next_phase = RESET;
               end
      default: begin
                 next_phase = IDLE;
                 if (converting && timed) next_phase = WAIT;
                 else if (converting)     next_phase = RESET;
                 next_count = 8'd0;
               end
    endcase
  end

  // The comparator reads 1 while the capacitor still holds charge.
  assign crossed = ~decision;

  // state and result
  always_ff @(posedge clock or negedge run)
    if (!run) begin
      phase    <= WAKE;
      count    <= 8'd0;
      held_code     <= 8'd0;
      held_overflow <= 1'b0;
      held_valid    <= 1'b0;
    end else begin
      phase <= next_phase;
      count <= next_count;
      held_valid <= (phase == DEINT) && (next_phase == DONE);
      if (phase == DEINT && next_phase == DONE) begin
        held_code     <= count;
        held_overflow <= ~crossed;
      end
    end

  // rising-edge controls
  always_ff @(posedge clock or negedge run)
    if (!run) begin
      held_busy    <= 1'b0;
      held_waiting <= 1'b0;
      window       <= 1'b0;
      deint        <= 1'b0;
      phi_b        <= 1'b0;
      reset_switch <= 1'b1;
    end else begin
      held_busy    <= next_phase == RESET || next_phase == INTEG || next_phase == FLIP || next_phase == DEINT;
      held_waiting <= next_phase == WAIT;
      window       <= next_phase == INTEG;
      deint        <= next_phase == DEINT;
      phi_b        <= (next_phase == FLIP && next_count == 8'd1) || next_phase == DEINT;
      reset_switch <= next_phase == WAKE || next_phase == IDLE || next_phase == DONE || next_phase == WAIT
                      || (next_phase == RESET && next_count < 8'd3);
    end

  // Orientation A opens and auto-zero ends on falling edges, half a cycle
  // clear of the rising-edge controls.
  always_ff @(negedge clock or negedge run)
    if (!run) begin
      phi_a     <= 1'b1;
      auto_zero <= 1'b1;
    end else begin
      phi_a     <= !(phase == FLIP || phase == DEINT);
      auto_zero <= phase == WAKE || phase == IDLE || phase == DONE || phase == WAIT
                   || (phase == RESET && count < 8'd2);
    end

  // Strobe on every falling edge of de-integration. DEINT changes just after a
  // rising edge, while the inverted clock is low, so the gate cannot glitch.
  assign strobe = ~clock & deint;
endmodule

// -----------------------------------------------------------------------------
// Top
// -----------------------------------------------------------------------------
module pwdc_control (
  input  logic       clk,
  input  logic       pd,
  input  logic       rst_n,
  input  logic       convert,
  input  logic       decision,
  input  logic [1:0] rate,
  output logic [7:0] code,
  output logic       valid,
  output logic       overflow,
  output logic       busy,
  output logic       window,
  output logic       deint,
  output logic       strobe,
  output logic       phi_a,
  output logic       phi_b,
  output logic       reset_switch,
  output logic       auto_zero,
  output logic       waiting
);
  logic       run;
  logic [7:0] held_code;
  logic       held_valid, held_overflow, held_busy, held_waiting;

  pwdc_always_on u_always_on (
    .clk, .pd, .rst_n, .held_code, .held_valid, .held_overflow, .held_busy, .held_waiting,
    .run, .code, .valid, .overflow, .busy, .waiting
  );

  pwdc_sequencer u_sequencer (
    .clk, .run, .convert, .decision, .rate,
    .held_code, .held_valid, .held_overflow, .held_busy, .held_waiting,
    .window, .deint, .strobe, .phi_a, .phi_b, .reset_switch, .auto_zero
  );
endmodule

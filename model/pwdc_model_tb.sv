// =============================================================================
// pwdc_model_tb.sv : duty list through the PWDC8 model
// =============================================================================
`timescale 1ns/1fs

module pwdc_model_tb;
  localparam real PERIOD       = 100.0;
  localparam real PULSE_PERIOD = 50.0;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       rst_n = 1'b0;
  logic       convert = 1'b1;
  logic       pulse = 1'b0;
  logic [7:0] code;
  logic       valid, overflow, busy;

  real   duty;
  real   phase;
  real   plate_error, comparator_error;
  int    list, found, index;
  string duties;

  pwdc_model u_model (
    .clk      (clk),
    .pd       (pd),
    .rst_n    (rst_n),
    .convert  (convert),
    .pulse    (pulse),
    .code     (code),
    .valid    (valid),
    .overflow (overflow),
    .busy     (busy)
  );

  // clock, rising at 50 ns
  always #(PERIOD/2) clk = ~clk;

  // Pulse train at twice the clock, rising at phase + k x 50 ns. The width
  // is read at each rising edge, so a new duty starts on the next pulse.
  initial begin
    real start, width;
    phase = 13.7;
    void'($value$plusargs("phase=%f", phase));
    start = phase;
    forever begin
      #(start - $realtime);
      width = duty * PULSE_PERIOD;
      if (width >= PULSE_PERIOD) begin
        pulse = 1'b1;
      end else if (width > 0.0) begin
        pulse = 1'b1;
        #(width);
        pulse = 1'b0;
      end else begin
        pulse = 1'b0;
      end
      start = start + PULSE_PERIOD;
    end
  end

  // Duties come one a line from +duties=FILE. Each is set while VALID of
  // the conversion before is high, five cycles ahead of its window.
  initial begin
    if (!$value$plusargs("duties=%s", duties)) begin
      $display("Error: no +duties=FILE");
      $finish(1);
    end
    list = $fopen(duties, "r");
    if (list == 0) begin
      $display("Error: cannot open %s", duties);
      $finish(1);
    end
    found = $fscanf(list, "%f", duty);
    if (found != 1) begin
      $display("Error: no duty in %s", duties);
      $finish(1);
    end

    #200 rst_n = 1'b1;
    #100 pd = 1'b0;

    index = 0;
    forever begin
      @(posedge valid);
      plate_error      = u_model.u_analog.plate_crossing / (PERIOD * 1.0e-9) - 256.0 * duty;
      comparator_error = u_model.u_analog.comparator_crossing / (PERIOD * 1.0e-9) - 256.0 * duty;
      $display("conversion %0d duty %.9f code %0d overflow %0d plate_error_lsb %.6f comparator_error_lsb %.6f",
               index, duty, code, overflow, plate_error, comparator_error);
      index++;
      found = $fscanf(list, "%f", duty);
      if (found != 1) begin
        $display("done %0d conversions", index);
        $finish(0);
      end
    end
  end
endmodule

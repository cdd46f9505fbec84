// =============================================================================
// pwdc_model.sv : real-number model of PWDC8 around its control
// =============================================================================
`timescale 1ns/1fs

// -----------------------------------------------------------------------------
// Integrator, steering and comparator
// -----------------------------------------------------------------------------
// Charge q on C rises with every steered pulse in orientation A and falls
// with the continuous current in orientation B. A steered pulse of width w
// after a gap g delivers I (w - s(w, g)), with the shrink
//   s(w, g) = s_width(w) + s_gap(g) - s_far
// where s_width holds the gap long, s_gap holds the width long, and s_far is
// the shrink of a 25 ns pulse after a 25 ns gap. Leakage adds to I with the
// orientation's sign. The comparator decides on the charge that it saw one
// preamplifier delay before the strobe, against its threshold on the plates.
module pwdc_analog (
  input  logic pulse,
  input  logic window,
  input  logic deint,
  input  logic strobe,
  input  logic phi_a,
  input  logic phi_b,
  input  logic reset_switch,
  output logic decision
);
  localparam int  POINTS = 32;
  localparam real FAR    = 1.0e9;

  // block figures (SI units)
  real current;                 // integration current I
  real capacitance;             // C, shield included
  real leakage;                 // into S, in the direction of I
  real threshold;               // comparator threshold on the plates, after auto-zero and hold
  real delay;                   // preamplifier delay at the strobe
  real shrink_far;              // shrink of a pulse with long width and gap
  real width_at  [POINTS];
  real width_shrink [POINTS];
  real gap_at    [POINTS];
  real gap_shrink [POINTS];
  int  widths, gaps;

  // state
  real q;
  real rate;
  real last;
  real rise_time;
  real fall_time;
  real seen;
  real plate_crossing;          // from DEINT rising, s
  real comparator_crossing;

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  // Read from +parameters=FILE, one "name value" pair a line, and the shrink
  // points as "width W S" and "gap G S" in increasing W or G. A missing or
  // garbled figure stops the run.
  initial begin
    int    file, count, found;
    string name, source;
    real   first, second;
    bit    have_current, have_capacitance, have_leakage, have_threshold, have_delay, have_far;

    widths = 0;
    gaps   = 0;
    if (!$value$plusargs("parameters=%s", source)) source = "model_parameters.txt";
    file = $fopen(source, "r");
    if (file == 0) begin
      $display("Error: cannot open %s", source);
      $finish(1);
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      if (name == "width" || name == "gap") begin
        found = $fscanf(file, "%f %f", first, second);
        if (found != 2) begin
          $display("Error: %s point garbled in %s", name, source);
          $finish(1);
        end
        if (name == "width") begin
          width_at[widths] = first;  width_shrink[widths] = second;  widths++;
        end else begin
          gap_at[gaps] = first;  gap_shrink[gaps] = second;  gaps++;
        end
      end else begin
        found = $fscanf(file, "%f", first);
        if (found != 1) begin
          $display("Error: %s garbled in %s", name, source);
          $finish(1);
        end
        if      (name == "current")     begin current     = first; have_current     = 1; end
        else if (name == "capacitance") begin capacitance = first; have_capacitance = 1; end
        else if (name == "leakage")     begin leakage     = first; have_leakage     = 1; end
        else if (name == "threshold")   begin threshold   = first; have_threshold   = 1; end
        else if (name == "delay")       begin delay       = first; have_delay       = 1; end
        else if (name == "shrink_far")  begin shrink_far  = first; have_far         = 1; end
        else begin
          $display("Error: unknown figure %s in %s", name, source);
          $finish(1);
        end
      end
    end
    $fclose(file);
    if (!(have_current && have_capacitance && have_leakage && have_threshold && have_delay && have_far)
        || widths < 1 || gaps < 1) begin
      $display("Error: %s lacks a figure or a width or gap point", source);
      $finish(1);
    end
    if (current <= 0.0 || capacitance <= 0.0) begin
      $display("Error: current and capacitance must be positive in %s", source);
      $finish(1);
    end
  end

  // ---------------------------------------------------------------------------
  // Shrink of one pulse
  // ---------------------------------------------------------------------------
  // Linear between points, from zero at zero width or gap, flat past the last
  // point. The width and gap terms add, each measured with the other long.
  function automatic real width_term(input real width);
    if (width <= 0.0)         return 0.0;
    if (width <= width_at[0]) return width_shrink[0] * width / width_at[0];
    for (int i = 1; i < widths; i++)
      if (width <= width_at[i])
        return width_shrink[i-1] + (width_shrink[i] - width_shrink[i-1])
               * (width - width_at[i-1]) / (width_at[i] - width_at[i-1]);
    return width_shrink[widths-1];
  endfunction

  function automatic real gap_term(input real gap);
    if (gap <= 0.0)       return 0.0;
    if (gap <= gap_at[0]) return gap_shrink[0] * gap / gap_at[0];
    for (int i = 1; i < gaps; i++)
      if (gap <= gap_at[i])
        return gap_shrink[i-1] + (gap_shrink[i] - gap_shrink[i-1]) * (gap - gap_at[i-1]) / (gap_at[i] - gap_at[i-1]);
    return gap_shrink[gaps-1];
  endfunction

  function automatic real shrink(input real width, input real gap);
    return width_term(width) + gap_term(gap) - shrink_far;
  endfunction

  // ---------------------------------------------------------------------------
  // Charge
  // ---------------------------------------------------------------------------
  function automatic real now();
    return $realtime * 1.0e-9;
  endfunction

  function automatic real sign();
    if (reset_switch) return 0.0;
    if (phi_a)        return 1.0;
    if (phi_b)        return -1.0;
    return 0.0;
  endfunction

  function automatic logic steered();
    return window ? pulse : deint;
  endfunction

  task automatic advance();
    q    = q + rate * (now() - last);
    last = now();
  endtask

  task automatic update_rate();
    rate = sign() * ((steered() ? current : 0.0) + leakage);
  endtask

  initial begin
    q         = 0.0;
    rate      = 0.0;
    last      = 0.0;
    rise_time = 0.0;
    fall_time = -FAR;
    decision  = 1'b1;
  end

  // A reset closes the plates, so the charge restarts from zero.
  always @(pulse or window or deint or phi_a or phi_b or reset_switch) begin
    advance();
    if (reset_switch) q = 0.0;
    update_rate();
  end

  // pulse edges while steered
  always @(posedge (pulse & window)) begin
    rise_time = now();
  end

  always @(negedge (pulse & window)) begin
    advance();
    q = q - sign() * current * shrink(now() - rise_time, rise_time - fall_time);
    fall_time = now();
  end

  always @(negedge window) fall_time = -FAR;

  // crossing instants, for the fractional figures
  always @(posedge deint) begin
    advance();
    plate_crossing      = q / (current + leakage);
    comparator_crossing = (q - capacitance * threshold) / (current + leakage) + delay;
  end

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------
  always @(posedge strobe) begin
    advance();
    seen = q - rate * delay;
    decision <= seen > capacitance * threshold;
  end
endmodule

// -----------------------------------------------------------------------------
// Top: the conversion control around the analog model
// -----------------------------------------------------------------------------
module pwdc_model (
  input  logic       clk,
  input  logic       pd,
  input  logic       rst_n,
  input  logic       convert,
  input  logic       pulse,
  output logic [7:0] code,
  output logic       valid,
  output logic       overflow,
  output logic       busy
);
  logic window, deint, strobe, phi_a, phi_b, reset_switch, auto_zero, decision;

  pwdc_control u_control (
    .clk          (clk),
    .pd           (pd),
    .rst_n        (rst_n),
    .convert      (convert),
    .decision     (decision),
    .rate         (2'b00),
    .code         (code),
    .valid        (valid),
    .overflow     (overflow),
    .busy         (busy),
    .window       (window),
    .deint        (deint),
    .strobe       (strobe),
    .phi_a        (phi_a),
    .phi_b        (phi_b),
    .reset_switch (reset_switch),
    .auto_zero    (auto_zero),
    .waiting      ()
  );

  pwdc_analog u_analog (
    .pulse        (pulse),
    .window       (window),
    .deint        (deint),
    .strobe       (strobe),
    .phi_a        (phi_a),
    .phi_b        (phi_b),
    .reset_switch (reset_switch),
    .decision     (decision)
  );
endmodule

module pwdc_sequencer (clk, run, q);
  input clk;
  input run;
  output q;
  wire gated_clock;
  sg13g2_lgcp_1 u_clock_gate (
    .CLK(clk),
    .GATE(run),
    .GCLK(gated_clock)
  );
  sg13g2_dfrbpq_1 _10_ (
    .CLK(gated_clock),
    .D(_01_),
    .Q(\count[0] ),
    .RESET_B(run)
  );
  sg13g2_inv_1 _11_ (
    .A(\count[0] ),
    .Y(_01_)
  );
  sg13g2_dfrbp_1 _12_ (
    .CLK(gated_clock),
    .D(_01_),
    .Q(q),
    .Q_N(_02_),
    .RESET_B(run)
  );
endmodule

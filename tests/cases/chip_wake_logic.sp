* logic netlist with one flip-flop and a clock gate on each rail
.subckt pwdc_sequencer clk run q VDD VSS
X0 q clock d run VDD VSS sg13g2_dfrbpq_1
X1 d q VDD VSS sg13g2_inv_1
X2 clock clk run VDD VSS sg13g2_lgcp_1
.ends pwdc_sequencer

.subckt pwdc_always_on clk pd run VDD VSS
X0 run clk VDD pd VDD VSS sg13g2_dfrbpq_1
.ends pwdc_always_on

.subckt pwdc_logic clk pd q VDDD_SW VDDD VSS
xpwdc_sequencer clk run q VDDD_SW VSS pwdc_sequencer
xpwdc_always_on clk pd run VDDD VSS pwdc_always_on
.ends pwdc_logic

// =============================================================================
// seed_state.svh : random state of the control's registers, RTL
// =============================================================================
// Forcing a variable and releasing it leaves the value in place until its
// process next assigns it. The phase is forced from its named values,
// because Icarus casts no hierarchical enum. The clock-gate latch is a kit
// cell and is set through its own nets.
logic [1:0]  seed_stage;
logic [1:0]  seed_convert_sync;
logic [3:0]  seed_rate;
logic [13:0] seed_elapsed;
logic [2:0]  seed_phase;
logic [7:0]  seed_count;
logic [7:0]  seed_held_code;
logic [9:0]  seed_single;
logic        seed_gate;

task seed_state(input int seed);
  int draw;
  // Consecutive small seeds give alike first draws, so the first is dropped.
  draw              = seed;
  void'($random(draw));
  seed_stage        = $random(draw);
  seed_convert_sync = $random(draw);
  seed_rate         = $random(draw);
  seed_elapsed      = $random(draw);
  seed_phase        = $random(draw);
  seed_count        = $random(draw);
  seed_held_code    = $random(draw);
  seed_single       = $random(draw);
  seed_gate         = $random(draw);

  force dut.u_always_on.stage          = seed_stage;
  force dut.u_sequencer.convert_sync   = seed_convert_sync;
  force dut.u_sequencer.rate_meta      = seed_rate[1:0];
  force dut.u_sequencer.rate_sync      = seed_rate[3:2];
  force dut.u_sequencer.elapsed        = seed_elapsed;
  case (seed_phase)
    3'd0:    force dut.u_sequencer.phase = dut.u_sequencer.WAKE;
    3'd1:    force dut.u_sequencer.phase = dut.u_sequencer.IDLE;
    3'd2:    force dut.u_sequencer.phase = dut.u_sequencer.RESET;
    3'd3:    force dut.u_sequencer.phase = dut.u_sequencer.INTEG;
    3'd4:    force dut.u_sequencer.phase = dut.u_sequencer.FLIP;
    3'd5:    force dut.u_sequencer.phase = dut.u_sequencer.DEINT;
    3'd6:    force dut.u_sequencer.phase = dut.u_sequencer.DONE;
    default: force dut.u_sequencer.phase = dut.u_sequencer.WAIT;
  endcase
  force dut.u_sequencer.count          = seed_count;
  force dut.u_sequencer.held_code      = seed_held_code;
  force dut.u_sequencer.held_overflow  = seed_single[0];
  force dut.u_sequencer.held_valid     = seed_single[1];
  force dut.u_sequencer.held_busy      = seed_single[2];
  force dut.u_sequencer.window         = seed_single[3];
  force dut.u_sequencer.deint          = seed_single[4];
  force dut.u_sequencer.phi_b          = seed_single[5];
  force dut.u_sequencer.reset_switch   = seed_single[6];
  force dut.u_sequencer.phi_a          = seed_single[7];
  force dut.u_sequencer.auto_zero      = seed_single[8];
  force dut.u_sequencer.held_waiting   = seed_single[9];
  force dut.u_sequencer.u_clock_gate.int_fwire_clk = 1'b1;
  force dut.u_sequencer.u_clock_gate.delayed_GATE  = seed_gate;
  #0.001;
  force dut.u_sequencer.u_clock_gate.int_fwire_clk = 1'b0;
  #0.001;

  release dut.u_always_on.stage;
  release dut.u_sequencer.convert_sync;
  release dut.u_sequencer.rate_meta;
  release dut.u_sequencer.rate_sync;
  release dut.u_sequencer.elapsed;
  release dut.u_sequencer.phase;
  release dut.u_sequencer.count;
  release dut.u_sequencer.held_code;
  release dut.u_sequencer.held_overflow;
  release dut.u_sequencer.held_valid;
  release dut.u_sequencer.held_busy;
  release dut.u_sequencer.window;
  release dut.u_sequencer.deint;
  release dut.u_sequencer.phi_b;
  release dut.u_sequencer.reset_switch;
  release dut.u_sequencer.phi_a;
  release dut.u_sequencer.auto_zero;
  release dut.u_sequencer.held_waiting;
  release dut.u_sequencer.u_clock_gate.delayed_GATE;
  release dut.u_sequencer.u_clock_gate.int_fwire_clk;
endtask

// =============================================================================
// logic_bench.sv : self-checking bench of the PWDC8 conversion control
// =============================================================================
`timescale 1ns/1ps

module logic_bench;

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // CLK rises at 50 ns and every 100 ns after. Stopping it holds its level.
  logic clk           = 1'b0;
  bit   clock_running = 1'b1;
  always #50 if (clock_running) clk = ~clk;

  logic pd      = 1'b0;
  logic rst_n   = 1'b0;
  logic convert = 1'b0;
  logic [1:0] rate = 2'b00;

  // 20 MHz pulse train, not in phase with CLK
  real  pulse_width = 25.0;
  logic pulse_train = 1'b0;
  bit   stuck_high  = 1'b0;
  bit   stuck_low   = 1'b0;
  wire  pulse       = stuck_high | (~stuck_low & pulse_train);

  initial begin
    #13.7;
    forever begin
      if (pulse_width > 0.0) begin
        pulse_train = 1'b1;
        #(pulse_width);
      end
      pulse_train = 1'b0;
      #(50.0 - pulse_width);
    end
  end

  // ---------------------------------------------------------------------------
  // Control and analog stand-in
  // ---------------------------------------------------------------------------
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

  // ---------------------------------------------------------------------------
  // Case bookkeeping
  // ---------------------------------------------------------------------------
  string case_name   = "power_up";
  string case_note   = "";
  int    case_misses = 0;
  int    cases       = 0;
  int    failures    = 0;

  function automatic void miss(string what);
    if (case_misses == 0) case_note = what;
    case_misses++;
  endfunction

  task automatic begin_case(string name);
    case_name   = name;
    case_note   = "";
    case_misses = 0;
  endtask

  task automatic end_case();
    cases++;
    if (case_misses == 0) begin
      $display("case %s: pass", case_name);
    end else begin
      failures++;
      $display("case %s: miss, %s (%0d checks missed)", case_name, case_note, case_misses);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Expected controls of one conversion
  // ---------------------------------------------------------------------------
  // Cycle k counts from the rising edge at which BUSY rises (k = 0, first
  // Reset cycle). Half 0 is the high half of the cycle, half 1 the low half.
  // Reset is cycles 0 to 3, Integrate 4 to 259, Flip 260 and 261,
  // De-integrate 262 to 262 + code and Done 263 + code.
  localparam int CONTROLS = 9;
  function automatic string control_name(int index);
    case (index)
      0:       return "BUSY";
      1:       return "VALID";
      2:       return "WINDOW";
      3:       return "DEINT";
      4:       return "STROBE";
      5:       return "PHI_A";
      6:       return "PHI_B";
      7:       return "RESET";
      default: return "AUTO_ZERO";
    endcase
  endfunction
  localparam logic [CONTROLS-1:0] REST = 9'b00000_1_0_1_1;

  function automatic logic [CONTROLS-1:0] expected(int k, int half, int result);
    int  done_cycle = 263 + result;
    bit  in_deint   = k >= 262 && k <= 262 + result;
    bit  busy_e     = k <= 262 + result;
    bit  valid_e    = k == done_cycle;
    bit  window_e   = k >= 4 && k <= 259;
    bit  strobe_e   = in_deint && half == 1;
    bit  phi_a_e    = !((k == 260 && half == 1) || (k >= 261 && k <= 262 + result)
                        || (k == done_cycle && half == 0));
    bit  phi_b_e    = k >= 261 && k <= 262 + result;
    bit  reset_e    = k <= 2 || k == done_cycle;
    bit  zero_e     = k <= 1 || (k == 2 && half == 0) || (k == done_cycle && half == 1);
    return {busy_e, valid_e, window_e, in_deint, strobe_e, phi_a_e, phi_b_e, reset_e, zero_e};
  endfunction

  function automatic string differences(logic [CONTROLS-1:0] seen, logic [CONTROLS-1:0] wanted);
    string text = "";
    for (int index = 0; index < CONTROLS; index++)
      if (seen[CONTROLS-1-index] !== wanted[CONTROLS-1-index])
        text = {text, $sformatf(" %s %b (expected %b)", control_name(index), seen[CONTROLS-1-index],
                                wanted[CONTROLS-1-index])};
    return text;
  endfunction

  // ---------------------------------------------------------------------------
  // Conversion recorder
  // ---------------------------------------------------------------------------
  // Every output is sampled 1 ns after each CLK edge. A conversion is recorded
  // from the sample in which BUSY rises to the low half of its Done cycle, and
  // is checked against the table above with the code that the case expects.
  class result_t;
    bit    interrupted;
    bit    valid_seen;
    int    code;
    bit    overflow;
    int    start_edge;
    int    waited;
    string pattern;
  endclass

  // Icarus keeps no queue of objects, so finished conversions wait in one
  // queue a field.
  bit                  done_interrupted[$];
  bit                  done_valid_seen[$];
  int                  done_code[$];
  bit                  done_overflow[$];
  int                  done_start_edge[$];
  int                  done_waited[$];
  string               done_pattern[$];

  logic [CONTROLS-1:0] trace[$];
  bit                  recording         = 1'b0;
  bit                  done_seen         = 1'b0;
  bit                  interrupted       = 1'b0;
  int                  rising_edges      = 0;
  int                  start_edge;
  int                  waited;
  int                  result_code;
  bit                  result_overflow;
  int                  expected_code     = 0;
  bit                  expected_overflow = 1'b0;
  int                  waiting_cycles    = 0;
  bit                  rate_chosen       = 1'b0;

  always @(posedge clk) rising_edges++;

  always @(posedge pd or negedge rst_n) begin
    if (recording) interrupted = 1'b1;
    waiting_cycles = 0;
  end

  function automatic logic [CONTROLS-1:0] controls();
    return {busy, valid, window, deint, strobe, phi_a, phi_b, reset_switch, auto_zero};
  endfunction

  function automatic void finish(bit abandoned);
    result_t result = new;
    result.interrupted = interrupted || abandoned;
    result.valid_seen  = done_seen;
    result.code        = result_code;
    result.overflow    = result_overflow;
    result.start_edge  = start_edge;
    result.waited      = waited;
    result.pattern     = "";
    if (!result.interrupted) begin
      int length = 2 * (264 + expected_code);
      for (int index = 0; index < trace.size() || index < length; index++) begin
        if (index >= trace.size() || index >= length) begin
          result.pattern = $sformatf("conversion took %0d cycles, expected %0d", trace.size() / 2, length / 2);
          break;
        end
        if (trace[index] !== expected(index / 2, index % 2, expected_code)) begin
          result.pattern = $sformatf("cycle %0d %s half:%s", index / 2, index % 2 ? "low" : "high",
                                     differences(trace[index], expected(index / 2, index % 2, expected_code)));
          break;
        end
      end
    end
    done_interrupted.push_back(result.interrupted);
    done_valid_seen.push_back(result.valid_seen);
    done_code.push_back(result.code);
    done_overflow.push_back(result.overflow);
    done_start_edge.push_back(result.start_edge);
    done_waited.push_back(result.waited);
    done_pattern.push_back(result.pattern);
    recording   = 1'b0;
    done_seen   = 1'b0;
    interrupted = 1'b0;
    trace.delete();
  endfunction

  function automatic void forget_results();
    done_interrupted.delete();
    done_valid_seen.delete();
    done_code.delete();
    done_overflow.delete();
    done_start_edge.delete();
    done_waited.delete();
    done_pattern.delete();
  endfunction

  function automatic void take_sample(int half);
    logic [CONTROLS-1:0] now = controls();

    if ((^{code, overflow, waiting, now}) === 1'bx)
      miss($sformatf("unknown output at %0t ns: CODE %b OVERFLOW %b VALID %b controls %b%s", $time / 1000, code, overflow, valid, now,
                     differences(now, REST)));

    if (waiting === 1'b1 && half == 0) waiting_cycles++;
    if (waiting === 1'b1 && (recording || busy === 1'b1 || !rate_chosen))
      miss($sformatf("WAITING high outside a timed wait at %0t", $time));

    if ((pd || !rst_n) && {code, valid, overflow, busy, waiting} !== 12'b0)
      miss($sformatf("outputs not low in power-down or reset at %0t", $time));

    if (!recording && half == 0 && busy === 1'b1) begin
      recording      = 1'b1;
      start_edge     = rising_edges;
      waited         = waiting_cycles;
      waiting_cycles = 0;
    end

    if (recording) begin
      trace.push_back(now);
      if (valid === 1'b1 && half == 0) begin
        done_seen       = 1'b1;
        result_code     = code;
        result_overflow = overflow;
      end
      if (busy !== 1'b1 && valid !== 1'b1 && !done_seen)
        finish(1'b1);
      else if (done_seen && half == 1)
        finish(1'b0);
      else if (trace.size() > 2 * 530)
        finish(1'b1);
    end else if (now !== REST) begin
      miss($sformatf("controls off their rest levels outside a conversion at %0t:%s", $time,
                     differences(now, REST)));
    end
  endfunction

  always @(posedge clk) begin #1 take_sample(0); end
  always @(negedge clk) begin #1 take_sample(1); end

  // CODE and OVERFLOW change only with VALID, or fall to zero as PD or RST_N
  // is asserted.
  always @(code or overflow) begin
    #0.2;
    if (valid !== 1'b1 && !((pd || !rst_n) && code === 8'd0 && overflow === 1'b0))
      miss($sformatf("CODE or OVERFLOW changed without VALID at %0t", $time));
  end

  // Any change of an output while CLK is stopped
  bit watching = 1'b0;
  int changes  = 0;
  always @(code, valid, overflow, busy, waiting, window, deint, strobe, phi_a, phi_b, reset_switch, auto_zero)
    if (watching) changes++;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  // Charge in nanoseconds of full current over the 256-cycle window; the code
  // is the first strobe j, (j + 0.5) cycles into de-integration, that finds
  // it spent. 256 means saturation.
  function automatic int code_for(real charge);
    for (int strobe_index = 0; strobe_index < 256; strobe_index++)
      if (charge - (strobe_index + 0.5) * 100.0 <= 0.0) return strobe_index;
    return 256;
  endfunction

  function automatic void expect_charge(real charge);
    int index = code_for(charge);
    expected_code     = index > 255 ? 255 : index;
    expected_overflow = index > 255;
  endfunction

  // Duty k / 256 gives a charge of 100 k ns over 512 pulses.
  function automatic void set_duty(int k);
    stuck_high  = 1'b0;
    stuck_low   = 1'b0;
    pulse_width = k * 100.0 / 512.0;
    expect_charge(k * 100.0);
  endfunction

  // Rising edges after this instant up to the one at which BUSY rises
  task automatic edges_to_busy(output int edges, input int limit);
    edges = 0;
    while (edges < limit) begin
      @(posedge clk);
      edges++;
      #1.5;
      if (busy === 1'b1) return;
    end
    edges = -1;
  endtask

  // Rising edges after this instant up to the one at which WAITING falls
  task automatic edges_to_wait_end(output int edges, input int limit);
    edges = 0;
    while (edges < limit) begin
      @(posedge clk);
      edges++;
      #1.5;
      if (waiting === 1'b0) return;
    end
    edges = -1;
  endtask

  // Power down for 1 us, release PD in the low half of a cycle and check the
  // 22 edges to BUSY.
  task automatic wake(bit convert_level);
    int edges;
    pd = 1'b1;
    rst_n = 1'b1;
    clock_running = 1'b1;
    convert = convert_level;
    #1000;
    @(negedge clk);
    #25;
    pd = 1'b0;
    forget_results();
    if (convert_level) begin
      edges_to_busy(edges, 60);
      if (edges != 22) miss($sformatf("%0d edges from PD release to BUSY, expected 22", edges));
    end
  endtask

  task automatic next_result(output result_t result);
    int guard = 0;
    while (done_code.size() == 0 && guard < 17000) begin
      @(posedge clk);
      #2;
      guard++;
    end
    if (done_code.size() == 0) begin
      miss("no conversion ended within 17000 cycles");
      result = new;
      result.interrupted = 1'b1;
      result.valid_seen  = 1'b0;
      result.code        = -1;
      result.pattern     = "";
      return;
    end
    result             = new;
    result.interrupted = done_interrupted.pop_front();
    result.valid_seen  = done_valid_seen.pop_front();
    result.code        = done_code.pop_front();
    result.overflow    = done_overflow.pop_front();
    result.start_edge  = done_start_edge.pop_front();
    result.waited      = done_waited.pop_front();
    result.pattern     = done_pattern.pop_front();
  endtask

  // A whole conversion with the expected code, overflow and control sequence
  task automatic check_result(result_t result);
    if (result.interrupted) begin
      miss("conversion abandoned");
      return;
    end
    if (result.pattern != "") miss(result.pattern);
    if (result.code != expected_code)
      miss($sformatf("CODE %0d, expected %0d", result.code, expected_code));
    if (result.overflow !== expected_overflow)
      miss($sformatf("OVERFLOW %0d, expected %0d", result.overflow, expected_overflow));
  endtask

  task automatic convert_once(int k);
    result_t result;
    set_duty(k);
    wake(1'b1);
    next_result(result);
    check_result(result);
  endtask

  // Returns in cycle k of the conversion being recorded, 1.5 ns after its
  // rising edge.
  task automatic wait_cycle(int k);
    int guard = 0;
    while (!(recording && trace.size() == 2 * k + 1) && guard < 1200) begin
      @(posedge clk);
      #1.5;
      guard++;
    end
    if (guard >= 1200) miss($sformatf("cycle %0d of a conversion never came", k));
  endtask

  function automatic bit outputs_low();
    return {code, valid, overflow, busy, waiting} === 12'b0;
  endfunction

  // ---------------------------------------------------------------------------
  // Abnormal-input cases
  // ---------------------------------------------------------------------------
  function automatic string phase_name(int phase);
    case (phase)
      0:       return "wake";
      1:       return "reset";
      2:       return "integrate";
      3:       return "flip";
      4:       return "deint";
      default: return "done";
    endcase
  endfunction

  function automatic string edge_name(bit falling);
    if (falling) return "falling";
    return "rising";
  endfunction

  function automatic string side_name(real offset);
    if (offset < 0.0) return "before";
    return "after";
  endfunction

  function automatic real edge_offset(int index);
    case (index % 4)
      0:       return -0.9;
      1:       return -0.3;
      2:       return 0.3;
      default: return 0.9;
    endcase
  endfunction

  // Cycle of the conversion in which each phase is hit, duty 64 / 256
  function automatic int phase_cycle(int phase);
    case (phase)
      1:       return 1;
      2:       return 100;
      3:       return 260;
      4:       return 262 + 30;
      default: return 263 + 64;
    endcase
  endfunction

  // A 30 ns pulse on PD, or on RST_N, in the low half of a cycle of the
  // given phase. The conversion hit gives no VALID (in Done it has given it
  // already), the outputs fall at once, CODE is not kept, and the next
  // conversion starts 22 edges after the release.
  task automatic interrupt_in_phase(bit by_reset, int phase);
    result_t result;
    int      edges;

    set_duty(64);
    if (phase == 0) begin
      wake(1'b0);
      convert = 1'b1;
      repeat (10) @(posedge clk);
      #60;
    end else begin
      wake(1'b1);
      wait_cycle(phase_cycle(phase));
      #58.5;
    end

    if (by_reset) rst_n = 1'b0;
    else          pd    = 1'b1;
    #0.2;
    if (!outputs_low()) miss("outputs not low at once");
    #29.8;
    if (by_reset) rst_n = 1'b1;
    else          pd    = 1'b0;

    edges_to_busy(edges, 60);
    if (edges != 22)
      miss($sformatf("%0d edges from %s release to BUSY, expected 22", edges, by_reset ? "RST_N" : "PD"));

    // In Done the conversion has ended before the pulse, with its VALID.
    if (phase == 5) begin
      next_result(result);
      check_result(result);
    end else if (phase != 0) begin
      next_result(result);
      if (!result.interrupted) miss("conversion hit by the pulse was not abandoned");
      else if (result.valid_seen) miss("VALID from the abandoned conversion");
    end

    if (code !== 8'd0) miss("CODE kept through the pulse");
    next_result(result);
    check_result(result);
  endtask

  // PD raised, and 1 us later released, offset from a CLK edge
  task automatic pd_near_edge(bit falling, real offset);
    result_t result;
    int      edges;

    set_duty(64);
    wake(1'b1);
    wait_cycle(100);
    if (falling) @(posedge clk);
    else         @(negedge clk);
    #(50.0 + offset);
    pd = 1'b1;
    #0.2;
    if (!outputs_low()) miss("outputs not low at once");

    repeat (10) @(posedge clk);
    if (falling) @(posedge clk);
    else         @(negedge clk);
    #(50.0 + offset);
    pd = 1'b0;

    // A release within 1 ns before a rising edge may reach the synchroniser
    // one edge late.
    edges_to_busy(edges, 60);
    if (!(edges == 22 || (edges == 23 && !falling && offset < 0.0)))
      miss($sformatf("%0d edges from PD release to BUSY, expected 22", edges));

    next_result(result);
    if (!result.interrupted || result.valid_seen) miss("VALID from the abandoned conversion");
    next_result(result);
    check_result(result);
  endtask

  // CLK stopped for 10 us in a phase, high unless asked. Nothing at the
  // outputs moves while it is stopped, and the phases resume with their
  // lengths counted in cycles. The charge keeps moving while WINDOW or DEINT
  // is high, and the expected code follows it.
  task automatic clock_stop(int phase, bit low);
    result_t result;
    int      edges;
    int      spent;
    int      after;
    real     stop = 10000.0;
    int      k    = phase == 4 ? 200 : 64;

    set_duty(k);
    if (phase == 0) begin
      wake(1'b0);
      repeat (10) @(posedge clk);
      #10;
    end else begin
      wake(1'b1);
      wait_cycle(phase == 4 ? 262 + 50 : phase_cycle(phase));
      #8.5;
      if (low) begin
        @(negedge clk);
        #10;
      end
    end

    watching      = 1'b1;
    changes       = 0;
    clock_running = 1'b0;
    #(stop);
    watching      = 1'b0;
    clock_running = 1'b1;
    if (changes != 0) miss($sformatf("%0d output changes while CLK was stopped", changes));

    case (phase)
      // 10 edges of the release and Wake went before the stop and 12 remain.
      0: begin
        convert = 1'b1;
        edges_to_busy(edges, 60);
        if (edges != 12) miss($sformatf("%0d edges from the restart to BUSY, expected 12", edges));
      end
      2: expect_charge(k * 100.0 + stop / 50.0 * pulse_width);
      // Strobes 0 to 49 (50 with CLK stopped low) came before the stop.
      4: begin
        spent = low ? 51 : 50;
        if (code_for(k * 100.0) >= spent) begin
          after             = code_for(k * 100.0 - stop);
          expected_code     = after < spent ? spent : after;
          expected_overflow = 1'b0;
        end
      end
      default: ;
    endcase

    next_result(result);
    check_result(result);
  endtask

  // ---------------------------------------------------------------------------
  // Conversion-rate timer
  // ---------------------------------------------------------------------------
  function automatic void choose_rate(logic [1:0] setting);
    rate        = setting;
    rate_chosen = setting != 2'b00;
  endfunction

  // Timed conversions start every PERIOD cycles, WAITING is high from the
  // edge after Done to the next start, and BUSY is low meanwhile.
  task automatic timer_rate(logic [1:0] setting, int period, int conversions, int k);
    result_t result;
    int      first_start;

    set_duty(k);
    choose_rate(setting);
    wake(1'b1);
    next_result(result);
    check_result(result);
    first_start = result.start_edge;
    for (int index = 1; index < conversions; index++) begin
      next_result(result);
      check_result(result);
      if (result.start_edge - first_start != index * period)
        miss($sformatf("conversion %0d started %0d edges after the first, expected %0d", index,
                       result.start_edge - first_start, index * period));
      if (result.waited != period - 264 - expected_code)
        miss($sformatf("WAITING high for %0d cycles, expected %0d", result.waited,
                       period - 264 - expected_code));
    end
  endtask

  // Returns in a timed wait, 100 cycles after Done, 10 ns into a low half
  task automatic in_timed_wait();
    result_t result;
    set_duty(64);
    choose_rate(2'b01);
    wake(1'b1);
    next_result(result);
    check_result(result);
    repeat (100) @(posedge clk);
    @(negedge clk);
    #10;
    if (waiting !== 1'b1) miss("WAITING low in the wait");
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin
    result_t result;
    int      edges;
    int      first_start;
    bit      falling;
    real     offset;
    int      before_code;
    int      duties[9];

    duties = '{1, 2, 16, 64, 128, 200, 240, 254, 255};

    // RST_N released after the supply ramp, the registers never set before
    begin_case("rst_release_after_ramp");
    set_duty(128);
    convert = 1'b1;
    #130;
    if (!outputs_low()) miss("outputs not low while RST_N is low");
    rst_n = 1'b1;
    edges_to_busy(edges, 60);
    if (edges != 22) miss($sformatf("%0d edges from RST_N release to BUSY, expected 22", edges));
    next_result(result);
    check_result(result);
    end_case();

    // Normal conversions over the code range
    foreach (duties[index]) begin
      begin_case($sformatf("conversion_code_%0d", duties[index]));
      convert_once(duties[index]);
      end_case();
    end

    begin_case("overflow_near_full_scale");
    stuck_high  = 1'b0;
    stuck_low   = 1'b0;
    pulse_width = 49.95;
    expect_charge(512 * 49.95);
    wake(1'b1);
    next_result(result);
    check_result(result);
    if (!expected_overflow) miss("stimulus does not saturate");
    end_case();

    // Back-to-back conversions, Done one cycle, CODE held between results
    begin_case("repeat_while_convert");
    set_duty(100);
    wake(1'b1);
    next_result(result);
    check_result(result);
    first_start = result.start_edge;
    for (int index = 1; index < 3; index++) begin
      next_result(result);
      check_result(result);
      if (result.start_edge - first_start != index * (264 + expected_code))
        miss($sformatf("conversion %0d started %0d edges after the first, expected %0d", index,
                       result.start_edge - first_start, index * (264 + expected_code)));
    end
    end_case();

    begin_case("code_changes_between_results");
    set_duty(30);
    wake(1'b1);
    next_result(result);
    check_result(result);
    set_duty(220);
    // the duty changes at once, so the conversion under way is not judged
    next_result(result);
    next_result(result);
    check_result(result);
    end_case();

    // CONVERT low: the logic idles in reset, then starts on CONVERT
    begin_case("idle_then_convert");
    set_duty(77);
    wake(1'b0);
    repeat (300) @(posedge clk);
    if (done_code.size() != 0) miss("conversion without CONVERT");
    @(negedge clk);
    #25;
    convert = 1'b1;
    edges_to_busy(edges, 10);
    if (edges != 3) miss($sformatf("BUSY %0d edges after CONVERT, expected 3", edges));
    next_result(result);
    check_result(result);
    end_case();

    // CONVERT rising within 1 ns of each CLK edge. Within 1 ns before a rising
    // edge the synchroniser may see it one edge late.
    begin_case("convert_near_clock_edges");
    set_duty(5);
    for (int index = 0; index < 8; index++) begin
      falling = index >= 4;
      offset  = edge_offset(index);
      wake(1'b0);
      repeat (40) @(posedge clk);
      if (falling) @(posedge clk);
      else         @(negedge clk);
      #(50.0 + offset);
      convert = 1'b1;
      edges_to_busy(edges, 10);
      if (!(edges == 3 || (edges == 4 && !falling && offset < 0.0)))
        miss($sformatf("BUSY %0d edges after CONVERT rose %.1f ns from a %s edge", edges, offset,
                       edge_name(falling)));
      next_result(result);
      check_result(result);
      convert = 1'b0;
    end
    end_case();

    // CONVERT dropped mid-conversion: it completes, then the logic idles
    for (int phase = 0; phase < 6; phase++) begin
      if (phase < 2 || phase > 4) continue;
      begin_case($sformatf("convert_drop_in_%s", phase_name(phase)));
      set_duty(64);
      wake(1'b1);
      wait_cycle(phase_cycle(phase));
      #20;
      convert = 1'b0;
      next_result(result);
      check_result(result);
      before_code = code;
      repeat (600) @(posedge clk);
      if (done_code.size() != 0) miss("conversion after CONVERT fell");
      if (code !== before_code[7:0]) miss("CODE not held while idle");
      end_case();
    end

    // Power-down: outputs low, CODE not kept
    begin_case("code_low_in_power_down");
    set_duty(180);
    wake(1'b1);
    next_result(result);
    check_result(result);
    @(negedge clk);
    #20;
    pd = 1'b1;
    #0.2;
    if (!outputs_low()) miss("outputs not low at once");
    repeat (20) @(posedge clk);
    if (!outputs_low()) miss("outputs not low in power-down");
    end_case();

    // PD and RST_N pulses in each phase
    for (int phase = 0; phase < 6; phase++) begin
      begin_case($sformatf("pd_in_%s", phase_name(phase)));
      interrupt_in_phase(1'b0, phase);
      end_case();
    end
    for (int phase = 0; phase < 6; phase++) begin
      begin_case($sformatf("rst_n_in_%s", phase_name(phase)));
      interrupt_in_phase(1'b1, phase);
      end_case();
    end

    // PD within 1 ns of each CLK edge
    for (int index = 0; index < 8; index++) begin
      falling = index >= 4;
      offset  = edge_offset(index);
      begin_case($sformatf("pd_%0d_ps_%s_%s_edge", $rtoi((offset < 0.0 ? -offset : offset) * 1000.0),
                           side_name(offset), edge_name(falling)));
      pd_near_edge(falling, offset);
      end_case();
    end

    // PULSE stuck
    begin_case("pulse_stuck_high");
    set_duty(0);
    stuck_high = 1'b1;
    expect_charge(25600.0);
    wake(1'b1);
    next_result(result);
    check_result(result);
    stuck_high = 1'b0;
    end_case();

    begin_case("pulse_stuck_low");
    set_duty(128);
    stuck_low = 1'b1;
    expect_charge(0.0);
    wake(1'b1);
    next_result(result);
    check_result(result);
    stuck_low = 1'b0;
    end_case();

    // CLK stopped in each phase
    for (int phase = 0; phase < 6; phase++) begin
      begin_case($sformatf("clock_stop_in_%s", phase_name(phase)));
      clock_stop(phase, 1'b0);
      end_case();
    end
    begin_case("clock_stop_low_in_deint");
    clock_stop(4, 1'b1);
    end_case();

    // Conversion-rate timer
    begin_case("timer_rate_1024");
    timer_rate(2'b01, 1024, 3, 40);
    end_case();

    begin_case("timer_rate_4096");
    timer_rate(2'b10, 4096, 2, 200);
    end_case();

    begin_case("timer_rate_16384");
    timer_rate(2'b11, 16384, 2, 255);
    end_case();

    begin_case("timer_convert_drop_in_wait");
    in_timed_wait();
    convert = 1'b0;
    edges_to_wait_end(edges, 10);
    if (edges != 3) miss($sformatf("WAITING fell %0d edges after CONVERT, expected 3", edges));
    before_code = code;
    repeat (2000) @(posedge clk);
    if (done_code.size() != 0) miss("conversion after CONVERT fell");
    if (code !== before_code[7:0]) miss("CODE not held while idle");
    choose_rate(2'b00);
    end_case();

    begin_case("timer_pd_in_wait");
    in_timed_wait();
    pd = 1'b1;
    #0.2;
    if (!outputs_low()) miss("outputs not low at once");
    #29.8;
    pd = 1'b0;
    edges_to_busy(edges, 60);
    if (edges != 22) miss($sformatf("%0d edges from PD release to BUSY, expected 22", edges));
    next_result(result);
    check_result(result);
    if (result.waited != 0) miss("WAITING high between PD release and the first conversion");
    choose_rate(2'b00);
    end_case();

    begin_case("timer_back_to_back_chosen_in_wait");
    in_timed_wait();
    rate = 2'b00;
    edges_to_busy(edges, 10);
    if (edges != 3) miss($sformatf("BUSY %0d edges after RATE fell to 0, expected 3", edges));
    choose_rate(2'b00);
    next_result(result);
    check_result(result);
    next_result(result);
    check_result(result);
    if (result.waited != 0) miss("WAITING high between back-to-back conversions");
    end_case();

    // A rate chosen in a conversion counts its first interval from the edge
    // at which it leaves the synchroniser, the second after the change.
    begin_case("timer_rate_chosen_mid_conversion");
    set_duty(64);
    choose_rate(2'b00);
    wake(1'b1);
    wait_cycle(100);
    #58.5;
    choose_rate(2'b01);
    next_result(result);
    check_result(result);
    first_start = result.start_edge;
    next_result(result);
    check_result(result);
    if (result.start_edge - first_start != 102 + 1024)
      miss($sformatf("next conversion %0d edges after the first, expected %0d", result.start_edge - first_start,
                     102 + 1024));
    choose_rate(2'b00);
    end_case();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

// ============================================================================
// tb_savor_ctrl.sv  Self-checking bench of the control logic
// ============================================================================

`timescale 1ns / 1ps

module tb_savor_ctrl;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam realtime HalfPeriod   = 12.5;    // 40 MHz
  localparam int      LoWait       = 512;
  localparam int      ChangeWait   = 64;
  localparam int      RandomCycles = 100000;
  localparam int      Seed         = 20261;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
  logic [1:0] gain_req = 2'd0;
  logic       load_req = 1'b0;
  logic       lo_req   = 1'b0;

  logic g10, g20, term_en, lo_en, ready;

  savor_ctrl dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .gain_req_i (gain_req),
    .load_req_i (load_req),
    .lo_req_i   (lo_req),
    .g10_o      (g10),
    .g20_o      (g20),
    .term_en_o  (term_en),
    .lo_en_o    (lo_en),
    .ready_o    (ready)
  );

  always #(HalfPeriod) clk = ~clk;

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------

  // The model counts clock edges. The core leaves reset at the second rising
  // edge that sees rst_n high, and ready may rise at cycle ready_at or later.
  int unsigned failures   = 0;
  int unsigned cycle      = 0;
  int unsigned high_edges = 0;
  int unsigned ready_at   = 0;
  bit          in_reset   = 1'b1;
  bit          exp_g10, exp_g20, exp_term, exp_lo, exp_ready;

  // coverage of the random sequence
  int unsigned ready_rises      = 0;
  int unsigned lo_rises_waiting = 0;
  int unsigned changes_in_long  = 0;

  always @(negedge rst_n) begin
    in_reset   = 1'b1;
    high_edges = 0;
    exp_g10    = 1'b0;
    exp_g20    = 1'b0;
    exp_term   = 1'b0;
    exp_lo     = 1'b0;
    exp_ready  = 1'b0;
  end

  always @(posedge clk) begin
    bit new_g10, new_g20, new_term, new_lo;

    cycle++;
    if (in_reset) begin
      if (rst_n === 1'b1) begin
        high_edges++;
        if (high_edges == 2) begin
          in_reset = 1'b0;
          ready_at = cycle + LoWait;
        end
      end else begin
        high_edges = 0;
      end
    end else begin
      new_g10  = (gain_req == 2'd1);
      new_g20  = (gain_req == 2'd2) || (gain_req == 2'd3);
      new_term = load_req;
      new_lo   = lo_req;

      if (new_lo && !exp_lo) begin
        if (cycle < ready_at) lo_rises_waiting++;
        ready_at = cycle + LoWait;
      end else if ({new_g10, new_g20, new_term, new_lo} !=
                   {exp_g10, exp_g20, exp_term, exp_lo}) begin
        if (ready_at > cycle + ChangeWait) changes_in_long++;
        if (ready_at < cycle + ChangeWait) ready_at = cycle + ChangeWait;
      end

      exp_g10  = new_g10;
      exp_g20  = new_g20;
      exp_term = new_term;
      exp_lo   = new_lo;
    end
    if (!exp_ready && !in_reset && cycle >= ready_at) ready_rises++;
    exp_ready = !in_reset && (cycle >= ready_at);
  end

  // --------------------------------------------------------------------------
  // Comparison every cycle
  // --------------------------------------------------------------------------

  int unsigned reported = 0;

  always @(negedge clk) begin
    if ({g10, g20, term_en, lo_en, ready} !==
        {exp_g10, exp_g20, exp_term, exp_lo, exp_ready}) begin
      failures++;
      if (reported < 20) begin
        reported++;
        $display("mismatch at cycle %0d: outputs g10 g20 term_en lo_en ready %b%b%b%b%b, model %b%b%b%b%b",
                 cycle, g10, g20, term_en, lo_en, ready,
                 exp_g10, exp_g20, exp_term, exp_lo, exp_ready);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Output changes between edges
  // --------------------------------------------------------------------------

  // Every output is a flop, so it may change only at a rising clock edge or
  // when reset is asserted. The sampled comparison above misses a glitch that
  // is gone by the falling edge, so any other change counts as a failure.
  realtime     last_rise  = -1.0;
  realtime     last_reset = -1.0;
  int unsigned glitches   = 0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(g10, g20, term_en, lo_en, ready) begin
    if ($realtime != last_rise && $realtime != last_reset) begin
      failures++;
      glitches++;
      if (reported < 20) begin
        reported++;
        $display("change between edges at %0t: outputs g10 g20 term_en lo_en ready %b%b%b%b%b",
                 $realtime, g10, g20, term_en, lo_en, ready);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Directed helpers
  // --------------------------------------------------------------------------

  // Requests change just after a falling edge, so the next rising edge is the
  // one that drives the pins.
  task automatic request(input logic [1:0] gain, input logic load, input logic lo);
    gain_req = gain;
    load_req = load;
    lo_req   = lo;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Counts the cycles that ready stays low from the next rising edge on.
  task automatic low_cycles(output int count);
    count = 0;
    @(posedge clk);
    forever begin
      @(negedge clk);
      if (ready === 1'b1 || count > 4 * LoWait) break;
      count++;
    end
  endtask

  task automatic expect_count(input string name, input int seen, input int wanted);
    if (seen != wanted) begin
      failures++;
      $display("case %s: ready low for %0d cycles, expected %0d", name, seen, wanted);
    end else begin
      $display("case %s: ready low for %0d cycles", name, seen);
    end
  endtask

  // One pin change from a settled state, and the wait that it must give.
  task automatic pin_step(input string name, input logic [1:0] gain, input logic load,
                          input logic lo, input int wanted);
    int count;
    cycles(5);
    request(gain, load, lo);
    low_cycles(count);
    expect_count(name, count, wanted);
  endtask

  task automatic reset_pulse;
    @(negedge clk);
    #2 rst_n = 1'b0;
    cycles(4);
    #2 rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Directed sequence
  // --------------------------------------------------------------------------

  task automatic directed;
    int count;

    // ready stays low 512 cycles from the internal release of reset, that is
    // 513 from the first rising edge that sees rst_n high
    request(2'd0, 1'b0, 1'b0);
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    low_cycles(count);
    expect_count("reset_wait", count, LoWait + 1);

    // rise of lo_en from a settled state
    pin_step("lo_rise", 2'd0, 1'b0, 1'b1, LoWait);

    // gain and load changes
    pin_step("gain_10dB", 2'd1, 1'b0, 1'b1, ChangeWait);
    pin_step("gain_20dB", 2'd2, 1'b0, 1'b1, ChangeWait);
    pin_step("gain_code_3_same_pins", 2'd3, 1'b0, 1'b1, 0);
    pin_step("load_on", 2'd3, 1'b1, 1'b1, ChangeWait);

    // rise of lo_en while a short wait runs
    cycles(5);
    request(2'd0, 1'b1, 1'b1);
    cycles(10);
    request(2'd0, 1'b1, 1'b0);
    cycles(10);
    request(2'd0, 1'b1, 1'b1);
    low_cycles(count);
    expect_count("lo_rise_in_short_wait", count, LoWait);

    // fall of lo_en, then a gain change 10 cycles into a long wait
    pin_step("lo_fall", 2'd0, 1'b1, 1'b0, ChangeWait);
    cycles(5);
    request(2'd0, 1'b1, 1'b1);
    cycles(10);
    request(2'd1, 1'b1, 1'b1);
    low_cycles(count);
    expect_count("gain_in_long_wait", count, LoWait - 10);

    // change in the last cycle of a wait
    cycles(5);
    request(2'd2, 1'b1, 1'b1);
    cycles(ChangeWait - 1);
    request(2'd2, 1'b0, 1'b1);
    low_cycles(count);
    expect_count("change_at_end_of_wait", count, ChangeWait);

    // lo_req already high when reset is released
    request(2'd1, 1'b1, 1'b1);
    reset_pulse();
    low_cycles(count);
    expect_count("reset_with_lo_requested", count, LoWait + 2);
    cycles(5);
  endtask

  // --------------------------------------------------------------------------
  // Random sequence
  // --------------------------------------------------------------------------

  int unsigned random_resets = 0;
  integer      state         = Seed;

  function automatic bit chance(input int unsigned one_in);
    return ($unsigned($random(state)) % one_in) == 0;
  endfunction

  task automatic random_run;
    bit burst;

    for (int n = 0; n < RandomCycles; n++) begin
      @(negedge clk);
      burst = chance(4000) ? 1'b1 : (burst && !chance(40));

      if (chance(burst ? 3 : 150)) gain_req = $unsigned($random(state)) % 4;
      if (chance(burst ? 4 : 300)) load_req = ~load_req;
      if (chance(burst ? 5 : 500)) lo_req   = ~lo_req;

      if (chance(20000)) begin
        random_resets++;
        #(1 + $unsigned($random(state)) % 10) rst_n = 1'b0;
        repeat (1 + $unsigned($random(state)) % 4) @(posedge clk);
        #(1 + $unsigned($random(state)) % 10) rst_n = 1'b1;
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  task automatic expect_covered(input string name, input int unsigned seen);
    $display("covered %s: %0d", name, seen);
    if (seen == 0) failures++;
  endtask

  initial begin
    directed();
    random_run();
    cycles(2 * LoWait);
    $display("cycles: %0d", cycle);
    $display("changes between edges: %0d", glitches);
    expect_covered("resets", random_resets);
    expect_covered("ready rises", ready_rises);
    expect_covered("lo_en rises during a wait", lo_rises_waiting);
    expect_covered("changes during a long wait", changes_in_long);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

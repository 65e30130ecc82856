// ============================================================================
// tb_savor_ctrl_reset.sv  Unknown outputs through reset and release
// ============================================================================

`timescale 1ns / 1ps

module tb_savor_ctrl_reset;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam realtime HalfPeriod  = 12.5;    // 40 MHz
  localparam int      ResetCycles = 6;
  localparam int      RunCycles   = 700;
  localparam int      Rounds      = 3;
  localparam int      Seed        = 7;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b1;
  logic [1:0] gain_req = 2'bxx;
  logic       load_req = 1'bx;
  logic       lo_req   = 1'bx;

  logic [4:0] outputs;

  savor_ctrl dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .gain_req_i (gain_req),
    .load_req_i (load_req),
    .lo_req_i   (lo_req),
    .g10_o      (outputs[4]),
    .g20_o      (outputs[3]),
    .term_en_o  (outputs[2]),
    .lo_en_o    (outputs[1]),
    .ready_o    (outputs[0])
  );

  always #(HalfPeriod) clk = ~clk;

  // --------------------------------------------------------------------------
  // Unknown output count
  // --------------------------------------------------------------------------

  // Every output bit is sampled just after each clock edge once checking
  // has started, and each sample that is X or Z counts once.
  string       names [5] = '{"ready_o", "lo_en_o", "term_en_o", "g20_o", "g10_o"};
  int unsigned unknown_outputs = 0;
  int unsigned samples         = 0;
  int unsigned reported        = 0;
  bit          checking        = 1'b0;

  task automatic sample;
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      samples++;
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_outputs++;
        if (reported < 20) begin
          reported++;
          $display("unknown %s (%b) at %0t", names[bit_index], outputs[bit_index], $time);
        end
      end
    end
  endtask

  always @(clk) begin
    #1;
    if (checking) sample();
  end

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  // Before the first assertion the flops hold X and nothing is counted. The
  // requests stay X throughout reset and get known values one cycle before
  // the release, as a back end coming out of its own reset would drive them.
  integer state = Seed;

  initial begin
    repeat (3) @(posedge clk);

    for (int round = 0; round < Rounds; round++) begin
      #5 rst_n = 1'b0;
      gain_req = 2'bxx;
      load_req = 1'bx;
      lo_req   = 1'bx;
      checking = 1'b1;

      repeat (ResetCycles - 1) @(negedge clk);
      gain_req = $unsigned($random(state)) % 4;
      load_req = $random(state);
      lo_req   = $random(state);
      @(negedge clk);
      #(3 + round) rst_n = 1'b1;

      for (int n = 0; n < RunCycles; n++) begin
        @(negedge clk);
        if ($unsigned($random(state)) % 50 == 0) gain_req = $unsigned($random(state)) % 4;
        if ($unsigned($random(state)) % 90 == 0) load_req = ~load_req;
        if ($unsigned($random(state)) % 300 == 0) lo_req  = ~lo_req;
      end
    end

    $display("samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

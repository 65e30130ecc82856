// ============================================================================
// savor_ctrl.sv  Receiver control registers and ready timer
// ============================================================================

module savor_ctrl (
  input  logic       clk_i,       // 40 MHz
  input  logic       rst_ni,      // asynchronous assert, synchronous release
  input  logic [1:0] gain_req_i,  // 0: 0 dB, 1: 10 dB, 2: 20 dB, 3: 20 dB
  input  logic       load_req_i,  // load standard (termination switch on)
  input  logic       lo_req_i,    // LO running
  output logic       g10_o,
  output logic       g20_o,
  output logic       term_en_o,
  output logic       lo_en_o,
  output logic       ready_o
);

  // --------------------------------------------------------------------------
  // Wait lengths
  // --------------------------------------------------------------------------

  // The timer holds the cycles left after the current one, so a wait of N
  // cycles loads N - 1.
  localparam int unsigned CountWidth = 9;
  localparam logic [CountWidth-1:0] LoWait     = 9'd511;  // 512 cycles, 12.8 us
  localparam logic [CountWidth-1:0] ChangeWait = 9'd63;   // 64 cycles, 1.6 us

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  logic [1:0] rst_sync_q;
  logic       rst_n;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_sync_q <= 2'b00;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_n = rst_sync_q[1];

  // --------------------------------------------------------------------------
  // Pin registers
  // --------------------------------------------------------------------------

  logic g10_d,     g10_q;
  logic g20_d,     g20_q;
  logic term_en_d, term_en_q;
  logic lo_en_d,   lo_en_q;

  always_comb begin
    g10_d     = (gain_req_i == 2'd1);
    g20_d     = (gain_req_i >= 2'd2);
    term_en_d = load_req_i;
    lo_en_d   = lo_req_i;
  end

  // --------------------------------------------------------------------------
  // Ready timer
  // --------------------------------------------------------------------------

  // A rise of lo_en restarts the long wait. Any other change of a pin,
  // including a fall of lo_en, asks for the short wait but never cuts short
  // a longer wait already running.
  logic                  lo_rise;
  logic                  pin_change;
  logic [CountWidth-1:0] count_d, count_q, count_next;
  logic                  ready_d, ready_q;

  always_comb begin
    lo_rise    = lo_en_d & ~lo_en_q;
    pin_change = (g10_d != g10_q) | (g20_d != g20_q) |
                 (term_en_d != term_en_q) | (lo_en_d != lo_en_q);

    count_next = (count_q == '0) ? '0 : count_q - 1'b1;
    count_d    = count_next;
    ready_d    = ready_q | (count_q == '0);

    if (lo_rise) begin
      count_d = LoWait;
      ready_d = 1'b0;
    end else if (pin_change) begin
      if (count_next < ChangeWait) begin
        count_d = ChangeWait;
      end
      ready_d = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      g10_q     <= 1'b0;
      g20_q     <= 1'b0;
      term_en_q <= 1'b0;
      lo_en_q   <= 1'b0;
      count_q   <= LoWait;
      ready_q   <= 1'b0;
    end else begin
      g10_q     <= g10_d;
      g20_q     <= g20_d;
      term_en_q <= term_en_d;
      lo_en_q   <= lo_en_d;
      count_q   <= count_d;
      ready_q   <= ready_d;
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign g10_o     = g10_q;
  assign g20_o     = g20_q;
  assign term_en_o = term_en_q;
  assign lo_en_o   = lo_en_q;
  assign ready_o   = ready_q;

endmodule

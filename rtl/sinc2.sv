module sinc2 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        y,
  input  logic        test,
  input  logic        tsel,
  output logic [18:0] dout,
  output logic        valid
);

  // 19 bits hold 512 * 512 exactly, and every stage wraps modulo 2^19, so the comb differences are exact
  localparam int WIDTH = 19;
  localparam int PHASE_BITS = 9;

  logic [1:0] reset_sync;
  logic reset_n;

  logic [1:0] test_sync, tsel_sync;
  logic test_seen, tsel_seen;
  logic mode_change;

  logic [PHASE_BITS-1:0] phase;
  logic boundary;
  logic [PHASE_BITS+1:0] since_change;

  logic [WIDTH-1:0] integ1, integ2;
  logic [WIDTH-1:0] integ2_last, comb1_last;
  logic [WIDTH-1:0] comb1, comb2;

  // reset asserts at once and releases on the clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // mode synchronisers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test_sync <= '0;
      tsel_sync <= '0;
      test_seen <= 1'b0;
      tsel_seen <= 1'b0;
    end else begin
      test_sync <= {test_sync[0], test};
      tsel_sync <= {tsel_sync[0], tsel};
      test_seen <= test_sync[1];
      tsel_seen <= tsel_sync[1];
    end

  assign mode_change = (test_sync[1] ^ test_seen) | (tsel_sync[1] ^ tsel_seen);

  // integrators at the modulator rate
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      integ1 <= '0;
      integ2 <= '0;
      phase  <= '0;
    end else begin
      integ1 <= integ1 + {{(WIDTH-1){1'b0}}, y};
      integ2 <= integ2 + integ1;
      phase  <= phase + 1'b1;
    end

  assign boundary = &phase;

  // combs at the word rate
  assign comb1 = integ2 - integ2_last;
  assign comb2 = comb1 - comb1_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      integ2_last <= '0;
      comb1_last  <= '0;
      dout        <= '0;
    end else if (boundary) begin
      integ2_last <= integ2;
      comb1_last  <= comb1;
      dout        <= comb2;
    end

  // blanking: a word is marked valid only if its whole window was sampled after reset ended or after the
  // last mode change was seen. The count saturates at two windows (1024 cycles).
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      since_change <= '0;
      valid        <= 1'b0;
    end else begin
      valid <= boundary && since_change[PHASE_BITS+1] && !mode_change;
      if (mode_change)
        since_change <= '0;
      else if (!since_change[PHASE_BITS+1])
        since_change <= since_change + 1'b1;
    end

endmodule

// ----------------------------------------------------------------------------
// rc_tune.sv : successive approximation of the R·C bank code
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rc_tune (
    input  logic       clk,
    input  logic       en,
    input  logic       tune,
    output logic [3:0] code,
    output logic       ready
);

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  // The first trial starts this many periods after the reset release, which
  // the synchroniser delays by about 1.5 periods after en.
  localparam logic [6:0] WAIT_PERIODS = 7'd63;
  localparam logic [3:0] NOMINAL_CODE = 4'b0110;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------
  logic [1:0] enable_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};
  end

  assign reset_n = enable_sync[1];

  // --------------------------------------------------------------------------
  // Wait, then four trials of two periods each, MSB first
  // --------------------------------------------------------------------------
  // tune is high when the weighted I_f sum exceeds the I_ref copy, that is
  // when the trial code is too high, so the trial bit is cleared.
  logic [6:0] count;
  logic [3:0] trial;
  logic       settled;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count   <= '0;
      trial   <= '0;
      settled <= 1'b0;
      code    <= NOMINAL_CODE;
      ready   <= 1'b0;
    end else if (!ready) begin
      if (trial == 4'b0000) begin
        count <= count + 7'd1;
        if (count == WAIT_PERIODS - 7'd1) begin
          trial <= 4'b1000;
          code  <= 4'b1000;
        end
      end else begin
        settled <= ~settled;
        if (settled) begin
          code  <= (tune ? (code & ~trial) : code) | (trial >> 1);
          trial <= trial >> 1;
          ready <= (trial == 4'b0001);
        end
      end
    end
  end

endmodule

// ----------------------------------------------------------------------------
// rc_tune.sv : ramp capacitor search, loop code and tracking
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rc_tune (
    input  logic       clk,
    input  logic       en,
    input  logic       tune,
    output logic [7:0] ramp_code,
    output logic [3:0] loop_code,
    output logic       strobe,
    output logic       ready
);

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  // The synchroniser adds one to two periods to the wait, so the first trial
  // is applied 24 to 25 periods after en rises and ready follows 16 later.
  localparam logic [5:0] WAIT_PERIODS      = 6'd23;
  localparam logic [7:0] NOMINAL_RAMP_CODE = 8'd101;
  localparam logic [3:0] NOMINAL_LOOP_CODE = 4'd6;
  localparam logic [7:0] LARGEST_CODE      = 8'd255;
  localparam logic [7:0] SMALLEST_CODE     = 8'd0;
  localparam logic [1:0] LAST_OF_RUN       = 2'd3;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------
  logic [1:0] enable_sync;
  logic       reset_n;

  always_ff @(negedge clk or negedge en) begin
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};
  end

  // The gate with en is redundant in silicon. It resets the logic at time 0
  // in co-simulation, where en starts low without an event.
  assign reset_n = en & enable_sync[1];

  // --------------------------------------------------------------------------
  // Decision of the current trial bit
  // --------------------------------------------------------------------------
  // tune high means the ramp passed its end level, so the capacitor may stay
  // as large.
  logic [7:0] trial_bit;
  logic [7:0] decided_code;

  always_comb begin
    if (tune) decided_code = ramp_code;
    else      decided_code = ramp_code & ~trial_bit;
  end

  // --------------------------------------------------------------------------
  // Wait, search and tracking
  // --------------------------------------------------------------------------
  // Every code change is made on the falling edge, while the ramp is in reset.
  // After the wait, period_count is the number of falling edges since the
  // last trial was applied. The comparator samples at count 1 and tune is
  // read at count 2.
  logic [5:0] period_count;
  logic       strobe_request;
  logic       up_check;
  logic       trial_raised;
  logic [1:0] down_run;
  logic [1:0] up_run;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      period_count   <= '0;
      trial_bit      <= '0;
      strobe_request <= 1'b0;
      up_check       <= 1'b0;
      trial_raised   <= 1'b0;
      down_run       <= '0;
      up_run         <= '0;
      ramp_code      <= NOMINAL_RAMP_CODE;
      loop_code      <= NOMINAL_LOOP_CODE;
      ready          <= 1'b0;
    end else begin
      period_count <= period_count + 6'd1;

      // Wait for the bias
      if (!ready && trial_bit == '0) begin
        if (period_count == WAIT_PERIODS - 6'd1) begin
          trial_bit      <= 8'b1000_0000;
          ramp_code      <= 8'b1000_0000;
          strobe_request <= 1'b1;
          period_count   <= 6'd1;
        end
      end

      // Successive approximation, MSB first
      else if (!ready) begin
        if (period_count == 6'd1) begin
          strobe_request <= 1'b0;
        end else begin
          trial_bit <= trial_bit >> 1;
          if (trial_bit[0]) begin
            ramp_code <= decided_code;
            loop_code <= decided_code[7:4];
            ready     <= 1'b1;
          end else begin
            ramp_code      <= decided_code | (trial_bit >> 1);
            strobe_request <= 1'b1;
            period_count   <= 6'd1;
          end
        end
      end

      // Tracking, one strobe every 64 periods
      // Strobes alternate between the code and a one-ramp trial one step
      // above it. A steady comparator then gives no decision at all, where
      // plain up and down tracking would dither by a step.
      else begin
        case (period_count)
          6'd0: begin
            strobe_request <= 1'b1;
            if (up_check && ramp_code != LARGEST_CODE) begin
              ramp_code    <= ramp_code + 8'd1;
              trial_raised <= 1'b1;
            end
          end

          6'd1: begin
            strobe_request <= 1'b0;
            trial_raised   <= 1'b0;
            if (trial_raised) ramp_code <= ramp_code - 8'd1;
          end

          6'd2: begin
            up_check <= !up_check;
            if (up_check) begin
              if (tune) begin
                down_run <= '0;
                if (up_run == LAST_OF_RUN) begin
                  up_run <= '0;
                  if (ramp_code != LARGEST_CODE) ramp_code <= ramp_code + 8'd1;
                end else begin
                  up_run <= up_run + 2'd1;
                end
              end else begin
                up_run <= '0;
              end
            end else begin
              if (tune) begin
                down_run <= '0;
              end else begin
                up_run <= '0;
                if (down_run == LAST_OF_RUN) begin
                  down_run <= '0;
                  if (ramp_code != SMALLEST_CODE) ramp_code <= ramp_code - 8'd1;
                end else begin
                  down_run <= down_run + 2'd1;
                end
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // --------------------------------------------------------------------------
  // Strobe, moved on the rising edge
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) strobe <= 1'b0;
    else          strobe <= strobe_request;
  end

endmodule

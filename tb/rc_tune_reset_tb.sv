// ----------------------------------------------------------------------------
// rc_tune_reset_tb.sv : unknown outputs of rc_tune after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rc_tune_reset_tb;

  // --------------------------------------------------------------------------
  // Clocks, enable and the two parts
  // --------------------------------------------------------------------------
  // Every signal starts from a declaration, so time 0 carries no event. One
  // part sees a rising edge first and the other a falling edge first.
  localparam real PERIOD = 488.28125;

  logic       clk_rise_first = 1'b0;
  logic       clk_fall_first = 1'b1;
  logic       en             = 1'b0;
  logic       tune_rise      = 1'b0;
  logic       tune_fall      = 1'b0;
  logic [7:0] ramp_code_rise, ramp_code_fall;
  logic [3:0] loop_code_rise, loop_code_fall;
  logic       strobe_rise,    strobe_fall;
  logic       ready_rise,     ready_fall;

  int  unknown_outputs = 0;
  bit  watching        = 1'b0;

  always #(PERIOD / 2.0) clk_rise_first = ~clk_rise_first;
  always #(PERIOD / 2.0) clk_fall_first = ~clk_fall_first;

  rc_tune part_rise (
      .clk(clk_rise_first), .en(en), .tune(tune_rise),
      .ramp_code(ramp_code_rise), .loop_code(loop_code_rise),
      .strobe(strobe_rise), .ready(ready_rise)
  );

  rc_tune part_fall (
      .clk(clk_fall_first), .en(en), .tune(tune_fall),
      .ramp_code(ramp_code_fall), .loop_code(loop_code_fall),
      .strobe(strobe_fall), .ready(ready_fall)
  );

  // --------------------------------------------------------------------------
  // Ramp model at nominal R·C
  // --------------------------------------------------------------------------
  always @(negedge clk_rise_first)
    if (strobe_rise === 1'b1) tune_rise <= #5 (288 + ramp_code_rise <= 389);

  always @(negedge clk_fall_first)
    if (strobe_fall === 1'b1) tune_fall <= #5 (288 + ramp_code_fall <= 389);

  // --------------------------------------------------------------------------
  // Counting
  // --------------------------------------------------------------------------
  function automatic int unknown_bits(input logic [13:0] outputs);
    int count = 0;
    for (int i = 0; i < 14; i++)
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  function automatic int unknown_now();
    return unknown_bits({ramp_code_rise, loop_code_rise, strobe_rise, ready_rise})
         + unknown_bits({ramp_code_fall, loop_code_fall, strobe_fall, ready_fall});
  endfunction

  // After the first count, every later clock edge is counted too
  always @(clk_rise_first) begin
    #2;
    if (watching) unknown_outputs += unknown_now();
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    // en low from time 0 across the first edge, counted one edge later
    #(PERIOD + 1.0);
    unknown_outputs += unknown_now();
    watching = 1'b1;

    // release, then reset again during the search across one edge
    #(3.3 * PERIOD) en = 1'b1;
    #(30.0 * PERIOD) en = 1'b0;
    #1;
    unknown_outputs += unknown_now();
    #(0.3 * PERIOD);
    unknown_outputs += unknown_now();
    #(0.3 * PERIOD) en = 1'b1;

    // search to the end and track for a while
    #(200.0 * PERIOD);

    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule

// ----------------------------------------------------------------------------
// rc_tune_tb.sv : self-checking testbench of rc_tune
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rc_tune_tb;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  localparam real PERIOD           = 488.28125;
  localparam real COMPARATOR_DELAY = 5.0;
  localparam real EDGE_WINDOW      = 1.0;
  localparam real READY_EARLIEST   = 40.0;
  localparam real READY_LATEST     = 42.0;
  localparam real FIRST_SAMPLE     = 25.0;
  localparam int  SEARCH_SAMPLES   = 8;
  localparam int  TRACK_INTERVAL   = 64;
  localparam int  STEADY_STROBES   = 24;
  localparam int  DRIFT_PERIODS    = 32768;
  localparam int  SETTLE_PERIODS   = 1536;
  localparam int  JUMP_PERIODS     = 7168;

  // Decisions of one kind come every second strobe, so four in a row put at
  // least 448 periods between two steps.
  localparam int  STEP_SPACING     = 7 * TRACK_INTERVAL;

  // --------------------------------------------------------------------------
  // Part and clock
  // --------------------------------------------------------------------------
  logic       clk  = 1'b0;
  logic       en   = 1'b0;
  logic       tune = 1'b0;
  logic [7:0] ramp_code;
  logic [3:0] loop_code;
  logic       strobe;
  logic       ready;

  rc_tune part (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // --------------------------------------------------------------------------
  // Ramp model
  // --------------------------------------------------------------------------
  // x is R·C relative to nominal. The ramp reaches vref at the sample when
  // 288 + code <= 389 / x. The comparator samples at a falling edge only while
  // strobe is high, and holds its decision until the next strobed sample.
  real        x = 1.0;
  logic [7:0] running_code;

  always @(posedge clk) running_code <= ramp_code;

  always @(negedge clk)
    if (strobe === 1'b1) tune <= #(COMPARATOR_DELAY) (288.0 + running_code <= 389.0 / x);

  function automatic real ideal_code(input real rc);
    real code = 389.0 / rc - 288.0;
    if (code < 0.0)   code = 0.0;
    if (code > 255.0) code = 255.0;
    return code;
  endfunction

  // Largest code whose ramp still reaches vref
  function automatic int target_code(input real rc);
    int code = $floor(389.0 / rc - 288.0);
    if (code < 0)   code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------
  real  last_fall          = 0.0;
  real  last_rise          = 0.0;
  real  last_sample        = 0.0;
  real  enable_time        = 0.0;
  real  ready_time         = 0.0;
  real  last_move          = 0.0;
  logic ready_before       = 1'b0;
  logic watch_drift        = 1'b0;
  int   samples            = 0;
  int   search_samples     = 0;
  int   search_gaps        = 0;
  int   track_gaps         = 0;
  int   code_moves         = 0;
  int   fast_moves         = 0;
  int   large_moves        = 0;
  int   drift_misses       = 0;
  int   code_edge_errors   = 0;
  int   strobe_edge_errors = 0;
  int   loop_code_changes  = 0;
  int   first_sample_late  = 0;
  int   tracked_code       = -1;
  int   previous_code      = 0;

  always @(posedge clk) last_rise = $realtime;

  always @(posedge ready) begin
    ready_time     = $realtime;
    search_samples = samples;
  end

  // A strobed ramp may carry the one-ramp trial, so only unstrobed ramps
  // show the tracked code
  always @(negedge clk) begin
    last_fall    = $realtime;
    ready_before = ready;
    if (en) begin
      if (strobe === 1'b1) begin
        samples++;
        if (!ready && samples == 1 && $realtime - enable_time < FIRST_SAMPLE * PERIOD)
          first_sample_late++;
        if (!ready && samples > 1 && !near($realtime - last_sample, 2.0 * PERIOD))
          search_gaps++;
        if (ready && !near($realtime - last_sample, TRACK_INTERVAL * PERIOD))
          track_gaps++;
        last_sample = $realtime;
      end else if (ready) begin
        if (tracked_code >= 0 && ramp_code != tracked_code) begin
          code_moves++;
          if ($realtime - last_move < STEP_SPACING * PERIOD) fast_moves++;
          last_move = $realtime;
        end
        tracked_code = ramp_code;
        if (watch_drift && abs_difference(ramp_code, target_code(x)) > 1) drift_misses++;
      end
    end
  end

  always @(ramp_code or loop_code)
    if (en && $realtime - last_fall > EDGE_WINDOW) code_edge_errors++;

  always @(strobe)
    if (en && $realtime - last_rise > EDGE_WINDOW) strobe_edge_errors++;

  always @(loop_code)
    if (en && ready_before) loop_code_changes++;

  // After ready, the code moves by exactly one step at a time
  always @(ramp_code) begin
    if (en && ready_before && abs_difference(ramp_code, previous_code) != 1) large_moves++;
    previous_code = ramp_code;
  end

  function automatic bit near(input real a, input real b);
    return (a - b < 0.01 * PERIOD) && (b - a < 0.01 * PERIOD);
  endfunction

  function automatic int abs_difference(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  int  failures = 0;
  bit  verbose;

  task automatic check(input bit passed, input string name);
    if (!passed) begin
      failures++;
      if (verbose) $display("FAIL x = %0.4f at %0.1f us: %s", x, $realtime / 1000.0, name);
    end
  endtask

  function automatic bit code_near_ideal(input real rc);
    real error = ramp_code - ideal_code(rc);
    return (error <= 1.0) && (error >= -1.0);
  endfunction

  task automatic wait_periods(input int periods);
    repeat (periods) @(negedge clk);
  endtask

  // Strobes and code moves are counted from the start of the window
  task automatic check_steady(input string name);
    int moves_before   = code_moves;
    int samples_before = samples;
    wait_periods(STEADY_STROBES * TRACK_INTERVAL + 2);
    check(samples - samples_before >= STEADY_STROBES, {name, ": strobes while steady"});
    check(code_moves == moves_before, {name, ": code steady"});
  endtask

  task automatic check_monitors();
    check(code_edge_errors == 0,   "codes change only after a falling edge");
    check(strobe_edge_errors == 0, "strobe changes only after a rising edge");
    check(loop_code_changes == 0,  "loop code fixed after ready");
    check(large_moves == 0,        "single steps after ready");
    check(fast_moves == 0,         "four decisions a step");
    check(search_gaps == 0,        "two periods a bit");
    check(track_gaps == 0,         "64 periods between tracking strobes");
    check(first_sample_late == 0,  "first sample after the bias wait");
    code_edge_errors   = 0;
    strobe_edge_errors = 0;
    loop_code_changes  = 0;
    large_moves        = 0;
    fast_moves         = 0;
    search_gaps        = 0;
    track_gaps         = 0;
    first_sample_late  = 0;
  endtask

  // --------------------------------------------------------------------------
  // Start-up search
  // --------------------------------------------------------------------------
  // en rises at a phase that differs from one case to the next, so the
  // synchroniser delay is swept.
  task automatic start_up(input real rc, input real phase);
    real elapsed;
    #(0.3 * PERIOD) en = 1'b0;
    wait_periods(2);
    check(ramp_code === 8'd101 && loop_code === 4'd6 && strobe === 1'b0 && ready === 1'b0,
          "reset values");

    x              = rc;
    samples        = 0;
    search_samples = 0;
    tracked_code   = -1;
    ready_time     = 0.0;
    @(negedge clk);
    #(phase * PERIOD) en = 1'b1;
    enable_time = $realtime;

    wait_periods(60);
    elapsed = (ready_time - enable_time) / PERIOD;
    check(ready === 1'b1, "ready");
    check(elapsed >= READY_EARLIEST && elapsed <= READY_LATEST, "ready time");
    check(search_samples == SEARCH_SAMPLES, "eight search samples");
    check(code_near_ideal(rc), "searched code");
    check(loop_code === ramp_code[7:4], "loop code from the searched code");
    if (verbose)
      $display("x = %0.4f  code = %0d  ideal = %0.2f  ready after %0.2f periods",
               rc, ramp_code, ideal_code(rc), elapsed);
    check_steady("search");
    check_monitors();
  endtask

  // --------------------------------------------------------------------------
  // Drift after ready
  // --------------------------------------------------------------------------
  // The ideal code runs up to a step ahead of a code that follows it, so
  // during the drift the code is compared with the largest code whose ramp
  // still reaches vref.
  task automatic drift_to(input real rc, input int periods);
    real step = (rc - x) / periods;
    drift_misses = 0;
    watch_drift  = 1'b1;
    repeat (periods) begin
      @(negedge clk);
      x = x + step;
    end
    x = rc;
    wait_periods(SETTLE_PERIODS);
    watch_drift = 1'b0;
    check(drift_misses == 0, "tracking during the drift");
    if (verbose)
      $display("x = %0.4f  code = %0d  ideal = %0.2f  after the drift", rc, ramp_code, ideal_code(rc));
    check(code_near_ideal(rc), "tracked code");
    check_steady("drift");
    check_monitors();
  endtask

  // --------------------------------------------------------------------------
  // Jump after ready
  // --------------------------------------------------------------------------
  task automatic jump_to(input real rc);
    x = rc;
    wait_periods(JUMP_PERIODS);
    check(code_near_ideal(rc), "code after the jump");
    if (verbose)
      $display("x = %0.4f  code = %0d  ideal = %0.2f  after the jump", rc, ramp_code, ideal_code(rc));
    check_steady("jump");
    check_monitors();
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  real start_points[] = '{0.72, 0.85, 1.0, 1.2, 1.35, 0.70, 0.78, 0.93, 1.07, 1.28, 1.40};
  real drift_points[] = '{1.0, 0.72, 1.35};

  initial begin
    verbose = $test$plusargs("verbose");
    wait_periods(2);

    foreach (start_points[i]) start_up(start_points[i], 0.07 + 0.09 * i);

    foreach (drift_points[i]) begin
      start_up(drift_points[i], 0.5);
      drift_to(1.03 * drift_points[i], DRIFT_PERIODS);
      drift_to(0.97 * drift_points[i], 2 * DRIFT_PERIODS);
    end

    start_up(1.0, 0.3);
    jump_to(1.015);
    jump_to(0.985);

    $display("bench_failures = %0d", failures);
    $finish(0);
  end

endmodule

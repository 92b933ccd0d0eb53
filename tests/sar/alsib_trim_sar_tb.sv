// ----------------------------------------------------------------------------
// alsib_trim_sar_tb.sv    Self-checking testbench of the trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alsib_trim_sar_tb;

  localparam real PERIOD      = 20.0;
  localparam int  WAIT_CYCLES = 16;
  localparam int  TIMEOUT     = 200;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [4:0] trim;
  logic       done;
  logic       out_of_range;
  int         trip_code;

  int failures;
  int reset_unknowns;
  int codes_found;
  bit found [32];

  int   cycle;
  bit   checking_unknowns;
  int   last_change;
  int   shortest_wait;
  logic [4:0] previous_trim;

  alsib_trim_sar #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (start),
    .cmp          (cmp),
    .trim         (trim),
    .done         (done),
    .out_of_range (out_of_range)
  );

  trip_comparator comparator (
    .clk       (clk),
    .trim      (trim),
    .trip_code (trip_code),
    .cmp       (cmp)
  );

  // ==========================================================================
  // Clock and monitors
  // ==========================================================================

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  always @(posedge clk) cycle <= cycle + 1;

  // unknown outputs, sampled mid-period
  always @(negedge clk) begin
    if (checking_unknowns && ^{trim, done, out_of_range} === 1'bx) begin
      reset_unknowns++;
      $display("MISS  unknown output at %0t: trim %b done %b out_of_range %b",
               $time, trim, done, out_of_range);
    end
  end

  // periods between changes of code
  always @(negedge clk) begin
    if (trim !== previous_trim) begin
      if (cycle - last_change < shortest_wait) shortest_wait = cycle - last_change;
      last_change   = cycle;
      previous_trim = trim;
    end
  end

  // ==========================================================================
  // Checks
  // ==========================================================================

  task automatic check(input bit pass, input string what);
    if (!pass) begin
      failures++;
      $display("MISS  trip %0d: %s", trip_code, what);
    end
  endtask

  task automatic reset_pulse(input int periods);
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    checking_unknowns = 1'b1;
    check(trim === 5'd16 && done === 1'b0 && out_of_range === 1'b0,
          $sformatf("asynchronous reset gives trim %b done %b out_of_range %b",
                    trim, done, out_of_range));
    repeat (periods) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // One search from idle, with the forced level between the trips of
  // codes trip and trip + 1 (trip = -1 puts it above code 0).
  task automatic search(input int trip, input bit start_held = 1'b0);
    int expected_code;
    bit expected_range;
    int start_cycle;
    int expected_cycles;
    int cycles;

    trip_code      = trip;
    expected_code  = (trip < 0) ? 0 : (trip >= 31) ? 31 : trip + 1;
    expected_range = (trip < 0) || (trip >= 31);
    expected_cycles = ((trip <= 0) ? 6 : 5) * WAIT_CYCLES;

    if (!start_held) begin
      @(negedge clk);
      start = 1'b1;
    end
    shortest_wait = WAIT_CYCLES * 100;
    @(negedge clk);
    start_cycle = cycle;
    last_change = cycle;

    cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT) begin
      @(negedge clk);
      cycles = cycle - start_cycle;
    end

    check(done === 1'b1, "done never rises");
    check(cycles == expected_cycles,
          $sformatf("done after %0d periods, expected %0d", cycles, expected_cycles));
    check(shortest_wait >= WAIT_CYCLES,
          $sformatf("code changed %0d periods after the previous change", shortest_wait));
    check(trim === 5'(expected_code),
          $sformatf("code %0d found, expected %0d", trim, expected_code));
    check(out_of_range === expected_range,
          $sformatf("out_of_range %b, expected %b", out_of_range, expected_range));

    // result held while start stays high
    repeat (3 * WAIT_CYCLES) @(negedge clk);
    check(trim === 5'(expected_code) && done === 1'b1,
          $sformatf("result not held: code %0d done %b", trim, done));

    if (trim === 5'(expected_code) && out_of_range === expected_range && cycles == expected_cycles)
      found[expected_code] = 1'b1;

    start = 1'b0;
    repeat (2) @(negedge clk);
    check(trim === 5'(expected_code) && done === 1'b1,
          $sformatf("result not held after start falls: code %0d done %b", trim, done));
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    $timeformat(-9, 0, " ns", 0);
    failures          = 0;
    reset_unknowns    = 0;
    cycle             = 0;
    checking_unknowns = 1'b0;
    previous_trim     = 'x;
    last_change       = 0;
    trip_code         = 16;
    rst_n             = 1'bx;
    start             = 1'bx;

    // reset with start and CMP unknown
    reset_pulse(4);
    start = 1'b0;
    repeat (4) @(negedge clk);
    check(trim === 5'd16 && done === 1'b0, "idle after reset");

    // every trip code, with both ends and the level above code 0
    for (int trip = -1; trip <= 31; trip++) search(trip);

    // sweep downwards, with a reset before each search
    for (int trip = 31; trip >= -1; trip -= 4) begin
      reset_pulse(2);
      search(trip);
    end

    // reset in the middle of a search, then a full search
    trip_code = 9;
    @(negedge clk);
    start = 1'b1;
    repeat (2 * WAIT_CYCLES + 5) @(negedge clk);
    start = 1'b0;
    reset_pulse(1);
    check(trim === 5'd16 && done === 1'b0, "reset during a search");
    search(9);

    // start held high through the release of reset
    @(negedge clk);
    start = 1'b1;
    reset_pulse(3);
    search(22, 1'b1);

    codes_found = 0;
    foreach (found[code]) codes_found += found[code];

    $display("failures = %0d", failures);
    $display("codes_found = %0d", codes_found);
    $display("reset_unknowns = %0d", reset_unknowns);

    // A bench that counts the misses itself asks for the summary alone.
    if ((failures != 0 || reset_unknowns != 0) && !$test$plusargs("summary_only"))
      $fatal(1, "trim search bench failed");
    $finish;
  end

endmodule

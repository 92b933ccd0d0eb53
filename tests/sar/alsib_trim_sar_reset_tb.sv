// ----------------------------------------------------------------------------
// alsib_trim_sar_reset_tb.sv    Known outputs of the trim search after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alsib_trim_sar_reset_tb;

  localparam real PERIOD      = 20.0;
  localparam int  WAIT_CYCLES = 16;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n;
  logic       start;
  logic       cmp;
  logic [4:0] trim;
  logic       done;
  logic       out_of_range;

  int  failures       = 0;
  int  reset_unknowns = 0;
  int  samples        = 0;
  bit  checking       = 1'b0;

  // A netlist from the flow has no parameters and waits its default 16.
  alsib_trim_sar
`ifndef GATES
    #(.WAIT_CYCLES(WAIT_CYCLES))
`endif
    sar (
      .clk          (clk),
      .rst_n        (rst_n),
      .start        (start),
      .cmp          (cmp),
      .trim         (trim),
      .done         (done),
      .out_of_range (out_of_range)
    );

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // ==========================================================================
  // Unknown output bits
  // ==========================================================================

  function automatic int unknown_bits(input logic [6:0] outputs);
    int count = 0;
    foreach (outputs[bit_index])
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int count;
    count = unknown_bits({trim, done, out_of_range});
    samples++;
    if (count != 0) begin
      reset_unknowns += count;
      $display("MISS  %s at %0t: trim %b done %b out_of_range %b", when, $time, trim, done, out_of_range);
    end
  endtask

  // every period from the first reset on, mid-period
  always @(negedge clk) if (checking) sample("unknown output");

  task automatic check(input bit pass, input string what);
    if (!pass) begin
      failures++;
      $display("MISS  %s", what);
    end
  endtask

  task automatic check_reset_values(input string when);
    check(trim === 5'd16 && done === 1'b0 && out_of_range === 1'b0,
          $sformatf("%s: trim %b done %b out_of_range %b, expected 10000 0 0",
                    when, trim, done, out_of_range));
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    rst_n = 1'bx;
    start = 1'bx;
    cmp   = 1'bx;

    // reset without a clock, every input unknown
    #1;
    rst_n = 1'b0;
    #1;
    sample("reset without a clock");
    check_reset_values("reset without a clock");

    // clock through reset, start and CMP still unknown
    clock_running = 1'b1;
    checking      = 1'b1;
    repeat (4) @(negedge clk);
    check_reset_values("clocked reset");

    // Release with start low and CMP unknown, which IDLE allows because it
    // never reads CMP.
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3 * WAIT_CYCLES) @(negedge clk);
    check_reset_values("idle after release");

    // a search cut by reset, with start and CMP unknown during the reset
    cmp   = 1'b0;
    start = 1'b1;
    repeat (2 * WAIT_CYCLES + 5) @(negedge clk);
    start = 1'bx;
    cmp   = 1'bx;
    rst_n = 1'b0;
    #1;
    sample("reset during a search");
    check_reset_values("reset during a search");
    repeat (3) @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2 * WAIT_CYCLES) @(negedge clk);
    check_reset_values("idle after a cut search");

    // start held high through the release; the search runs to the end
    cmp   = 1'b1;
    start = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (7 * WAIT_CYCLES) @(negedge clk);
    check(done === 1'b1 && trim === 5'd0 && out_of_range === 1'b1,
          $sformatf("search after release with start high: trim %b done %b out_of_range %b",
                    trim, done, out_of_range));

    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule

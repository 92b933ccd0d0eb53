// ----------------------------------------------------------------------------
// alsib_trim_sar_model_tb.sv    Trim search around the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alsib_trim_sar_model_tb;

  localparam real PERIOD      = 20.0;
  localparam int  WAIT_CYCLES = 16;
  localparam int  TIMEOUT     = 200;
  localparam real SETTLE_NS   = 1500.0;

  real        vdd        = 1.8;
  real        vref       = 1.2;
  real        load       = 0.0;
  real        force_v    = 0.0;
  real        force_ohm  = 1000.0;
  wire real   vbb;
  logic       clk        = 1'b0;
  logic       en         = 1'b0;
  logic       rst_n;
  logic       start;
  wire        cmp;
  logic [4:0] trim;
  logic       done;
  logic       out_of_range;

  int failures    = 0;
  int codes_found = 0;
  bit found [32];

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

  alsib_model #(
`ifdef MODEL_PARAMS
    `include "alsib_model_params.vh"
`endif
  ) model (
    .VDD       (vdd),
    .VREF      (vref),
    .CLK       (clk),
    .EN        (en),
    .TRIM      (trim),
    .VBB       (vbb),
    .CMP       (cmp),
    .LOAD_A    (load),
    .FORCE_V   (force_v),
    .FORCE_OHM (force_ohm)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Force and search
  // ==========================================================================

  function automatic real trip(input int code);
    return model.trip_v(5'(code), vref);
  endfunction

  // The divider pulls VBB off the force, so the force is corrected once
  // from the settled VBB to put VBB itself at the level.
  task automatic force_level(input real level);
    force_v = level;
    #(SETTLE_NS);
    force_v = force_v + (level - vbb);
    #(SETTLE_NS);
  endtask

  task automatic check(input bit pass, input string what);
    if (!pass) begin
      failures++;
      $display("MISS  %s", what);
    end
  endtask

  // level between the trips of codes above and above + 1; above = -1 puts
  // it over code 0 and above = 31 under code 31
  task automatic search(input int above);
    real level;
    int  expected_code;
    bit  expected_range;
    int  cycles;

    if (above < 0)
      level = trip(0) + 0.5 * (trip(0) - trip(1));
    else if (above >= 31)
      level = trip(31) - 0.5 * (trip(30) - trip(31));
    else
      level = 0.5 * (trip(above) + trip(above + 1));

    expected_code  = (above < 0) ? 0 : (above >= 31) ? 31 : above + 1;
    expected_range = (above < 0) || (above >= 31);

    force_level(level);

    @(negedge clk);
    start = 1'b1;
    cycles = 0;
    @(negedge clk);
    while (done !== 1'b1 && cycles < TIMEOUT) begin
      @(negedge clk);
      cycles++;
    end

    check(done === 1'b1, $sformatf("level %.5f V: done never rises", level));
    check(trim === 5'(expected_code),
          $sformatf("level %.5f V: code %0d found, expected %0d", level, trim, expected_code));
    check(out_of_range === expected_range,
          $sformatf("level %.5f V: out_of_range %b, expected %b", level, out_of_range, expected_range));
    $display("level %9.5f V  vbb %9.5f V  code %2d  out_of_range %b  expected %2d %b",
             level, vbb, trim, out_of_range, expected_code, expected_range);

    if (done === 1'b1 && trim === 5'(expected_code) && out_of_range === expected_range)
      found[expected_code] = 1'b1;

    start = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    #(3 * PERIOD);
    @(negedge clk);
    rst_n = 1'b1;

    // trips must fall with the code, or the levels below are meaningless
    for (int code = 1; code < 32; code++)
      check(trip(code) < trip(code - 1),
            $sformatf("trip of code %0d (%.5f V) not below code %0d (%.5f V)",
                      code, trip(code), code - 1, trip(code - 1)));

    for (int above = -1; above <= 31; above++) search(above);

    foreach (found[code]) codes_found += found[code];

    $display("failures = %0d", failures);
    $display("codes_found = %0d", codes_found);
    $finish;
  end

endmodule

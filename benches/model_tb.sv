// ----------------------------------------------------------------------------
// model_tb.sv    Testbench of the ALSIB real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

  // ==========================================================================
  // Run conditions
  // ==========================================================================

  real    vdd_v       = 1.8;
  real    vref_v      = 1.2;
  real    load_a      = 20e-6;
  real    enable_ns   = 5.0;
  real    stop_ns     = 4020.0;
  real    sample_ns   = 0.1;
  real    record_ns   = 0.0;
  real    force_v     = 0.0;
  real    force_ohm   = 0.0;
  integer code        = 16;
  string  table_path  = "model.dat";

  real        vdd, vref, load, forced, force_resistance;
  wire real   vbb;
  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic [4:0] trim;
  wire        cmp;
  integer     table_file;

  alsib_model #(
`ifdef MODEL_PARAMS
    `include "alsib_model_params.vh"
`endif
  ) dut (
    .VDD       (vdd),
    .VREF      (vref),
    .CLK       (clk),
    .EN        (en),
    .TRIM      (trim),
    .VBB       (vbb),
    .CMP       (cmp),
    .LOAD_A    (load),
    .FORCE_V   (forced),
    .FORCE_OHM (force_resistance)
  );

  initial begin
    void'($value$plusargs("vdd=%f", vdd_v));
    void'($value$plusargs("vref=%f", vref_v));
    void'($value$plusargs("load=%f", load_a));
    void'($value$plusargs("enable_ns=%f", enable_ns));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("sample_ns=%f", sample_ns));
    void'($value$plusargs("record_ns=%f", record_ns));
    void'($value$plusargs("force=%f", force_v));
    void'($value$plusargs("force_ohm=%f", force_ohm));
    void'($value$plusargs("trim=%d", code));
    void'($value$plusargs("table=%s", table_path));

    vdd              = vdd_v;
    vref             = vref_v;
    load             = load_a;
    forced           = force_v;
    force_resistance = force_ohm;
    trim             = code[4:0];

    table_file = $fopen(table_path, "w");
    if (table_file == 0) begin
      $display("error: cannot write %s", table_path);
      $finish(1);
    end
    $fdisplay(table_file, "time v(vbb) v(xdut.gclk) v(en) v(cmp)");
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  // Rising clock edges at 0, 20, 40 ns, as in the pump bench.

  initial begin
    #0.001;
    forever begin
      clk = 1'b1;
      #10;
      clk = 1'b0;
      #10;
    end
  end

  initial begin
    #(enable_ns);
    en = 1'b1;
  end

  // ==========================================================================
  // Waveform table
  // ==========================================================================

  initial begin
    #(record_ns);
    while ($realtime < stop_ns) begin
      $fdisplay(table_file, "%.6e %.8e %.3f %.3f %.3f", $realtime * 1e-9, vbb,
                vdd * dut.gclk, vdd * en, vdd * cmp);
      #(sample_ns);
    end
    $fclose(table_file);
    $display("trip_v = %.6f", dut.trip_v(trim, vref));
    $finish;
  end

endmodule

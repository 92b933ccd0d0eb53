// ----------------------------------------------------------------------------
// alsib_model.sv    ALSIB real-number model of the whole macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alsib_model #(
  // output node
  parameter real C_OUT_F               = 100e-12,   // output capacitance on VBB, F
  parameter real C_MACRO_F             = 7.07e-12,  // the macro's own: pump, divider and wiring, F
  parameter real VBB_START_V           = 0.0,       // VBB at time 0, with the taps settled for it, V

  // pump: charge of one GCLK edge, PUMP_C_EFF_F x (PUMP_ETA x VDD + VBB)
  parameter real PUMP_C_EFF_F          = 2.461e-12, // F
  parameter real PUMP_ETA              = 0.898,

  // divider and tap selector
  parameter real DIVIDER_R_OHM         = 1.649e6,   // VREF to VBB, ohm
  parameter real DIVIDER_RATIO16       = 1.0 / 2.2, // VBB to T[16] over the string
  parameter real DIVIDER_STEP_RATIO    = 1.0 / 512, // one tap step over the string
  parameter real DIVIDER_LAG_RATIO     = -0.00876, // share of a VBB change that the tap misses at first
  parameter real DIVIDER_TAU_S         = 5.14e-6,   // time constant of the tap's slow settling, s

  // comparator offset referred to the selected tap, at codes 0, 16 and 31
  parameter real COMP_OFFSET_CODE0_V   = 1.59e-3,   // V
  parameter real COMP_OFFSET_CODE16_V  = 0.55e-3,   // V
  parameter real COMP_OFFSET_CODE31_V  = 1.50e-3,   // V

  // integration step between clock edges
  parameter real STEP_S                = 0.1e-9     // s
) (
  input  real        VDD,        // V
  input  real        VREF,       // V
  input  logic       CLK,
  input  logic       EN,
  input  logic [4:0] TRIM,
  output real        VBB,        // V
  output logic       CMP,
  input  real        LOAD_A,     // load current that raises VBB, A
  input  real        FORCE_V,    // tester's force, V
  input  real        FORCE_OHM   // its series resistance, ohm; 0 means no force connected
);

  localparam real C_TOTAL_F = C_OUT_F + C_MACRO_F;

  real  vbb;
  real  tap_error;
  logic started;
  real  last_s;
  logic dec;
  logic enable_q;
  logic gate_q;
  logic gclk;

  initial begin
    vbb       = VBB_START_V;
    tap_error = 0.0;
    started   = 1'b0;
    last_s   = 0.0;
    dec      = 1'b0;
    enable_q = 1'b0;
    gate_q   = 1'b0;
    gclk     = 1'b0;
    CMP      = 1'b0;
  end

  assign VBB = vbb;

  // ==========================================================================
  // Equations
  // ==========================================================================

  function automatic real tap_ratio(input logic [4:0] code);
    tap_ratio = DIVIDER_RATIO16 + (real'(code) - 16.0) * DIVIDER_STEP_RATIO;
  endfunction

  function automatic real offset_v(input logic [4:0] code);
    if (code <= 16)
      offset_v = COMP_OFFSET_CODE0_V + (COMP_OFFSET_CODE16_V - COMP_OFFSET_CODE0_V) * real'(code) / 16.0;
    else
      offset_v = COMP_OFFSET_CODE16_V
               + (COMP_OFFSET_CODE31_V - COMP_OFFSET_CODE16_V) * (real'(code) - 16.0) / 15.0;
  endfunction

  // VBB at which the selected tap sits at the comparator's offset, settled
  function automatic real trip_v(input logic [4:0] code, input real vref);
    real ratio;
    ratio  = tap_ratio(code);
    trip_v = (offset_v(code) - ratio * vref) / (1.0 - ratio);
  endfunction

  // the same while the tap is still settling
  function automatic real moving_trip_v(input logic [4:0] code, input real vref, input real error_v);
    moving_trip_v = trip_v(code, vref) - error_v / (1.0 - tap_ratio(code));
  endfunction

  // charge that one GCLK edge takes from VBB, never negative
  function automatic real edge_charge_c(input real vdd, input real vbb_now);
    real charge;
    charge        = PUMP_C_EFF_F * (PUMP_ETA * vdd + vbb_now);
    edge_charge_c = (charge > 0.0) ? charge : 0.0;
  endfunction

  // VBB between edges: load, divider and force into the output capacitance
  // The node equation is linear in VBB, so it is solved exactly and the step
  // only sets how often VBB is brought up to date.
  task automatic advance;
    real now_s, conductance, source, settled, decay, previous_v;
    now_s       = $realtime * 1e-9;
    conductance = 1.0 / DIVIDER_R_OHM;
    source      = LOAD_A + VREF / DIVIDER_R_OHM;
    if (FORCE_OHM > 0.0) begin
      conductance = conductance + 1.0 / FORCE_OHM;
      source      = source + FORCE_V / FORCE_OHM;
    end
    settled    = source / conductance;

    // A force connected from the start holds VBB from the operating point,
    // as the tester does, so the taps start settled.
    if (!started) begin
      started = 1'b1;
      if (FORCE_OHM > 0.0) vbb = settled;
    end

    decay      = $exp(-conductance * (now_s - last_s) / C_TOTAL_F);
    previous_v = vbb;
    vbb        = settled + (vbb - settled) * decay;
    tap_error  = tap_error * $exp(-(now_s - last_s) / DIVIDER_TAU_S) + DIVIDER_LAG_RATIO * (vbb - previous_v);
    last_s     = now_s;
  endtask

  task automatic transfer;
    real change_v;
    change_v  = -edge_charge_c(VDD, vbb) / C_TOTAL_F;
    vbb       = vbb + change_v;
    tap_error = tap_error + DIVIDER_LAG_RATIO * change_v;
  endtask

  // ==========================================================================
  // Clock edges
  // ==========================================================================
  // The comparator decides on the rising edge of CLK from VBB as it stands
  // before the falling GCLK edge of the same instant moves charge, because on
  // the transistors that transfer comes after the driver delay.

  always @(posedge CLK) begin
    advance();
    dec      <= (vbb > moving_trip_v(TRIM, VREF, tap_error));
    enable_q <= EN;
    if (gclk) begin
      gclk = 1'b0;
      transfer();
    end
  end

  // clock gate's latch closes, CMP registered
  always @(negedge CLK) begin
    advance();
    CMP    <= dec;
    gate_q  = dec & enable_q;
    if (gate_q) begin
      gclk = 1'b1;
      transfer();
    end
  end

  always #(STEP_S * 1e9) advance();

endmodule

// ----------------------------------------------------------------------------
// trip_comparator.sv    Behavioural ALSIB comparator for the trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trip_comparator #(
  parameter int SETTLE_CYCLES = 15
) (
  input  logic       clk,
  input  logic [4:0] trim,
  input  int         trip_code,
  output logic       cmp
);

  logic [4:0] seen;
  int         age;
  logic       above;
  logic       decision;

  initial begin
    seen     = 'x;
    age      = 0;
    decision = 1'bx;
    cmp      = 1'bx;
  end

  // rising-edge evaluation
  // A code that has stood for fewer than SETTLE_CYCLES periods gives the
  // wrong answer, as an unsettled tap would, so a search that reads CMP
  // before the 16th edge after a change finds the wrong code.
  always @(posedge clk) begin
    if (trim === seen) begin
      age = age + 1;
    end else begin
      seen = trim;
      age  = 1;
    end
    above = int'(trim) > trip_code;
    decision <= (age >= SETTLE_CYCLES) ? above : !above;
  end

  // falling-edge register
  always @(negedge clk) cmp <= decision;

endmodule

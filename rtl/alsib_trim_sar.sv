// ----------------------------------------------------------------------------
// alsib_trim_sar.sv    ALSIB trim successive-approximation search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alsib_trim_sar #(
  parameter int WAIT_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic [4:0] trim,
  output logic       done,
  output logic       out_of_range
);

  localparam logic [4:0] NOMINAL_CODE = 5'd16;
  localparam int         COUNT_WIDTH  = $clog2(WAIT_CYCLES);

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    VERIFY,
    FINISHED
  } state_t;

  state_t                 state;
  logic [4:0]             trial;
  logic [COUNT_WIDTH-1:0] count;
  logic                   settled;
  logic [4:0]             decided;

  // Every change of code restarts the count, and CMP is read on the
  // WAIT_CYCLES-th rising edge after it.
  assign settled = (count == COUNT_WIDTH'(WAIT_CYCLES - 1));

  // trial bit kept on CMP = 0, cleared on CMP = 1
  assign decided = cmp ? (trim & ~trial) : trim;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      trim         <= NOMINAL_CODE;
      trial        <= '0;
      count        <= '0;
      done         <= 1'b0;
      out_of_range <= 1'b0;
    end else begin
      count <= settled ? '0 : count + 1'b1;

      case (state)
        IDLE: begin
          count <= '0;
          if (start) begin
            trim         <= 5'b10000;
            trial        <= 5'b10000;
            done         <= 1'b0;
            out_of_range <= 1'b0;
            state        <= SEARCH;
          end
        end

        SEARCH: begin
          if (settled) begin
            trial <= trial >> 1;

            // Code 0 is never a trial, so a search that clears every bit
            // has not yet shown that code 0 trips at or above the level.
            if (!trial[0]) begin
              trim <= decided | (trial >> 1);
            end else if (decided == 5'd0) begin
              trim  <= 5'd0;
              state <= VERIFY;
            end else if (decided == 5'd31) begin
              trim         <= 5'd31;
              out_of_range <= 1'b1;
              done         <= 1'b1;
              state        <= FINISHED;
            end else begin
              trim  <= decided + 1'b1;
              done  <= 1'b1;
              state <= FINISHED;
            end
          end
        end

        // CMP = 1 at code 0 puts the forced level above the whole range,
        // so code 0 is held without the final increment.
        VERIFY: begin
          if (settled) begin
            trim         <= cmp ? 5'd0 : 5'd1;
            out_of_range <= cmp;
            done         <= 1'b1;
            state        <= FINISHED;
          end
        end

        FINISHED: begin
          count <= '0;
          if (!start) state <= IDLE;
        end
      endcase
    end
  end

endmodule

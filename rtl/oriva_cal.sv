// ORIVA start-up trim search

`timescale 1ns / 1ps

module oriva_cal #(
    parameter int START_WAIT = 128,
    parameter int BIT_WAIT = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       cmp,
    output logic       strobe,
    output logic       done,
    output logic [4:0] trim
);

  localparam logic [4:0] SETTLE_CODE = 5'b01100;
  localparam int LONGEST_WAIT = START_WAIT > BIT_WAIT ? START_WAIT : BIT_WAIT;
  localparam int COUNT_BITS = $clog2(LONGEST_WAIT + 1);

  typedef enum logic [1:0] {
    SETTLE,
    WAIT,
    DECIDE,
    FROZEN
  } state_t;

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic [4:0] bit_mask;
  logic ready_meta, ready_sync;

  // Synchronise the analog ready flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= ready;
      ready_sync <= ready_meta;
    end
  end

  // Search sequence
  // The comparator decides on the rising strobe and its latch holds the result,
  // so cmp is read one cycle later, on the edge that ends the strobe.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      count <= '0;
      bit_mask <= 5'b10000;
      trim <= SETTLE_CODE;
      strobe <= 1'b0;
      done <= 1'b0;
    end else if (!ready_sync) begin
      state <= SETTLE;
      count <= '0;
      bit_mask <= 5'b10000;
      trim <= SETTLE_CODE;
      strobe <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (count == COUNT_BITS'(START_WAIT - 1)) begin
            count <= '0;
            trim <= bit_mask;
            state <= WAIT;
          end else begin
            count <= count + 1'b1;
          end
        end

        WAIT: begin
          if (count == COUNT_BITS'(BIT_WAIT - 1)) begin
            count <= '0;
            strobe <= 1'b1;
            state <= DECIDE;
          end else begin
            count <= count + 1'b1;
          end
        end

        DECIDE: begin
          strobe <= 1'b0;
          if (bit_mask == 5'b00001) begin
            trim <= cmp ? (trim & ~bit_mask) : trim;
            done <= 1'b1;
            state <= FROZEN;
          end else begin
            trim <= (cmp ? (trim & ~bit_mask) : trim) | (bit_mask >> 1);
            bit_mask <= bit_mask >> 1;
            state <= WAIT;
          end
        end

        default: begin
          strobe <= 1'b0;
        end
      endcase
    end
  end

endmodule

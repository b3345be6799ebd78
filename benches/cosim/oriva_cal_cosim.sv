// Co-simulation wrapper for the trim search

`timescale 1ns / 1ps

module oriva_cal_cosim (
    input  wire [3:0] pins_in,
    output wire [6:0] pins_out
);

  // Pack the ports into one vector each way, as d_cosim expects
  oriva_cal search (
      .clk   (pins_in[3]),
      .rst_n (pins_in[2]),
      .ready (pins_in[1]),
      .cmp   (pins_in[0]),
      .strobe(pins_out[6]),
      .done  (pins_out[5]),
      .trim  (pins_out[4:0])
  );

  // Cut the start wait for a testbench that starts from the settled loop
  // The bit wait stays the product's in every testbench of the whole loop. Only the comparator
  // stress testbench, whose VOUT is a source that steps between the decisions, shortens it too.
`ifdef CAL_START_WAIT
  defparam search.START_WAIT = `CAL_START_WAIT;
`endif
`ifdef CAL_BIT_WAIT
  defparam search.BIT_WAIT = `CAL_BIT_WAIT;
`endif

endmodule

// Trim search reset test

`timescale 1ns / 1ps

module oriva_cal_reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic ready;
  logic cmp;
  logic strobe, done;
  logic [4:0] trim;
  int unknown = 0;
  int samples = 0;
  int seed = 7;

  oriva_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .ready(ready),
      .cmp(cmp),
      .strobe(strobe),
      .done(done),
      .trim(trim)
  );

  always #500 clk = ~clk;

  // Count every unknown output bit at each clock edge
  always @(negedge clk) begin
    samples++;
    if ((^{strobe, done, trim}) === 1'bx) begin
      unknown++;
      $display("unknown output at %0t: strobe %b done %b trim %b", $time, strobe, done, trim);
    end
  end

  initial begin
    // Assert reset from power-up, with the other inputs unknown
    $display("reset: held from power-up");
    rst_n = 1'b0;
    ready = 1'bx;
    cmp = 1'bx;
    repeat (20) @(posedge clk);

    // Release with random ready and comparator levels
    $display("reset: released with random inputs");
    ready = 1'b0;
    cmp = 1'b0;
    rst_n = 1'b1;
    repeat (2000) begin
      @(posedge clk);
      #100;
      ready = ($urandom(seed) % 50) != 0;
      cmp = $urandom(seed) % 2;
      seed++;
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

// Trim search self-checking testbench

`timescale 1ns / 1ps

module oriva_cal_tb;

  localparam int START_WAIT = 128;
  localparam int BIT_WAIT = 32;
  localparam int SEARCH_CYCLES = START_WAIT + 5 * (BIT_WAIT + 1);
  localparam real TARGET_MV = 8000.0;
  localparam real LSB_MV = 40.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ready = 1'b0;
  logic cmp = 1'b0;
  logic strobe, done;
  logic [4:0] trim;

  int failures = 0;
  int checks = 0;
  real offset_mv;

  oriva_cal #(
      .START_WAIT(START_WAIT),
      .BIT_WAIT  (BIT_WAIT)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .ready(ready),
      .cmp(cmp),
      .strobe(strobe),
      .done(done),
      .trim(trim)
  );

  always #500 clk = ~clk;

  // Static loop model: the output moves one LSB a code, and the round cell adds half an LSB
  function automatic real output_mv(input logic [4:0] code, input logic round);
    return TARGET_MV + offset_mv + (int'(code) - 12) * LSB_MV + (round ? LSB_MV / 2.0 : 0.0);
  endfunction

  // Comparator model: decides on the rising strobe, holds until the next one
  always @(posedge strobe) cmp <= #20 (output_mv(trim, done) > TARGET_MV);

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s (offset %0.1f mV, trim %b, done %b)", message, offset_mv, trim, done);
    end
  endtask

  // Expected code: the largest whose output is at or below the target
  function automatic int expected_code();
    int best = 0;
    for (int code = 0; code < 32; code++) if (output_mv(code[4:0], 1'b0) <= TARGET_MV) best = code;
    return best;
  endfunction

  task automatic run_search(input real offset);
    int cycles = 0;
    int strobes = 0;
    logic [4:0] frozen;
    offset_mv = offset;
    rst_n = 1'b0;
    ready = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    check(trim == 5'b01100 && !done && !strobe, "held at the settle code while ready is low");
    ready = 1'b1;
    while (!done && cycles < SEARCH_CYCLES + 20) begin
      @(posedge clk);
      #1;
      cycles++;
      if (strobe) strobes++;
    end
    check(done, "DONE rises");
    check(cycles >= SEARCH_CYCLES && cycles <= SEARCH_CYCLES + 3, $sformatf("search takes %0d cycles after ready", cycles));
    check(strobes == 5, $sformatf("one strobe a bit, %0d seen", strobes));
    check(int'(trim) == expected_code(), $sformatf("final code %0d, expected %0d", trim, expected_code()));
    if (expected_code() > 0 && expected_code() < 31) begin
      check(output_mv(trim, done) - TARGET_MV <= LSB_MV / 2.0 + 1e-6 && output_mv(trim, done) - TARGET_MV >= -LSB_MV / 2.0 - 1e-6,
            $sformatf("error %0.1f mV within half an LSB", output_mv(trim, done) - TARGET_MV));
    end
    frozen = trim;
    repeat (200) begin
      @(posedge clk);
      #1;
      check(!strobe, "no strobe after DONE");
      check(trim == frozen && done, "code frozen after DONE");
    end
  endtask

  initial begin
    // Sweep the untrimmed offset over one LSB in 20 steps
    $display("logic: offset sweep over one LSB");
    for (int step = 0; step < 20; step++) run_search(-100.0 + step * LSB_MV / 20.0);

    // Offsets across the whole trim range, including both ends
    $display("logic: offsets across the trim range");
    for (int step = -14; step <= 14; step++) run_search(step * 37.0 + 3.0);
    run_search(-700.0);
    run_search(700.0);

    // Reset released in the middle of a search restarts it
    $display("logic: reset during a search");
    offset_mv = 55.0;
    ready = 1'b1;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    repeat (START_WAIT + 40) @(posedge clk);
    rst_n = 1'b0;
    #1;
    check(trim == 5'b01100 && !done && !strobe, "reset clears the search");
    run_search(55.0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

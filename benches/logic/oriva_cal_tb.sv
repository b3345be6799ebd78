// Trim search self-checking testbench

`timescale 1ns / 1ps

module oriva_cal_tb;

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
  int search_cycles;

  initial search_cycles = dut.START_WAIT + 5 * (dut.BIT_WAIT + 1);

  // Product waits, read from the RTL's own parameters
  oriva_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .ready(ready),
      .cmp(cmp),
      .strobe(strobe),
      .done(done),
      .trim(trim)
  );

  // Search with the start wait that the calibration testbench builds, on the same inputs
  logic quick_cmp = 1'b0;
  logic quick_strobe, quick_done;
  logic [4:0] quick_trim;

  oriva_cal #(
      .START_WAIT(4)
  ) quick_dut (
      .clk(clk),
      .rst_n(rst_n),
      .ready(ready),
      .cmp(quick_cmp),
      .strobe(quick_strobe),
      .done(quick_done),
      .trim(quick_trim)
  );

  always #500 clk = ~clk;

  // Static loop model: the output moves one LSB a code, and the round cell adds half an LSB
  function automatic real output_mv(input logic [4:0] code, input logic round);
    return TARGET_MV + offset_mv + (int'(code) - 12) * LSB_MV + (round ? LSB_MV / 2.0 : 0.0);
  endfunction

  // Comparator model: decides on the rising strobe, holds until the next one
  always @(posedge strobe) cmp <= #20 (output_mv(trim, done) > TARGET_MV);
  always @(posedge quick_strobe) quick_cmp <= #20 (output_mv(quick_trim, quick_done) > TARGET_MV);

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
    while (!done && cycles < search_cycles + 20) begin
      @(posedge clk);
      #1;
      cycles++;
      if (strobe) strobes++;
    end
    check(done, "DONE rises");
    check(cycles >= search_cycles && cycles <= search_cycles + 3, $sformatf("search takes %0d cycles after ready", cycles));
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

  task automatic quick_search(input real offset);
    int cycles = 0;
    int last_strobe = 0;
    offset_mv = offset;
    rst_n = 1'b0;
    ready = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    ready = 1'b1;
    while (!quick_done && cycles < 4 + 5 * (dut.BIT_WAIT + 1) + 20) begin
      @(posedge clk);
      #1;
      cycles++;
      if (quick_strobe) begin
        if (last_strobe > 0) check(cycles - last_strobe == dut.BIT_WAIT + 1, $sformatf("strobes %0d cycles apart with a short start", cycles - last_strobe));
        last_strobe = cycles;
      end
    end
    check(quick_done, "DONE rises with a short start");
    check(cycles >= 4 + 5 * (dut.BIT_WAIT + 1) && cycles <= 4 + 5 * (dut.BIT_WAIT + 1) + 3,
          $sformatf("short-start search takes %0d cycles after ready", cycles));
    check(int'(quick_trim) == expected_code(), $sformatf("short-start final code %0d, expected %0d", quick_trim, expected_code()));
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

    // A shortened start wait keeps the product's bit wait
    $display("logic: shortened start wait");
    quick_search(-50.0);

    // Reset released in the middle of a search restarts it
    $display("logic: reset during a search");
    offset_mv = 55.0;
    ready = 1'b1;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    repeat (dut.START_WAIT + 40) @(posedge clk);
    rst_n = 1'b0;
    #1;
    check(trim == 5'b01100 && !done && !strobe, "reset clears the search");
    run_search(55.0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

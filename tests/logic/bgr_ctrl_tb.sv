// Self-checking testbench of bgr_ctrl

`timescale 1ns / 1ps

module bgr_ctrl_tb;

  localparam int SHORT_START = 16;
  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] tm = 2'b00;
  logic       vok = 1'b0;

  logic       ready, ready_short;
  logic [2:0] sel, sel_short;
  logic       ptest, ptest_short;

  int failures = 0;
  int unknown_outputs = 0;
  int low_run = 0;
  bit checking_unknown = 0;

  bgr_ctrl dut (
      .CLK(clk), .RST_N(rst_n), .TM(tm), .VOK(vok),
      .READY(ready), .SEL(sel), .PTEST(ptest)
  );

  bgr_ctrl #(.START_CYCLES(SHORT_START)) dut_short (
      .CLK(clk), .RST_N(rst_n), .TM(tm), .VOK(vok),
      .READY(ready_short), .SEL(sel_short), .PTEST(ptest_short)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  // unknown outputs after reset release
  // Icarus 13 misreports $isunknown on a concatenation, so the check uses a
  // reduction XOR, which is x whenever any bit is x or z.
  always @(negedge clk) begin
    if (checking_unknown && (^{ready, sel, ptest, ready_short, sel_short, ptest_short}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t ps: READY=%b SEL=%b PTEST=%b (short timer %b %b %b)", $time, ready, sel, ptest, ready_short, sel_short, ptest_short);
    end
  end

  // break-before-make monitor, sampled just after each edge
  logic [2:0] sel_before = '0;
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      if (!$onehot0(sel)) fail($sformatf("two selects high, SEL=%b", sel));
      if (sel != sel_before && sel != '0) begin
        if (sel_before != '0) fail($sformatf("SEL moved %b -> %b without a gap", sel_before, sel));
        else if (low_run < 2) fail($sformatf("SEL rose after %0d low clocks", low_run));
      end
      if (sel == '0) low_run++;
      else low_run = 0;
      sel_before = sel;
    end else begin
      low_run = 0;
      sel_before = '0;
    end
  end

  task automatic check_mode(input logic [1:0] mode, input logic [2:0] sel_expected,
                            input logic ptest_expected);
    tm = mode;
    clocks(8);
    if (sel !== sel_expected)
      fail($sformatf("TM=%b gives SEL=%b, expected %b", mode, sel, sel_expected));
    if (ptest !== ptest_expected)
      fail($sformatf("TM=%b gives PTEST=%b, expected %b", mode, ptest, ptest_expected));
    if (sel_short !== sel_expected) fail("short-timer instance decodes differently");
  endtask

  // clocks from VOK rising to READY rising
  task automatic check_ready(input int start_cycles, input bit use_short);
    int count;
    vok = 1'b0;
    clocks(4);
    if ((use_short ? ready_short : ready) !== 1'b0) fail("READY high with VOK low");
    #(PERIOD / 4) vok = 1'b1;
    count = 0;
    while ((use_short ? ready_short : ready) !== 1'b1 && count < start_cycles + 10) begin
      @(posedge clk);
      #1;
      count++;
    end
    if (count != start_cycles + 2)
      fail($sformatf("READY after %0d clocks, expected %0d", count, start_cycles + 2));

    #(PERIOD / 4) vok = 1'b0;
    clocks(3);
    if ((use_short ? ready_short : ready) !== 1'b0) fail("READY still high 3 clocks after VOK fell");
  endtask

  initial begin
    // reset values
    #(PERIOD * 2.3);
    if ({ready, sel, ptest} !== 5'b0) fail("outputs not 0 in reset");
    tm = 2'b11;
    vok = 1'b1;
    clocks(3);
    if ({ready, sel, ptest} !== 5'b0) fail("outputs moved in reset");
    tm = 2'b00;
    vok = 1'b0;

    #(PERIOD * 0.3) rst_n = 1'b1;
    checking_unknown = 1;
    clocks(4);

    // decoder and break-before-make
    check_mode(2'b01, 3'b001, 1'b0);
    check_mode(2'b11, 3'b100, 1'b0);
    check_mode(2'b10, 3'b010, 1'b1);
    check_mode(2'b00, 3'b000, 1'b0);
    check_mode(2'b10, 3'b010, 1'b1);
    check_mode(2'b01, 3'b001, 1'b0);
    check_mode(2'b11, 3'b100, 1'b0);

    // TM toggling faster than the gap
    tm = 2'b01;
    clocks(1);
    tm = 2'b10;
    clocks(1);
    tm = 2'b11;
    clocks(1);
    tm = 2'b01;
    clocks(8);
    if (sel !== 3'b001) fail("SEL did not settle after fast TM changes");

    // READY timers, the short one again after its count filled
    check_ready(SHORT_START, 1);
    check_ready(1024, 0);
    check_ready(SHORT_START, 1);

    // asynchronous reset in operation
    vok = 1'b1;
    tm = 2'b10;
    clocks(1100);
    if (!(ready && sel == 3'b010 && ptest)) fail("not in VPTAT mode with READY before reset test");
    #(PERIOD / 3) rst_n = 1'b0;
    #2;
    if ({ready, sel, ptest} !== 5'b0) fail("asynchronous reset did not clear outputs");
    checking_unknown = 0;
    #(PERIOD * 1.1) rst_n = 1'b1;
    checking_unknown = 1;
    clocks(20);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

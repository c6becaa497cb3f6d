`timescale 1ns / 1ps

module reset_tb;
  localparam real PERIOD = 3906.25;  // ns, 256 kHz

  logic clk = 1'bx;
  logic rst_n;
  logic test = 1'bx;
  logic bs = 1'bx;
  logic shift = 1'bx;
  logic sdo;
  integer unknown = 0;
  integer checks = 0;

  pamsd_test dut (.clk(clk), .rst_n(rst_n), .test(test), .bs(bs), .shift(shift), .sdo(sdo));

  task automatic check(input string when);
    checks += 1;
    if (sdo !== 1'b0 && sdo !== 1'b1) begin
      unknown += 1;
      $display("UNKNOWN sdo = %b %s", sdo, when);
    end
  endtask

  task automatic clock(input integer count);
    repeat (count) begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
    end
  endtask

  // every input but rst_n at one level through two clk cycles of reset
  task automatic held_in_reset(input logic level);
    {test, bs, shift} = {3{level}};
    clock(2);
    check($sformatf("in reset, other inputs at %b", level));
  endtask

  initial begin
    // IN RESET
    // rst_n starts unknown and then falls, as at power-up. Held low from time zero, it would
    // give the flip-flops no edge to reset on.
    #1 rst_n = 1'b0;
    #(PERIOD / 4.0);
    check("in reset, every other input at x");
    clk = 1'b0;
    #(PERIOD / 4.0);
    check("in reset, clk low, others at x");
    clock(2);
    check("in reset, clk running, others at x");
    held_in_reset(1'b0);
    held_in_reset(1'b1);
    held_in_reset(1'bx);
    held_in_reset(1'bz);

    // AFTER RESET
    {test, bs, shift} = 3'b000;
    clock(1);
    #(PERIOD / 4.0) rst_n = 1'b1;
    clock(4);
    check("after reset");

    bs = 1'b1;
    #(PERIOD / 4.0) shift = 1'b1;
    for (int k = 0; k < 12; k++) begin
      clock(1);
      check($sformatf("after reset, shift edge %0d", k + 1));
    end
    shift = 1'b0;

    // TEST MODE
    #(PERIOD / 4.0) test = 1'b1;
    clock(3);
    check("during test");
    shift = 1'b1;
    for (int k = 0; k < 12; k++) begin
      clock(1);
      check($sformatf("during test, shift edge %0d", k + 1));
    end
    shift = 1'b0;
    test = 1'b0;
    clock(40);
    check("after test");

    if (checks == 0) $fatal(1, "reset_tb: nothing was checked");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule

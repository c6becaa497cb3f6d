// Drives the pamsd model from reset with a DC level and a sine and writes its bitstream.
`timescale 1ns / 1ps

module model_tb;
  localparam real PERIOD = 3906.25;  // ns, 256 kHz
  localparam real PI = 3.14159265358979;

  // RUN
  parameter real XIN_DC = 0.0;  // of full scale
  parameter real XIN_AMPLITUDE = 0.0;
  parameter real FIN = 250.0;  // Hz
  parameter integer CYCLES = 160;
  parameter real VDD = 1.8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  real vin, y1, y2;
  logic bs;
  integer bits_file, count = 0;

  pamsd_model dut (.clk(clk), .rst_n(rst_n), .test(test), .vin(vin), .bs(bs), .y1(y1), .y2(y2));
`include "model_params.svh"

  // the full scale is VREFP - VCM about VCM, and the sine starts with cycle 1
  always @(posedge clk)
    vin = dut.VCM + (dut.VREFP - dut.VCM)
        * (XIN_DC + XIN_AMPLITUDE * $sin(2.0 * PI * FIN * (count * PERIOD * 1.0e-9)));

  always #(PERIOD / 2.0) clk = !clk;

  // CYCLES
  // rst_n rises in the third cycle's clk high, as in the transistor benches, so cycle 1 starts
  // at 3 periods and bit k is read at the clk fall inside cycle k
  initial begin
    bits_file = $fopen("bits.txt", "w");
    vin = dut.VCM + (dut.VREFP - dut.VCM) * XIN_DC;
    #(2.25 * PERIOD) rst_n = 1'b1;
    @(posedge clk);
    repeat (CYCLES) begin
      @(negedge clk);
      count += 1;
      $fwrite(bits_file, "%0d\n", bs);
    end
    $fclose(bits_file);
    $finish;
  end
endmodule

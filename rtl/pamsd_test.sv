// Ones count of the modulator's bitstream over 1024-cycle windows, read out serially.
module pamsd_test (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic bs,
  input  logic shift,
  output logic sdo
);

  localparam int SKIP = 32;  // settling bits before the first window
  localparam int WINDOW = 1024;
  localparam int LAST = SKIP + WINDOW;

  logic run, tm;
  logic [10:0] position;  // index of the bit sampled at this clk fall
  logic [10:0] ones;
  logic [10:0] hold;
  logic [10:0] shifter;
  logic reading;

  // RELEASE
  // rst_n and test are taken at the clk fall, as in clkgen.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      run <= 1'b0;
      tm <= 1'b0;
    end else begin
      run <= 1'b1;
      tm <= test;
    end

  // WINDOW COUNT
  // After a window end the position goes back to SKIP, so every later window spans the same
  // positions as the first.
  wire counting = run && !tm;
  wire [10:0] next_position = position + 11'd1;
  wire settled = next_position > SKIP;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      position <= '0;
      ones <= '0;
      hold <= '0;
    end else if (!counting || test) begin
      position <= '0;
      ones <= '0;
    end else if (next_position == LAST) begin
      position <= SKIP;
      ones <= '0;
      hold <= ones + bs;
    end else begin
      position <= next_position;
      ones <= settled ? ones + bs : '0;
    end

  // READOUT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reading <= 1'b0;
      shifter <= '0;
    end else begin
      reading <= shift;
      if (shift) shifter <= reading ? {shifter[9:0], 1'b0} : hold;
    end

  assign sdo = shifter[10];

endmodule

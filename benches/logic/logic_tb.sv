`timescale 1ns / 1ps

module logic_tb;
  localparam real PERIOD = 3906.25;  // ns, 256 kHz
  localparam real PI = 3.14159265358979;
  localparam integer SKIP = 32;
  localparam integer WINDOW = 1024;
  localparam integer WIDTH = 11;

  // TESTER TIMING
  // rst_n, test and shift change a fifth of the period after the clk rise, and sdo is strobed a
  // fifth of the period before the next rise, as flow/constraint.sdc assumes.
  localparam real DRIVE = PERIOD / 5.0;
  localparam real STROBE = PERIOD - PERIOD / 5.0;

  // INPUT
  parameter real XIN_AMPLITUDE = 0.7;  // of full scale
  parameter real FIN = 30.0;  // Hz, about 0.12 of a period each window
  parameter real TIMEOUT_MS = 200.0;
  parameter integer LIVE_TOLERANCE = 8;  // counts

  logic clk = 1'b0;
  logic rst_n;
  logic test = 1'b0;
  logic shift = 1'b0;
  logic bs, sdo;
  real vin, y1, y2;

  pamsd_model model (.clk(clk), .rst_n(rst_n), .test(test), .vin(vin), .bs(bs), .y1(y1), .y2(y2));
  defparam model.SEED = 17;
  defparam model.OTA1_GAIN = 3000.0;
  defparam model.OTA2_GAIN = 1000.0;
  defparam model.OTA1_WHITE = 40.0e-9;
  defparam model.OTA1_FLICKER = 1.0e-12;
  defparam model.CMP_VOS = 2.0e-3;

  pamsd_test dut (.clk(clk), .rst_n(rst_n), .test(test), .bs(bs), .shift(shift), .sdo(sdo));

  always #(PERIOD / 2.0) clk = !clk;

  always @(posedge clk)
    vin = model.VCM + (model.VREFP - model.VCM) * XIN_AMPLITUDE * $sin(2.0 * PI * FIN * $realtime * 1.0e-9);

  // REFERENCE WINDOWS
  // bit_index is the number of the bs taken at this clk fall, counted from the fall that takes
  // the release (0 there and while held). held is the count that pamsd_test should hold, and
  // window the number of windows ended since the last reset.
  integer bit_index = 0;
  integer ones = 0;
  integer held = 0;
  integer window = 0;
  integer counts [0:255];
  real input_sum = 0.0;
  real inputs [0:255];  // mean input of each window, of full scale
  logic released = 1'b0;
  event bit_taken;

  always @(negedge rst_n) begin
    released = 1'b0;
    bit_index = 0;
    ones = 0;
    input_sum = 0.0;
    held = 0;
    window = 0;
    counts[0] = 0;
  end

  always @(negedge clk) begin
    if (!rst_n || test) begin
      released = 1'b0;
      bit_index = 0;
      ones = 0;
      input_sum = 0.0;
    end else if (!released) begin
      released = 1'b1;
      bit_index = 0;
    end else begin
      bit_index += 1;
      if (bit_index > SKIP) begin
        ones += bs;
        input_sum += (vin - model.VCM) / (model.VREFP - model.VCM);
      end
      if (bit_index > SKIP && (bit_index - SKIP) % WINDOW == 0) begin
        window += 1;
        held = ones;
        if (window < 256) begin
          counts[window] = ones;
          inputs[window] = input_sum / WINDOW;
        end
        ones = 0;
        input_sum = 0.0;
      end
    end
    -> bit_taken;
  end

  // CHECKS
  integer failures = 0;
  integer readouts = 0;
  integer case_failures, case_readouts;
  string case_name;

  task automatic fail(input string message);
    failures += 1;
    case_failures += 1;
    $display("FAIL %s: %s", case_name, message);
  endtask

  task automatic start_case(input string name);
    case_name = name;
    case_failures = 0;
    case_readouts = 0;
  endtask

  task automatic end_case();
    if (case_readouts == 0) fail("no readout");
    $display("case %s: %0d readouts, %0d failures", case_name, case_readouts, case_failures);
  endtask

  // TESTER STEPS
  task automatic cycles(input integer count);
    repeat (count) begin
      @(posedge clk);
      #(DRIVE);
    end
  endtask

  // At the drive point before the clk fall that takes bit target. A change of test or rst_n
  // made here is taken at that fall, and a rise of shift is first seen at the next clk rise.
  task automatic ahead_of_bit(input integer target);
    do @(bit_taken); while (bit_index != target - 1);
    cycles(1);
  endtask

  // ahead of the bit offset clk falls from the next window end (negative before it)
  task automatic near_window_end(input integer offset);
    integer ends = 1;
    while (SKIP + WINDOW * ends + offset - 1 <= bit_index) ends += 1;
    ahead_of_bit(SKIP + WINDOW * ends + offset);
  endtask

  // One whole readout from the drive point before its first shift edge, where the hold register
  // is copied. Returns the window that the count should come from.
  task automatic readout(output integer source);
    integer expected, value;
    shift = 1'b1;
    value = 0;
    for (int k = 0; k < WIDTH; k++) begin
      @(posedge clk);
      if (k == 0) begin
        expected = held;
        source = window;
      end
      #(DRIVE);
      if (k == WIDTH - 1) shift = 1'b0;
      #(STROBE - DRIVE);
      if (sdo !== 1'b0 && sdo !== 1'b1) fail($sformatf("sdo is %b at bit %0d of a readout", sdo, k));
      value = (value << 1) | (sdo === 1'b1);
    end
    cycles(1);
    readouts += 1;
    case_readouts += 1;
    if (value != expected)
      fail($sformatf("read %0d at %.3f ms, hold had %0d from window %0d", value, $realtime * 1.0e-6,
                     expected, source));
  endtask

  task automatic read_once();
    integer source;
    readout(source);
  endtask

  // CASES
  task automatic back_to_back(input string name);
    integer first;
    start_case(name);
    near_window_end(0);
    first = window + 1;
    while (window < first + 2) read_once();
    end_case();
  endtask

  // R4: the copy edge is the first clk rise after the fall of the bit offset from a window end
  task automatic straddle(input string name, input integer offset);
    integer source, last;
    start_case(name);
    near_window_end(offset);
    readout(source);
    if (source != ((offset < 0) ? window - 1 : window))
      fail($sformatf("count taken from window %0d, window %0d ended in the readout", source, window));
    last = (offset < 0) ? source + 1 : source;
    if (last > 0 && last < 256 && counts[last] == counts[last - 1])
      fail($sformatf("windows %0d and %0d both count %0d, so the boundary is not exercised",
                     last - 1, last, counts[last]));
    cycles(2);
    read_once();
    end_case();
  endtask

  task automatic test_pulse();
    integer start;
    start_case("r4_test_pulse");
    near_window_end(-WINDOW / 2);
    start = window;
    test = 1'b1;
    cycles(3);
    read_once();
    test = 1'b0;
    cycles(2);
    read_once();
    near_window_end(0);
    read_once();
    if (window != start + 1) fail($sformatf("%0d windows ended, expected one", window - start));
    end_case();
  endtask

  // rst_n falls while sdo shows the fifth bit, and shift stays high through the reset
  task automatic reset_in_readout();
    integer expected, value;
    start_case("r4_reset_in_readout");
    near_window_end(-WINDOW / 4);
    shift = 1'b1;
    value = 0;
    for (int k = 0; k < 4; k++) begin
      @(posedge clk);
      if (k == 0) expected = held;
      #(STROBE);
      value = (value << 1) | (sdo === 1'b1);
    end
    if (expected == 0) fail("the hold register is empty, so the reset clears nothing");
    if (value != expected >> (WIDTH - 4))
      fail($sformatf("first four bits read %b, hold had %b", value[3:0], expected[10:7]));
    @(posedge clk);
    #(DRIVE);
    rst_n = 1'b0;
    #(STROBE - DRIVE);
    if (sdo !== 1'b0) fail($sformatf("sdo is %b while rst_n is low", sdo));
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
    if (sdo !== 1'b0) fail($sformatf("sdo is %b after the release with an empty hold", sdo));
    shift = 1'b0;
    cycles(1);
    read_once();
    near_window_end(0);
    read_once();
    if (window != 1) fail($sformatf("window %0d is the first read after the reset", window));
    near_window_end(100);
    read_once();
    near_window_end(0);
    read_once();
    end_case();
  endtask

  // F4: the tester's exit from test mode, then the first windows after it. Their counts must
  // also follow the input, so that a loop left halted is not passed on two zero counts.
  task automatic test_exit(input string name, input integer length, input logic from_reset);
    integer first, error;
    start_case(name);
    if (from_reset) begin
      test = 1'b1;
      rst_n = 1'b0;
      cycles(3);
      rst_n = 1'b1;
    end else begin
      near_window_end(300 - WINDOW);
      test = 1'b1;
    end
    cycles(length);
    read_once();
    test = 1'b0;
    first = window + 1;
    near_window_end(0);
    read_once();
    near_window_end(0);
    read_once();
    for (int number = first; number <= window && number < 256; number++) begin
      error = counts[number] - $rtoi($floor(WINDOW * (1.0 + inputs[number]) / 2.0 + 0.5));
      if (error > LIVE_TOLERANCE || error < -LIVE_TOLERANCE)
        fail($sformatf("window %0d counts %0d, %0d off the input", number, counts[number], error));
    end
    end_case();
  endtask

  // RUN
  initial begin
    #(TIMEOUT_MS * 1.0e6);
    $display("logic_tb: timed out at %.1f ms", TIMEOUT_MS);
    $fatal(1);
  end

  initial begin
    rst_n = 1'b0;
    vin = model.VCM;
    cycles(3);
    rst_n = 1'b1;

    back_to_back("back_to_back");
    straddle("r4_shift_3_before", -3);
    straddle("r4_shift_1_before", -1);
    straddle("r4_shift_at_end", 0);
    straddle("r4_shift_1_after", 1);
    test_pulse();
    reset_in_readout();
    test_exit("f4_exit_from_reset", 4, 1'b1);
    test_exit("f4_exit_after_4", 4, 1'b0);
    test_exit("f4_exit_after_100", 100, 1'b0);
    back_to_back("back_to_back_end");

    $display("failures = %0d", failures);
    $finish;
  end
endmodule

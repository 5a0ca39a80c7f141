// Self-checking testbench of the dac_logic netlist driving the analog model
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 500.0;
  localparam real CHECK_DELAY = 100.0;
  localparam int RESET_CODE = 512;
  localparam int SHUFFLE_SEED = 4099;
  localparam int SHUFFLES = 2;
  localparam int PRINT_LIMIT = 20;
  localparam logic [29:0] CODES_IN_RESET = {10'd511, 10'd0, 10'd1023};
  localparam real OUTPUT_TOLERANCE_LSB = 0.01;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [9:0] d = '0;
  logic [4:0] trim = 5'd16;
  wire [62:0] unary;
  wire [3:0] binary;
  real outp;
  real outn;

  int checks = 0;
  int mismatches = 0;
  int order [1024];
  real ramp_output [1024];
  int output_checks = 0;
  int output_errors = 0;
  real largest_error = 0.0;
  int seed = SHUFFLE_SEED;

  dac_logic dut (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .unary (unary),
    .binary(binary)
  );

  dac_analog_model model (
    .clk   (clk),
    .unary (unary),
    .binary(binary),
    .trim  (trim),
    .outp  (outp),
    .outn  (outn)
  );

  always #(PERIOD / 2) clk = ~clk;

  `include "logic_levels.svh"

  task automatic check(input int code, input string phase);
    logic [66:0] seen;
    logic [66:0] wanted;
    seen = {binary, unary};
    wanted = expected_levels(code);
    checks++;
    for (int i = 0; i < 67; i++)
      if (seen[i] !== wanted[i]) begin
        mismatches++;
        if (mismatches <= PRINT_LIMIT)
          $display("mismatch at %0.1f ns, %s, code %0d: %s is %b, expected %b",
                   $realtime, phase, code, output_name(i), seen[i], wanted[i]);
      end
  endtask

  // The model's outp - outn against the line through its own outputs at codes 0 and 1023. At
  // its design values the model is exactly linear, so an error over a hundredth of an LSB means
  // that a wrong level reached the cells.
  task automatic check_output(input int code, input real output_volts);
    real lsb;
    real error;
    lsb = (ramp_output[1023] - ramp_output[0]) / 1023.0;
    output_checks++;
    error = lsb > 0.0 ? (output_volts - ramp_output[0]) / lsb - code : 1.0e9;
    if (error < 0.0)
      error = -error;
    if (error > largest_error)
      largest_error = error;
    if (error > OUTPUT_TOLERANCE_LSB) begin
      output_errors++;
      if (output_errors <= PRINT_LIMIT)
        $display("mismatch at %0.1f ns, code %0d: the model's output is %0.3g LSB off its line",
                 $realtime, code, error);
    end
  endtask

  // data change on the falling edge, capture on the rising edge
  task automatic convert(input int code, input string phase);
    @(negedge clk) d = 10'(code);
    @(posedge clk) #CHECK_DELAY check(code, phase);
  endtask

  // Reset is asserted and released 150 ns after a rising edge, so both stay 100 ns clear of
  // the falling edge that moves the data and 350 ns clear of the next capture.
  task automatic reset_in_run(input int last_code, input int next_code);
    convert(last_code, "before reset");
    #(150.0 - CHECK_DELAY) rst_n = 1'b0;
    #1 check(RESET_CODE, "reset asserted");

    for (int cycle = 0; cycle < 3; cycle++) begin
      @(negedge clk) d = CODES_IN_RESET[10 * cycle +: 10];
      @(posedge clk) #CHECK_DELAY check(RESET_CODE, "in reset");
    end

    #(150.0 - CHECK_DELAY) rst_n = 1'b1;
    #1 check(RESET_CODE, "reset released");
    @(negedge clk) d = 10'(next_code);
    #(PERIOD / 2 - 10.0) check(RESET_CODE, "before the first capture");
    @(posedge clk) #CHECK_DELAY check(next_code, "first capture after reset");
  endtask

  initial begin
    // power-up reset, released before the first rising edge
    #10 check(RESET_CODE, "power-up reset");
    #90 rst_n = 1'b1;

    // every code in order
    for (int code = 0; code < 1024; code++) begin
      convert(code, "ramp");
      ramp_output[code] = outp - outn;
    end
    for (int code = 0; code < 1024; code++)
      check_output(code, ramp_output[code]);

    // every code in a shuffled order, twice
    for (int code = 0; code < 1024; code++)
      order[code] = code;
    for (int pass = 0; pass < SHUFFLES; pass++) begin
      for (int i = 1023; i > 0; i--) begin
        int j;
        int swap;
        j = $unsigned($random(seed)) % (i + 1);
        swap = order[i];
        order[i] = order[j];
        order[j] = swap;
      end
      for (int i = 0; i < 1024; i++) begin
        convert(order[i], "shuffled");
        check_output(order[i], outp - outn);
      end
    end

    // reset in the middle of a run
    reset_in_run(0, 1023);
    reset_in_run(1023, 0);
    reset_in_run(511, 513);
    reset_in_run(513, 511);
    reset_in_run(300, 700);
    reset_in_run(1000, 15);

    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $display("output_checks = %0d", output_checks);
    $display("output_errors = %0d", output_errors);
    $display("largest output error %0.3g LSB", largest_error);
    $display("logic bench finished");
    $finish(0);
  end

endmodule

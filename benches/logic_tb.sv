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
    for (int code = 0; code < 1024; code++)
      convert(code, "ramp");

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
      for (int i = 0; i < 1024; i++)
        convert(order[i], "shuffled");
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
    $display("logic bench finished");
    $finish(0);
  end

endmodule

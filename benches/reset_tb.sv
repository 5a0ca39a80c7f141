// Reset test of the dac_logic netlist with clock and data held unknown
`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CODE = 512;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic [9:0] d = 'x;
  wire [62:0] unary;
  wire [3:0] binary;

  logic [66:0] unknown = '0;
  int mismatches = 0;
  int unknown_before_reset = 0;

  dac_logic dut (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .unary (unary),
    .binary(binary)
  );

  `include "logic_levels.svh"

  // an output counts once however many checks find it unknown
  task automatic check(input string phase);
    logic [66:0] seen;
    logic [66:0] wanted;
    seen = {binary, unary};
    wanted = expected_levels(RESET_CODE);
    for (int i = 0; i < 67; i++)
      if (seen[i] !== 1'b0 && seen[i] !== 1'b1) begin
        if (!unknown[i])
          $display("unknown at %0.1f ns, %s: %s is %b", $realtime, phase, output_name(i), seen[i]);
        unknown[i] = 1'b1;
      end else if (seen[i] !== wanted[i]) begin
        mismatches++;
        $display("mismatch at %0.1f ns, %s: %s is %b, expected %b",
                 $realtime, phase, output_name(i), seen[i], wanted[i]);
      end
  endtask

  initial begin
    logic [66:0] levels;

    // Before reset every output should be unknown. If none is, the simulation hides
    // unknowns and the test below could not fail, so the count is printed for the script.
    #100;
    levels = {binary, unary};
    for (int i = 0; i < 67; i++)
      if (levels[i] !== 1'b0 && levels[i] !== 1'b1)
        unknown_before_reset++;

    rst_n = 1'b0;
    #1 check("reset asserted");
    #1000 check("in reset");

    $display("unknown_before_reset = %0d", unknown_before_reset);
    $display("mismatches = %0d", mismatches);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset test finished");
    $finish(0);
  end

endmodule

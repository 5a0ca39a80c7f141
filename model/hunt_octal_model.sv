// hunt_octal with its pins: the logic and the analog part's real-number model

`timescale 1ns / 1ps

module hunt_octal_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [9:0] d,
  input  logic [4:0] trim,
  output real        outp,
  output real        outn
);

  logic [62:0] unary;
  logic [3:0]  binary;

  dac_logic logic_block (.clk, .rst_n, .d, .unary, .binary);
  dac_analog_model analog (.clk, .unary, .binary, .trim, .outp, .outn);

endmodule

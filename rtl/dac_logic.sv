// Input register and segment decoder for the 8x8 current-cell matrix.
// We capture the code on the rising clock edge, and reset loads mid-scale (512).
// D9 to D7 drive a column thermometer and D6 to D4 a row thermometer, and every unary cell
// combines its own column line with the previous column and its row in one AO21 gate.
// D3 to D0 reach the binary cells through two of the same gates, which roughly matches the
// decoder and local gate on the unary paths.

module dac_logic (input logic clk, input logic rst_n, input logic [9:0] d,
 output logic [62:0] unary, output logic [3:0] binary);

  logic [9:0] q;
  logic [6:0] column;
  logic [6:0] row;

  // input register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 10'b10_0000_0000;
    else
      q <= d;

  // thermometer decoders
  thermometer_3to7 column_decoder (.code(q[9:7]), .level(column));
  thermometer_3to7 row_decoder    (.code(q[6:4]), .level(row));

  // column lines C[-1] .. C[7] and row lines R[0] .. R[7]
  logic [8:0] column_line;
  logic [7:0] row_line;

  assign column_line = {1'b0, column, 1'b1};
  assign row_line    = {1'b0, row};

  // local decode, cell u = 8 * j + r
  for (genvar j = 0; j < 8; j++) begin : gen_column
    for (genvar r = 0; r < 8; r++) begin : gen_row
      localparam int U = 8 * j + r;

      if (U < 63) begin : gen_cell
        local_decode cell_decode (
          .column_full(column_line[j + 1]),
          .column_open(column_line[j]),
          .row_on     (row_line[r]),
          .level      (unary[U])
        );
      end
    end
  end

  // binary bits, matched delay
  for (genvar b = 0; b < 4; b++) begin : gen_binary
    logic stage;

    local_decode delay_decoder (
      .column_full(1'b0),
      .column_open(1'b1),
      .row_on     (q[b]),
      .level      (stage)
    );

    local_decode delay_cell (
      .column_full(1'b0),
      .column_open(1'b1),
      .row_on     (stage),
      .level      (binary[b])
    );
  end

endmodule

module thermometer_3to7 (input logic [2:0] code, output logic [6:0] level);

  always_comb
    for (int k = 0; k < 7; k++)
      level[k] = code > 3'(k);

endmodule

// keep_hierarchy stops synthesis from folding the tied inputs, so every cell keeps the same gate
(* keep_hierarchy *)
module local_decode (
  input  logic column_full,
  input  logic column_open,
  input  logic row_on,
  output logic level
);

  assign level = column_full | (column_open & row_on);

endmodule

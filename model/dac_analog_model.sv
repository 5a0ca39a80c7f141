// Real-number model of hunt_octal.
// dac_logic drives the analog part, which holds the 67 retiming latches, the current cells and the
// two loads. Every output value is the differential output averaged over one update: the static
// level from the cells' currents and output conductances, plus a dynamic error from the unary
// cells and binary LSBs switched in this update, each direction with a coefficient of its own.
// The parameters are read from a file that the model bench extracts from transistor runs.

`timescale 1ns / 1ps

module dac_analog_model (
  input  logic        clk,
  input  logic [62:0] unary,
  input  logic [3:0]  binary,
  input  logic [4:0]  trim,
  output real         outp,
  output real         outn
);

  localparam int UNARY = 63;
  localparam real PERIOD_NS = 500.0;

  // design values, replaced by the extracted ones when a parameter file is given
  real unary_amps[UNARY];
  real binary_amps[4];
  real load_p_ohm = 6000.0;
  real load_n_ohm = 6000.0;
  real unary_siemens = 0.0;
  real delay_ns = 15.0;
  real rise_vs = 0.0;
  real fall_vs = 0.0;
  real binary_rise_vs = 0.0;
  real binary_fall_vs = 0.0;
  real offset_v = 0.0;
  int  trim_reference = 16;

  logic [66:0] held;
  logic [66:0] previous;
  logic clkd;

  function automatic real trim_scale(int code);
    return (0.88 + 0.0075 * code) / (0.88 + 0.0075 * trim_reference);
  endfunction

  // parameter file
  initial begin
    string path;
    logic [8*16-1:0] name;
    int file;
    int index;
    real value;

    for (int u = 0; u < UNARY; u++) unary_amps[u] = 640e-9;
    for (int b = 0; b < 4; b++) binary_amps[b] = 40e-9 * (1 << b);

    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model: cannot open %s", path);
      while ($fscanf(file, "%s %d %f\n", name, index, value) == 3) begin
        case (name)
          "unary":       unary_amps[index] = value;
          "binary":      binary_amps[index] = value;
          "load_p":      load_p_ohm = value;
          "load_n":      load_n_ohm = value;
          "gout":        unary_siemens = value;
          "delay_ns":    delay_ns = value;
          "rise":        rise_vs = value;
          "fall":        fall_vs = value;
          "binary_rise": binary_rise_vs = value;
          "binary_fall": binary_fall_vs = value;
          "offset":      offset_v = value;
          "trim_ref":    trim_reference = int'(value);
          default:       $fatal(1, "model: unknown parameter %s in %s", name, path);
        endcase
      end
      if (!$feof(file)) $fatal(1, "model: unreadable line in %s", path);
      $fclose(file);
    end
  end

  // latch clock and retiming latches, transparent while clkd is high
  always @(clk) clkd <= #(delay_ns) clk;

  always_latch
    if (clkd) held = {binary, unary};

  initial begin
    previous = {4'b0000, {31{1'b0}}, {32{1'b1}}};
    outp = 0.0;
    outn = 0.0;
  end

  // one update at each opening of the latches
  always @(posedge clkd) begin
    real current_p, current_n, conductance_p, conductance_n;
    real scale, rising, falling, binary_rising, binary_falling;

    #0.001;
    scale = trim_scale(trim);
    current_p = 0.0;
    current_n = 0.0;
    conductance_p = 0.0;
    conductance_n = 0.0;
    rising = 0.0;
    falling = 0.0;
    binary_rising = 0.0;
    binary_falling = 0.0;

    // static currents, each cell steered to OUTP when on
    for (int u = 0; u < UNARY; u++) begin
      if (held[u]) begin
        current_p += scale * unary_amps[u];
        conductance_p += unary_siemens;
      end else begin
        current_n += scale * unary_amps[u];
        conductance_n += unary_siemens;
      end
      if (held[u] && !previous[u]) rising += 1.0;
      if (!held[u] && previous[u]) falling += 1.0;
    end
    for (int b = 0; b < 4; b++) begin
      real weight;
      weight = (1 << b) / 16.0;
      if (held[UNARY + b]) begin
        current_p += scale * binary_amps[b];
        conductance_p += weight * unary_siemens;
      end else begin
        current_n += scale * binary_amps[b];
        conductance_n += weight * unary_siemens;
      end
      if (held[UNARY + b] != previous[UNARY + b]) begin
        if (held[UNARY + b]) binary_rising += 1 << b;
        else binary_falling += 1 << b;
      end
    end

    // update averages, the dynamic error split evenly between the outputs
    begin
      real dynamic;
      dynamic = (rise_vs * rising + fall_vs * falling + binary_rise_vs * binary_rising
                 + binary_fall_vs * binary_falling) / (PERIOD_NS * 1e-9) + offset_v;
      outp = current_p / (1.0 / load_p_ohm + conductance_p) + 0.5 * dynamic;
      outn = current_n / (1.0 / load_n_ohm + conductance_n) - 0.5 * dynamic;
    end
    previous = held;
  end

endmodule

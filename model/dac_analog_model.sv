// Real-number model of hunt_octal.
// dac_logic drives the analog part, which holds the 67 retiming latches, the current cells and the
// two loads. Every output value is the differential output averaged over one update: the static
// level from the cells' currents and output conductances, plus a dynamic error from the cells
// switched in this update, from each bias group's state and from a slow tail of the earlier
// updates' steps.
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
  localparam int GROUPS = 8;
  localparam real PERIOD_NS = 500.0;

  // position of each unary cell in the matrix, from the switching order's wiring table
  `include "switching_order.svh"

  // design values, replaced by the extracted ones when a parameter file is given
  real unary_amps[UNARY];
  real binary_amps[4];
  real load_p_ohm = 6000.0;
  real load_n_ohm = 6000.0;
  real unary_siemens = 0.0;
  real delay_ns = 15.0;
  real rise_vs = 0.0;
  real fall_vs = 0.0;
  real bias_gain = 0.0;
  real bias_memory = 0.0;
  real tail_gain = 0.0;
  real tail_memory = 0.0;
  int  trim_reference = 16;

  real bias_state[GROUPS];
  real tail_state = 0.0;
  real last_step = 0.0;
  logic [66:0] held;
  logic [66:0] previous;
  logic clkd;

  function automatic int group_of(int u);
    return 2 * (cell_row(u) / 2) + cell_column(u) / 4;
  endfunction

  // binary cells sit at row 7 of column 3, in group 30
  localparam int BINARY_GROUP = 6;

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
    for (int k = 0; k < GROUPS; k++) bias_state[k] = 0.0;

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
          "bias_gain":   bias_gain = value;
          "bias_memory": bias_memory = value;
          "tail_gain":   tail_gain = value;
          "tail_memory": tail_memory = value;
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
    real scale, rising, falling, bias_error;
    real swing[GROUPS];
    int  step[GROUPS];

    #0.001;
    scale = trim_scale(trim);
    current_p = 0.0;
    current_n = 0.0;
    conductance_p = 0.0;
    conductance_n = 0.0;
    rising = 0.0;
    falling = 0.0;
    for (int k = 0; k < GROUPS; k++) begin
      swing[k] = 0.0;
      step[k] = 0;
    end

    // static currents, each cell steered to OUTP when on
    for (int u = 0; u < UNARY; u++) begin
      int k;
      k = group_of(u);
      if (held[u]) begin
        current_p += scale * unary_amps[u];
        conductance_p += unary_siemens;
        swing[k] += 1.0;
      end else begin
        current_n += scale * unary_amps[u];
        conductance_n += unary_siemens;
        swing[k] -= 1.0;
      end
      if (held[u] && !previous[u]) begin
        rising += 1.0;
        step[k]++;
      end
      if (!held[u] && previous[u]) begin
        falling += 1.0;
        step[k]--;
      end
    end
    for (int b = 0; b < 4; b++) begin
      real weight;
      weight = (1 << b) / 16.0;
      if (held[UNARY + b]) begin
        current_p += scale * binary_amps[b];
        conductance_p += weight * unary_siemens;
        swing[BINARY_GROUP] += weight;
      end else begin
        current_n += scale * binary_amps[b];
        conductance_n += weight * unary_siemens;
        swing[BINARY_GROUP] -= weight;
      end
      if (held[UNARY + b] != previous[UNARY + b]) begin
        if (held[UNARY + b]) rising += weight;
        else falling += weight;
      end
    end

    // bias groups: a kick from the group's own switching, decaying from update to update
    bias_error = 0.0;
    for (int k = 0; k < GROUPS; k++) begin
      bias_state[k] = bias_memory * bias_state[k] + step[k];
      bias_error += bias_state[k] * swing[k];
    end

    // slow tail of the whole array's earlier steps
    tail_state = tail_memory * (tail_state + last_step);
    last_step = rising - falling;

    // update averages, the dynamic error split evenly between the outputs
    begin
      real dynamic;
      dynamic = (rise_vs * rising + fall_vs * falling) / (PERIOD_NS * 1e-9) + bias_gain * bias_error
                + tail_gain * tail_state;
      outp = current_p / (1.0 / load_p_ohm + conductance_p) + 0.5 * dynamic;
      outn = current_n / (1.0 / load_n_ohm + conductance_n) - 0.5 * dynamic;
    end
    previous = held;
  end

endmodule

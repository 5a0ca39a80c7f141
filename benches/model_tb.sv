// Model bench: a coherent full-scale sine and the static sweep of every code through
// hunt_octal_model, writing one differential output value per update

`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 500.0;
  localparam int WARMUP = 4;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic [9:0] d = 10'd512;
  logic [4:0] trim = 5'd16;
  real        outp, outn;

  hunt_octal_model dut (.clk, .rst_n, .d, .trim, .outp, .outn);

  always #(PERIOD / 2) clk = ~clk;

  // Each update's value is read just before the next capturing edge, long after the latches
  // opened, and the code for the next update is set a quarter period before that edge.
  task automatic run_update(input int code, output real value);
    @(negedge clk);
    #(PERIOD / 4);
    d = 10'(code);
    @(posedge clk);
    #(PERIOD - 10.0);
    value = outp - outn;
  endtask

  // A transistor bench's code list (capture time and code a line, after its own warm-up at
  // mid-scale): one value an update, for comparing update averages
  task automatic run_listed(input string path);
    int file, result, code, out;
    real capture, value;
    string listed_path;
    logic [8*200-1:0] line;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
    if (!$value$plusargs("listed=%s", listed_path)) $fatal(1, "model_tb: no +listed=FILE");
    out = $fopen(listed_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", listed_path);

    #(PERIOD / 4);
    rst_n = 1'b1;
    for (int n = 0; n < WARMUP; n++) run_update(512, value);
    while (!$feof(file)) begin
      result = $fgets(line, file);
      // the comment line has no number and is passed over
      if (result > 0 && $sscanf(line, "%f %d", capture, code) == 2) begin
        run_update(code, value);
        $fdisplay(out, "%0d %.12e", code, value);
      end
    end
    $fclose(file);
    $fclose(out);
  endtask

  initial begin
    string sine_path, sweep_path, codes_path;
    int samples, cycles, hold, sine_file, sweep_file;
    real value;

    if ($value$plusargs("codes=%s", codes_path)) begin
      run_listed(codes_path);
      $display("model_tb: done");
      $finish;
    end
    if (!$value$plusargs("sine=%s", sine_path)) $fatal(1, "model_tb: no +sine=FILE");
    if (!$value$plusargs("samples=%d", samples)) samples = 4096;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1945;
    if (!$value$plusargs("hold=%d", hold)) hold = 6;

    #(PERIOD / 4);
    rst_n = 1'b1;
    for (int n = 0; n < WARMUP; n++) run_update(512, value);

    // sine, its first code held through the warm-up
    sine_file = $fopen(sine_path, "w");
    if (sine_file == 0) $fatal(1, "model_tb: cannot write %s", sine_path);
    for (int n = 0; n < samples; n++) begin
      int code;
      code = $rtoi($floor(511.5 + 511.5 * $sin(2.0 * 3.141592653589793 * cycles * n / samples) + 0.5));
      run_update(code, value);
      $fdisplay(sine_file, "%0d %0d %.12e", n, code, value);
    end
    $fclose(sine_file);

    // Every code, each held until the bias groups have recovered. Code 0 is held first for
    // long enough that the sine's last steps have left no tail.
    if ($value$plusargs("sweep=%s", sweep_path)) begin
      sweep_file = $fopen(sweep_path, "w");
      if (sweep_file == 0) $fatal(1, "model_tb: cannot write %s", sweep_path);
      for (int n = 0; n < 400; n++) run_update(0, value);
      for (int code = 0; code < 1024; code++) begin
        for (int n = 0; n < hold; n++) run_update(code, value);
        $fdisplay(sweep_file, "%0d %.12e", code, value);
      end
      $fclose(sweep_file);
    end

    $display("model_tb: done");
    $finish;
  end

endmodule

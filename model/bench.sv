module bench;

  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  real period, emf, level, first_tone, second_tone;
  real conversion, transimpedance, pole_frequency, pole_q, matched_frequency;
  real noise_density, flicker_zero, flicker_pole, square, cube, quartic, quintic;
  real clip_low, clip_high, offset;
  real out, time_s;
  logic [63:0] seed;
  int samples, settle, fd, n;
  string record;

  receiver dut (.*);

  always #1 clk = ~clk;

  function automatic real argument(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: +%s= is missing", name);
      $fatal(1);
    end
    return value;
  endfunction

  initial begin
    period = argument("period");
    samples = int'(argument("samples"));
    settle = int'(argument("settle"));
    seed = 64'(longint'(argument("seed")));
    level = argument("level");
    first_tone = argument("first_tone");
    second_tone = argument("second_tone");
    conversion = argument("conversion");
    transimpedance = argument("transimpedance");
    pole_frequency = argument("pole_frequency");
    pole_q = argument("pole_q");
    matched_frequency = argument("matched_frequency");
    noise_density = argument("noise_density");
    flicker_zero = argument("flicker_zero");
    flicker_pole = argument("flicker_pole");
    square = argument("square");
    cube = argument("cube");
    quartic = argument("quartic");
    quintic = argument("quintic");
    clip_low = argument("clip_low");
    clip_high = argument("clip_high");
    offset = argument("offset");
    if (!$value$plusargs("record=%s", record)) begin
      $display("error: +record= is missing");
      $fatal(1);
    end

    fd = $fopen(record, "w");
    if (fd == 0) begin
      $display("error: cannot open %s", record);
      $fatal(1);
    end

    // two tones of equal emf, or one where the second frequency is zero
    for (n = 0; n < settle + samples; n++) begin
      time_s = n * period;
      emf = level * $cos(2.0 * PI * first_tone * time_s);
      if (second_tone > 0.0)
        emf = emf + level * $cos(2.0 * PI * second_tone * time_s);
      @(posedge clk);
      @(negedge clk);
      if (n >= settle)
        $fwrite(fd, "%.15e\n", out);
    end
    $fclose(fd);
    $finish;
  end

endmodule

module bench;

  localparam real PI = 3.14159265358979323846;
  localparam int PIECES = 16;

  logic clk = 1'b0;
  real period, emf, level, first_tone, second_tone;
  real conversion, transimpedance, pole_frequency, pole_q, matched_frequency;
  real noise_density, flicker_zero, flicker_pole, offset;
  real starts [PIECES];
  real coefficients [4 * PIECES];
  real start, value, slope, second, third;
  real out, time_s;
  logic [63:0] seed;
  int samples, settle, fd, n, pieces;
  string record, characteristic;

  receiver #(.PIECES(PIECES)) dut (.*);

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
    offset = argument("offset");
    if (!$value$plusargs("record=%s", record)) begin
      $display("error: +record= is missing");
      $fatal(1);
    end
    if (!$value$plusargs("characteristic=%s", characteristic)) begin
      $display("error: +characteristic= is missing");
      $fatal(1);
    end

    // characteristic, a count of pieces, then a start and four coefficients a line
    for (n = 0; n < PIECES; n++) begin
      starts[n] = 0.0;
      coefficients[4 * n] = 0.0;
      coefficients[4 * n + 1] = 0.0;
      coefficients[4 * n + 2] = 0.0;
      coefficients[4 * n + 3] = 0.0;
    end
    fd = $fopen(characteristic, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", characteristic);
      $fatal(1);
    end
    if ($fscanf(fd, "%d", pieces) != 1 || pieces < 1 || pieces > PIECES) begin
      $display("error: %s does not begin with a count of 1 to %0d pieces", characteristic, PIECES);
      $fatal(1);
    end
    for (n = 0; n < pieces; n++) begin
      // icarus cannot scan into an array element
      if ($fscanf(fd, "%f %f %f %f %f", start, value, slope, second, third) != 5) begin
        $display("error: %s holds fewer than %0d whole pieces", characteristic, pieces);
        $fatal(1);
      end
      starts[n] = start;
      coefficients[4 * n] = value;
      coefficients[4 * n + 1] = slope;
      coefficients[4 * n + 2] = second;
      coefficients[4 * n + 3] = third;
      if (n > 0 && starts[n] < starts[n - 1]) begin
        $display("error: %s has its pieces out of order", characteristic);
        $fatal(1);
      end
    end
    $fclose(fd);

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

module noise (
  input  logic        clk,
  input  logic [63:0] seed,
  input  real         period,
  input  real         density,
  input  real         flicker_zero,
  input  real         flicker_pole,
  output real         current
);

  localparam real PI = 3.14159265358979323846;

  logic [63:0] state;
  logic        seeded;
  real u1, u2, white, shelf_in, shelf_out, kz, kp;

  // xorshift64*, uniform in (0, 1)
  function automatic real uniform();
    logic [63:0] product;
    logic [52:0] mantissa;
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    product = state * 64'h2545F4914F6CDD1D;
    mantissa = product[63:11];
    uniform = (mantissa + 0.5) / 9007199254740992.0;
  endfunction

  initial begin
    seeded = 1'b0;
    shelf_in = 0.0;
    shelf_out = 0.0;
    current = 0.0;
  end

  always @(posedge clk) begin
    if (!seeded) begin
      state = seed ^ 64'h9E3779B97F4A7C15;
      seeded = 1'b1;
    end

    // box-muller, one gaussian sample per clock
    u1 = uniform();
    u2 = uniform();
    white = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);

    // flicker shelf (s + wz) / (s + wp), bilinear with prewarping
    kz = $tan(PI * flicker_zero * period);
    kp = $tan(PI * flicker_pole * period);
    shelf_out = ((1.0 + kz) * white - (1.0 - kz) * shelf_in + (1.0 - kp) * shelf_out) / (1.0 + kp);
    shelf_in = white;

    // one-sided density over the nyquist band
    current <= density * $sqrt(0.5 / period) * shelf_out;
  end

endmodule

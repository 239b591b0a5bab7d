module tia (
  input  logic clk,
  input  real  period,
  input  real  current,
  input  real  transimpedance,
  input  real  pole_frequency,
  input  real  pole_q,
  input  real  matched_frequency,
  input  real  square,
  input  real  cube,
  input  real  quartic,
  input  real  quintic,
  input  real  clip_low,
  input  real  clip_high,
  input  real  offset,
  output real  out
);

  localparam real PI = 3.14159265358979323846;

  real c, a, b, x1, x2, y1, y2, linear, held;

  initial begin
    x1 = 0.0;
    x2 = 0.0;
    y1 = 0.0;
    y2 = 0.0;
    out = 0.0;
  end

  always @(posedge clk) begin
    // zt / (1 + s / (w0 q) + s^2 / w0^2), bilinear, exact at the matched frequency
    c = 2.0 * PI * matched_frequency / $tan(PI * matched_frequency * period);
    a = c / (2.0 * PI * pole_frequency * pole_q);
    b = (c / (2.0 * PI * pole_frequency)) ** 2;
    linear = (transimpedance * (current + 2.0 * x1 + x2) - (2.0 - 2.0 * b) * y1 - (1.0 - a + b) * y2)
             / (1.0 + a + b);
    x2 = x1;
    x1 = current;
    y2 = y1;
    y1 = linear;

    // swing, held where the characteristic stops rising
    if (linear > clip_high)
      held = clip_high;
    else if (linear < clip_low)
      held = clip_low;
    else
      held = linear;

    // characteristic about the offset point
    out <= offset + held + square * held ** 2 + cube * held ** 3 + quartic * held ** 4 + quintic * held ** 5;
  end

endmodule

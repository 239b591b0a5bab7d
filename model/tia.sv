module tia #(
  parameter int PIECES = 16
) (
  input  logic clk,
  input  real  period,
  input  real  current,
  input  real  transimpedance,
  input  real  pole_frequency,
  input  real  pole_q,
  input  real  matched_frequency,
  input  int   pieces,
  input  real  starts [PIECES],
  input  real  coefficients [4 * PIECES],
  input  real  offset,
  output real  out
);

  localparam real PI = 3.14159265358979323846;

  real c, a, b, x1, x2, y1, y2, linear, u;
  int index;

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

    // characteristic about the offset point, the last piece that starts at or below the linear output
    index = 0;
    for (int i = 1; i < pieces; i++)
      if (linear >= starts[i])
        index = i;
    u = linear - starts[index];
    out <= offset + coefficients[4 * index] + u * (coefficients[4 * index + 1]
           + u * (coefficients[4 * index + 2] + u * coefficients[4 * index + 3]));
  end

endmodule

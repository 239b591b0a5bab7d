module receiver #(
  parameter int PIECES = 16
) (
  input  logic        clk,
  input  real         period,
  input  real         emf,
  input  logic [63:0] seed,
  input  real         conversion,
  input  real         transimpedance,
  input  real         pole_frequency,
  input  real         pole_q,
  input  real         matched_frequency,
  input  real         noise_density,
  input  real         flicker_zero,
  input  real         flicker_pole,
  input  int          pieces,
  input  real         starts [PIECES],
  input  real         coefficients [4 * PIECES],
  input  real         offset,
  output real         out
);

  real signal_current, noise_current, input_current;

  mixer mixer (
    .emf(emf),
    .conversion(conversion),
    .current(signal_current)
  );

  noise noise (
    .clk(clk),
    .seed(seed),
    .period(period),
    .density(noise_density),
    .flicker_zero(flicker_zero),
    .flicker_pole(flicker_pole),
    .current(noise_current)
  );

  assign input_current = signal_current + noise_current;

  tia #(.PIECES(PIECES)) tia (
    .clk(clk),
    .period(period),
    .current(input_current),
    .transimpedance(transimpedance),
    .pole_frequency(pole_frequency),
    .pole_q(pole_q),
    .matched_frequency(matched_frequency),
    .pieces(pieces),
    .starts(starts),
    .coefficients(coefficients),
    .offset(offset),
    .out(out)
  );

endmodule

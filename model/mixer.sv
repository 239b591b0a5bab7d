module mixer (
  input  real emf,
  input  real conversion,
  output real current
);

  // baseband current into the tia per volt of rf emf, lo duty included
  assign current = conversion * emf;

endmodule

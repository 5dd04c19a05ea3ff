// -----------------------------------------------------------------------------
// asap7_mux2_map.v   two-input multiplexer onto AO22 for synthesis
// -----------------------------------------------------------------------------

// ASAP7 has no multiplexer cell, and ABC cannot tie one select to both
// halves of an AO22, so every mux would cost two cells. Mapped here, the
// select inverter is shared by all bits of a bus.
module \$_MUX_ (
  input  A,
  input  B,
  input  S,
  output Y
);

  wire select_n;

  \$_NOT_ invert (.A(S), .Y(select_n));

  AO22x1_ASAP7_75t_L mux (
    .A1 (S),
    .A2 (B),
    .B1 (select_n),
    .B2 (A),
    .Y  (Y)
  );

endmodule

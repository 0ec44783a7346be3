// ----------------------------------------------------------------------------
// reversed_selects.sv  decoder with its selects in reverse bit order
// ----------------------------------------------------------------------------

module lbg_trim_decoder (
  input  logic [3:0]  trim,
  output logic [15:0] select_n
);

  always_comb select_n = ~(16'h8000 >> trim);

endmodule

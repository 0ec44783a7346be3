// ----------------------------------------------------------------------------
// lbg_trim_decoder.sv  one-hot active-low trim tap select
// ----------------------------------------------------------------------------

module lbg_trim_decoder (
  input  logic [3:0]  trim,
  output logic [15:0] select_n
);

  always_comb select_n = ~(16'b1 << trim);

endmodule

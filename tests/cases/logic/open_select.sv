// ----------------------------------------------------------------------------
// open_select.sv  decoder that leaves select_n[15] undriven
// ----------------------------------------------------------------------------

module lbg_trim_decoder (
  input  logic [3:0]  trim,
  output wire  [15:0] select_n
);

  assign select_n[14:0] = ~(15'b1 << trim);

endmodule

// ----------------------------------------------------------------------------
// lbg_trim_decoder_tb.sv  self-checking testbench of the trim decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lbg_trim_decoder_tb;

  // The gate-level netlist runs with unit delays, so every check waits
  // well past the decoder's depth of a few gates.
  localparam time SETTLE = 20ns;

  logic [3:0]  trim;
  wire  [15:0] select_n;
  int          failures;
  int          unknown_outputs;

  lbg_trim_decoder dut (.trim(trim), .select_n(select_n));

  // reference model
  function automatic logic [15:0] expected(input int code);
    logic [15:0] pattern;
    pattern = '1;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (bit_index == code) pattern[bit_index] = 1'b0;
    return pattern;
  endfunction

  function automatic int unknown_bits(input logic [15:0] value);
    int count;
    count = 0;
    foreach (value[bit_index])
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  function automatic int low_bits(input logic [15:0] value);
    int count;
    count = 0;
    foreach (value[bit_index])
      if (value[bit_index] === 1'b0) count++;
    return count;
  endfunction

  task automatic check_code(input int code);
    trim = code[3:0];
    #SETTLE;
    if (select_n !== expected(code)) begin
      $display("code %0d: select_n %b, expected %b", code, select_n, expected(code));
      failures++;
    end
    if (low_bits(select_n) != 1) begin
      $display("code %0d: %0d selects low", code, low_bits(select_n));
      failures++;
    end
  endtask

  initial begin
    failures        = 0;
    unknown_outputs = 0;

    // power-up: pins unknown, then every code from that state
    for (int code = 0; code < 16; code++) begin
      trim = 'x;
      #SETTLE;
      trim = code[3:0];
      #SETTLE;
      unknown_outputs += unknown_bits(select_n);
    end

    // every code, ascending then descending
    for (int code = 0; code < 16; code++) check_code(code);
    for (int code = 15; code >= 0; code--) check_code(code);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module gain_table #(
  parameter int T = 146
) (
  input  logic signed [10:0] difference,
  input  logic        [4:0]  n,
  input  logic        [2:0]  m,
  output logic        [2:0]  k,
  output logic               fail
);

  // bounds on D x N / M in units of T / 4096, the geometric midpoints between adjacent g and then
  // T / 2.4 and 2 T
  localparam int SCALE_LOW  = 1707;
  localparam int SCALE_HIGH = 8192;

  function automatic int scale(int index);
    case (index)
      0:       return 6317;
      1:       return 5312;
      2:       return 4467;
      3:       return 3756;
      4:       return 3158;
      5:       return 2656;
      default: return 2233;
    endcase
  endfunction

  logic [31:0] product;
  logic [31:0] bound [7];
  logic [31:0] bound_low;
  logic [31:0] bound_high;

  assign product    = (difference > 0) ? {21'd0, difference} * {27'd0, n} * 32'd4096 : '0;
  assign bound_low  = {29'd0, m} * 32'(T * SCALE_LOW);
  assign bound_high = {29'd0, m} * 32'(T * SCALE_HIGH);

  always_comb begin
    for (int index = 0; index < 7; index++)
      bound[index] = {29'd0, m} * 32'(T * scale(index));
  end

  always_comb begin
    k = 3'd7;
    for (int index = 6; index >= 0; index--)
      if (product >= bound[index]) k = 3'(index);
    fail = (product < bound_low) || (product > bound_high);
  end

endmodule

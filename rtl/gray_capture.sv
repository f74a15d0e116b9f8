`timescale 1ns/1ps

module gray_capture #(
  parameter int WIDTH = 10
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] sampled;
  logic [WIDTH-1:0] retimed;
  logic [WIDTH-1:0] decoded;

  // the counter is gray coded, so a sample taken during a step reads the old or the new value. The
  // falling-edge flop has half a reference cycle to resolve before it is retimed.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) sampled <= '0;
    else        sampled <= gray;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) retimed <= '0;
    else        retimed <= sampled;
  end

  function automatic logic [WIDTH-1:0] to_binary(logic [WIDTH-1:0] word);
    logic [WIDTH-1:0] value;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      value[bit_index] = ^(word >> bit_index);
    return value;
  endfunction

  assign decoded = to_binary(retimed);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else        count <= decoded;
  end

endmodule

`timescale 1ns/1ps

module sync_bit #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic in,
  output logic out
);

  logic meta;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) {out, meta} <= 2'b00;
      else        {out, meta} <= {meta, in};
    end
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) {out, meta} <= 2'b00;
      else        {out, meta} <= {meta, in};
    end
  end

endmodule

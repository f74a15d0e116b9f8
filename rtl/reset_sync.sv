`timescale 1ns/1ps

module reset_sync #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic first;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) {rst_sync_n, first} <= 2'b00;
      else        {rst_sync_n, first} <= {first, 1'b1};
    end
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) {rst_sync_n, first} <= 2'b00;
      else        {rst_sync_n, first} <= {first, 1'b1};
    end
  end

endmodule

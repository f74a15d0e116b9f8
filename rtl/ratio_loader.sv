`timescale 1ns/1ps

module ratio_loader (
  input  logic       div_clk,
  input  logic       div_rst_n,
  input  logic       load_req,
  input  logic [2:0] load_m,
  input  logic [1:0] load_s,
  output logic       load_ack,
  output logic [2:0] m,
  output logic [1:0] s,
  output logic [4:0] n
);

  logic req_sync;

  sync_bit #(.FALLING(1'b1)) req_sync_bit (
    .clk   (div_clk),
    .rst_n (div_rst_n),
    .in    (load_req),
    .out   (req_sync)
  );

  // load_m and load_s are held from the toggle of load_req until it is acknowledged, so they cross without
  // synchronisers. The falling edge leaves the divider most of a count before it reloads.
  always_ff @(negedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      load_ack <= 1'b0;
      m        <= 3'd5;
      s        <= 2'd0;
      n        <= 5'd20;
    end else if (req_sync != load_ack) begin
      load_ack <= req_sync;
      m        <= load_m;
      s        <= load_s;
      n        <= {load_m, 2'b00} + {3'b000, load_s};
    end
  end

endmodule

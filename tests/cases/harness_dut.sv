`timescale 1ns/1ps
// stand-in with the ports of cuyclock_ctrl: fixed controls, edge counters for the harness test
module harness_dut (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [1:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  input  logic        slip,
  input  logic        dec,
  output logic        run,
  output logic        en,
  output logic        pre,
  output logic        cal,
  output logic [3:0]  band,
  output logic [2:0]  g,
  output logic [4:0]  n,
  output logic [2:0]  m,
  output logic [1:0]  s,
  output logic        gate_en,
  output logic        gate_rst,
  output logic [6:0]  code,
  output logic        code_half,
  output logic        swap,
  output logic        cmp_clk,
  output logic        lock,
  output logic        ref_lost,
  output logic        cal_fail
);
  integer ref_count = 0;
  integer pclk_count = 0;
  integer div_count = 0;
  integer slip_count = 0;
  logic [3:0] band_reg = 4'd7;
  logic [6:0] code_reg = 7'd64;
  logic swap_reg = 1'b0;

  assign run = rst_n;
  assign en = rst_n;
  assign pre = 1'b0;
  assign cal = 1'b0;
  assign band = band_reg;
  assign g = 3'd3;
  assign n = 5'd20;
  assign m = 3'd5;
  assign s = 2'd0;
  assign code = code_reg;
  assign code_half = 1'b0;
  assign swap = swap_reg;
  assign gate_en = 1'b0;
  assign gate_rst = 1'b0;
  assign lock = 1'b0;
  assign ref_lost = 1'b0;
  assign cal_fail = 1'b0;
  assign reg_rdata = 32'd0;

  always @(posedge ref_clk) begin
    ref_count <= ref_count + 1;
    if (slip) slip_count <= slip_count + 1;
  end
  always @(posedge pclk) pclk_count <= pclk_count + 1;
  always @(posedge div_clk) div_count <= div_count + 1;

  initial cmp_clk = 1'b0;
  always @(posedge ref_clk) cmp_clk <= ~cmp_clk;
endmodule

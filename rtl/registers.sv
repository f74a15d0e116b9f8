`timescale 1ns/1ps

module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [1:0]  addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] wdata,  // no register holds bits 31:12 and 7
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] rdata,

  input  logic        lock,
  input  logic        ref_lost,
  input  logic        cal_fail,
  input  logic        trim_end,
  input  logic [3:0]  state,
  input  logic [3:0]  band,
  input  logic [2:0]  g,
  input  logic [6:0]  code,
  input  logic        code_half,

  output logic [2:0]  ratio_m,
  output logic [1:0]  ratio_s,
  output logic        ratio_write,
  output logic        run_enable,
  output logic        trim_enable,
  output logic        band_force,
  output logic        gain_force,
  output logic [2:0]  g_value,
  output logic [3:0]  band_value
);

  localparam logic [1:0] RATIO   = 2'd0;
  localparam logic [1:0] CONTROL = 2'd1;
  localparam logic [1:0] STATUS  = 2'd2;
  localparam logic [1:0] TRIM    = 2'd3;

  logic [2:0] write_m;
  logic [1:0] write_s;
  logic       legal;
  logic       ratio_err;

  assign write_m = wdata[2:0];
  assign write_s = wdata[5:4];
  assign legal   = (write_m >= 3'd4) && (write_m <= 3'd6) && !(write_m == 3'd6 && write_s != 2'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio_m     <= 3'd5;
      ratio_s     <= 2'd0;
      ratio_write <= 1'b0;
      ratio_err   <= 1'b0;
      run_enable  <= 1'b1;
      trim_enable <= 1'b1;
      band_force  <= 1'b0;
      gain_force  <= 1'b0;
      g_value     <= 3'd3;
      band_value  <= 4'd8;
    end else begin
      ratio_write <= 1'b0;
      if (we && addr == RATIO) begin
        if (legal) begin
          ratio_m     <= write_m;
          ratio_s     <= write_s;
          ratio_write <= 1'b1;
          ratio_err   <= 1'b0;
        end else begin
          ratio_err <= 1'b1;
        end
      end
      if (we && addr == CONTROL) begin
        run_enable  <= wdata[0];
        trim_enable <= wdata[1];
        band_force  <= wdata[2];
        gain_force  <= wdata[3];
        g_value     <= wdata[6:4];
        band_value  <= wdata[11:8];
      end
    end
  end

  always_comb begin
    case (addr)
      RATIO:   rdata = {26'd0, ratio_s, 1'b0, ratio_m};
      CONTROL: rdata = {20'd0, band_value, 1'b0, g_value, gain_force, band_force, trim_enable, run_enable};
      STATUS:  rdata = {13'd0, g, band, state, 3'd0, trim_end, ratio_err, cal_fail, ref_lost, lock};
      TRIM:    rdata = {24'd0, code_half, code};
      default: rdata = '0;
    endcase
  end

endmodule

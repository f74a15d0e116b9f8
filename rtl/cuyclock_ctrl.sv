`timescale 1ns/1ps

module cuyclock_ctrl #(
  parameter int T = 146
) (
  input  logic        ref_clk,    // received reference, 250 MHz
  input  logic        div_clk,    // div of pulse_swallow
  input  logic        pclk,       // prescaler45 output
  input  logic        rst_n,      // asynchronous assert, released synchronously in each domain
  input  logic        reg_we,     // register write, synchronous to ref_clk
  input  logic [1:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,  // read of reg_addr
  input  logic        slip,       // pfd
  input  logic        dec,        // chop_comparator
  output logic        run,        // bias_beta and ring_vco enable
  output logic        en,         // pfd enable; low tri-states the pump and holds vctrl
  output logic        pre,
  output logic        cal,
  output logic [3:0]  band,
  output logic [2:0]  g,
  output logic [4:0]  n,          // pump ratio, equal to N = 4M + S
  output logic [2:0]  m,
  output logic [1:0]  s,
  output logic        gate_en,
  output logic        gate_rst,   // out_buffer rst
  output logic [6:0]  code,       // dcc_delay: 64 is neutral, a higher code lengthens the high phase
  output logic        code_half,  // dcc_delay half-step load
  output logic        swap,
  output logic        cmp_clk,
  output logic        lock,
  output logic        ref_lost,
  output logic        cal_fail
);

  logic       ref_rst_n;
  logic       div_rst_n;
  logic       div_count_rst_n;
  logic       pclk_rst_n;
  logic [9:0] pclk_gray;
  logic [9:0] pclk_count;
  logic [7:0] div_gray;
  logic [7:0] div_count;
  logic       slip_sampled;
  logic       lost;
  logic       lost_sync;
  logic       loss_ack;
  logic       load_req;
  logic       load_ack;
  logic       load_ack_sync;
  logic [2:0] load_m;
  logic [1:0] load_s;
  logic [2:0] ratio_m;
  logic [1:0] ratio_s;
  logic       ratio_write;
  logic       run_enable;
  logic       trim_enable;
  logic       band_force;
  logic       gain_force;
  logic [2:0] g_value;
  logic [3:0] band_value;
  logic       seq_en;
  logic       seq_gate_en;
  logic       seq_lock;
  logic [3:0] state;
  logic [6:0] code_applied;
  logic       code_applied_half;
  logic       trim_end;

  // resets
  reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  reset_sync #(.FALLING(1'b1)) div_reset (
    .clk        (div_clk),
    .rst_n      (rst_n),
    .rst_sync_n (div_rst_n)
  );

  reset_sync div_count_reset (
    .clk        (div_clk),
    .rst_n      (rst_n),
    .rst_sync_n (div_count_rst_n)
  );

  reset_sync pclk_reset (
    .clk        (pclk),
    .rst_n      (rst_n),
    .rst_sync_n (pclk_rst_n)
  );

  // counters in their own domains, read on the falling edge of ref_clk
  gray_counter #(.WIDTH(10)) pclk_counter (
    .clk   (pclk),
    .rst_n (pclk_rst_n),
    .gray  (pclk_gray)
  );

  gray_counter #(.WIDTH(8)) div_counter (
    .clk   (div_clk),
    .rst_n (div_count_rst_n),
    .gray  (div_gray)
  );

  gray_capture #(.WIDTH(10)) pclk_capture (
    .ref_clk (ref_clk),
    .rst_n   (ref_rst_n),
    .gray    (pclk_gray),
    .count   (pclk_count)
  );

  gray_capture #(.WIDTH(8)) div_capture (
    .ref_clk (ref_clk),
    .rst_n   (ref_rst_n),
    .gray    (div_gray),
    .count   (div_count)
  );

  // slip changes only near the falling edge of the received reference, so one rising-edge flop reads it
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) slip_sampled <= 1'b0;
    else            slip_sampled <= slip;
  end

  // reference loss on div_clk
  refloss_detector detector (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .div_clk   (div_clk),
    .div_rst_n (div_rst_n),
    .loss_ack  (loss_ack),
    .lost      (lost)
  );

  sync_bit lost_sync_bit (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .in    (lost),
    .out   (lost_sync)
  );

  // ratio loaded at a div edge
  ratio_loader loader (
    .div_clk   (div_clk),
    .div_rst_n (div_rst_n),
    .load_req  (load_req),
    .load_m    (load_m),
    .load_s    (load_s),
    .load_ack  (load_ack),
    .m         (m),
    .s         (s),
    .n         (n)
  );

  sync_bit load_ack_sync_bit (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .in    (load_ack),
    .out   (load_ack_sync)
  );

  registers register_block (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .we          (reg_we),
    .addr        (reg_addr),
    .wdata       (reg_wdata),
    .rdata       (reg_rdata),
    .lock        (lock),
    .ref_lost    (lost_sync),
    .cal_fail    (cal_fail),
    .trim_end    (trim_end),
    .state       (state),
    .band        (band),
    .g           (g),
    .code        (code_applied),
    .code_half   (code_applied_half),
    .ratio_m     (ratio_m),
    .ratio_s     (ratio_s),
    .ratio_write (ratio_write),
    .run_enable  (run_enable),
    .trim_enable (trim_enable),
    .band_force  (band_force),
    .gain_force  (gain_force),
    .g_value     (g_value),
    .band_value  (band_value)
  );

  sequencer #(.T(T)) control (
    .clk               (ref_clk),
    .rst_n             (ref_rst_n),
    .run_enable        (run_enable),
    .trim_enable       (trim_enable),
    .band_force        (band_force),
    .gain_force        (gain_force),
    .band_value        (band_value),
    .g_value           (g_value),
    .ratio_m           (ratio_m),
    .ratio_s           (ratio_s),
    .ratio_write       (ratio_write),
    .pclk_count        (pclk_count),
    .div_count         (div_count),
    .slip              (slip_sampled),
    .dec               (dec),
    .lost              (lost_sync),
    .load_ack          (load_ack_sync),
    .run               (run),
    .en                (seq_en),
    .pre               (pre),
    .cal               (cal),
    .band              (band),
    .g                 (g),
    .gate_en           (seq_gate_en),
    .gate_rst          (gate_rst),
    .lock              (seq_lock),
    .cal_fail          (cal_fail),
    .state             (state),
    .load_req          (load_req),
    .load_m            (load_m),
    .load_s            (load_s),
    .loss_ack          (loss_ack),
    .code              (code),
    .code_half         (code_half),
    .swap              (swap),
    .cmp_clk           (cmp_clk),
    .code_applied      (code_applied),
    .code_applied_half (code_applied_half),
    .trim_end          (trim_end)
  );

  // the detector overrides the stopped reference logic
  assign en       = seq_en && !lost;
  assign gate_en  = seq_gate_en && !lost;
  assign lock     = seq_lock && !lost;
  assign ref_lost = lost;

endmodule

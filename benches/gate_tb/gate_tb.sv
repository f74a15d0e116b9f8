`timescale 1ns/1fs

// Bench-side wrapper of cuyclock_ctrl for the gate bench. The whole sequence from reset to the gate opening
// takes several microseconds of reference time, too long for the transistors, so the wrapper first runs the
// unmodified logic on clocks of its own at a compressed time scale: a reference of period_ps, and a pclk and
// div that follow the band, cal and en outputs like a ring of fixed band steps, locked to N x fref while en
// is high. slip is held low and dec comes from a comparator that reads the trial code against a fixed centre.
// Just before the window's event the generators stop low and each clock is handed over, while both of its
// sources are low, to the live reference and the transistor divider. Some windows hand back to the
// generators once the event is over. Hierarchical references into the logic are read only, to time the
// hand-over.
module gate_tb (
  input  logic       ref_live,
  input  logic       div_live,
  input  logic       pclk_live,
  output logic       run,
  output logic [3:0] band,
  output logic [2:0] m,
  output logic [1:0] s,
  output logic       gate_en,
  output logic       gate_rst,
  output logic [6:0] code,
  output logic       live,
  output logic       done
);

  localparam logic [3:0] SEARCH     = 4'd3;
  localparam logic [3:0] CALIBRATE  = 4'd4;
  localparam logic [3:0] TRIM       = 4'd7;
  localparam logic [3:0] LOCKED     = 4'd8;
  localparam int         WINDOW_END = 20;  // band settle and a short count
  localparam int         DECISION   = 37;  // duty_trim SETTLE

  // windows 0 to 4 are the search steps, the fifth one being the choice of the nearer band
  localparam int OPENING = 5;
  localparam int RATIO_CHANGE = 6;
  localparam int STARTUP = 7;

  localparam logic [1:0]  RATIO   = 2'd0;
  localparam logic [1:0]  CONTROL = 2'd1;
  // trim on, g = 3 and band 8 as after reset, with run low
  localparam logic [31:0] STOP    = 32'h0000_0832;

  localparam real BAND_STEP = 1.065;
  localparam real OFFSET    = 0.01;   // the target band runs 1 % fast
  localparam real CAL_RATIO = 0.92;   // ring at vcal against vpre

  logic        ref_clk;
  logic        div_clk;
  logic        pclk;
  logic        rst_n;
  logic        reg_we;
  logic [1:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic        dec;
  logic        en;
  logic        pre;
  logic        cal;
  logic        swap;
  logic        run_logic;
  logic [3:0]  band_logic;
  logic [2:0]  m_logic;
  logic [1:0]  s_logic;
  logic        gate_en_logic;
  logic        gate_rst_logic;
  logic [6:0]  code_logic;
  logic        started = 1'b0;

  cuyclock_ctrl dut (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .pclk      (pclk),
    .rst_n     (rst_n),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (),
    .slip      (1'b0),
    .dec       (dec),
    .run       (run_logic),
    .en        (en),
    .pre       (pre),
    .cal       (cal),
    .band      (band_logic),
    .g         (),
    .n         (),
    .m         (m_logic),
    .s         (s_logic),
    .gate_en   (gate_en_logic),
    .gate_rst  (gate_rst_logic),
    .code      (code_logic),
    .swap      (swap),
    .cmp_clk   (),
    .lock      (),
    .ref_lost  (),
    .cal_fail  ()
  );

  // the outputs are held low until every logic value has settled after time zero, so that the first values
  // reach the bridges as changes
  assign run      = started && run_logic;
  assign band     = started ? band_logic : '0;
  assign m        = started ? m_logic : '0;
  assign s        = started ? s_logic : '0;
  assign gate_en  = started && gate_en_logic;
  assign gate_rst = started && gate_rst_logic;
  assign code     = started ? code_logic : '0;

  // settings
  int     window;
  int     target_band;
  int     centre;
  int     new_ratio;
  real    period;
  logic   plan;

  initial begin
    if (!$value$plusargs("window=%d", window)) window = OPENING;
    if (!$value$plusargs("band=%d", target_band)) target_band = 3;
    if (!$value$plusargs("centre=%d", centre)) centre = 64;
    if (!$value$plusargs("ratio=%h", new_ratio)) new_ratio = 'h24;
    if (!$value$plusargs("period_ps=%f", period)) period = 2.0;
    period = period * 1e-3;
    plan = $test$plusargs("plan");
  end

  // comparator against a fixed centre code
  assign dec = (code > 7'(centre)) ^ swap;

  // ring model
  function automatic real ring_ratio();
    real ratio;
    ratio = 24.0 * (1.0 + OFFSET) * (BAND_STEP ** (real'(target_band) - real'(band)));
    if (cal) ratio = ratio * CAL_RATIO;
    if (en) ratio = real'(4 * m + s);
    return ratio;
  endfunction

  // generators, which stop low while hold is set
  logic hold = 1'b1;
  logic ref_gen = 1'b0;
  logic pclk_gen = 1'b0;
  logic div_gen = 1'b0;
  int   pclk_seen = 0;

  always begin : reference_generator
    realtime edge_time;
    wait (!hold);
    edge_time = $realtime;
    while (!hold) begin
      edge_time = edge_time + period / 2;
      #(edge_time - $realtime) ref_gen = 1'b1;
      edge_time = edge_time + period / 2;
      #(edge_time - $realtime) ref_gen = 1'b0;
    end
  end

  always begin : pclk_generator
    realtime edge_time;
    wait (!hold && run);
    edge_time = $realtime;
    while (!hold && run) begin
      edge_time = edge_time + period * real'(4 * m + s) / real'(m) / ring_ratio() / 2;
      #(edge_time - $realtime) pclk_gen = 1'b1;
      pclk_seen = (pclk_seen + 1) % int'(m);
      div_gen = (pclk_seen == 0);
      edge_time = edge_time + period * real'(4 * m + s) / real'(m) / ring_ratio() / 2;
      #(edge_time - $realtime) pclk_gen = 1'b0;
      div_gen = 1'b0;
    end
  end

  // clock selection, moved only while both sources are low
  logic ref_from_live = 1'b0;
  logic div_from_live = 1'b0;
  logic pclk_from_live = 1'b0;

  assign ref_clk = ref_from_live ? ref_live : ref_gen;
  assign div_clk = div_from_live ? div_live : div_gen;
  assign pclk = pclk_from_live ? pclk_live : pclk_gen;

  task automatic go_live();
    if (plan) begin
      $display("handover_ns = %.6f", $realtime);
      $finish;
    end
    hold = 1'b1;
    #(period);
    fork
      begin wait (ref_live === 1'b0); ref_from_live = 1'b1; end
      begin wait (div_live === 1'b0); div_from_live = 1'b1; end
      begin wait (pclk_live === 1'b0); pclk_from_live = 1'b1; end
    join
    live = 1'b1;
  endtask

  task automatic go_fast();
    fork
      begin wait (ref_live === 1'b0); ref_from_live = 1'b0; end
      begin wait (div_live === 1'b0); div_from_live = 1'b0; end
      begin wait (pclk_live === 1'b0); pclk_from_live = 1'b0; end
    join
    live = 1'b0;
    hold = 1'b0;
  endtask

  // register write, set up between edges
  task automatic write_register(input logic [1:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // the edge before the window's event, read on the old values at a rising edge
  function automatic logic event_next();
    if (window < OPENING)
      return dut.control.state == SEARCH && dut.control.step == 3'(window) && dut.control.timer == WINDOW_END - 1;
    if (window == OPENING)
      return dut.control.state == TRIM && dut.control.trimmer.active && dut.control.trimmer.swap &&
             dut.control.trimmer.bit_index == 3'd0 && dut.control.trimmer.timer == 6'(DECISION);
    if (window == RATIO_CHANGE)
      return dut.control.state == LOCKED;
    if (window == STARTUP)
      return dut.ref_reset.first && !dut.ref_rst_n;
    return 1'b0;
  endfunction

  logic event_due = 1'b0;
  always @(posedge ref_clk) if (!live && !event_due && event_next()) event_due <= 1'b1;

  // windows
  initial begin
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    live = 1'b0;
    done = 1'b0;
    #0.001 started = 1'b1;

    // reset is held long enough for the out_buffer to clear
    hold = 1'b0;
    #0.3 rst_n = 1'b1;

    if (window == STARTUP) begin
      // the logic leaves reset on its own clocks, and the live reference takes over before run rises
      wait (event_due);
      go_live();
      wait (run);
      wait (!gate_rst);
      #1.5 done = 1'b1;
    end else begin
      // N = 24 is written as soon as the sequencer has left idle
      wait (run);
      write_register(RATIO, 32'h6);
      wait (event_due);

      // the ratio write is taken at the last compressed edge, so the sequencer acts on it at the first live one
      if (window == RATIO_CHANGE) begin
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = RATIO;
        reg_wdata = 32'(new_ratio);
        @(posedge ref_clk) hold = 1'b1;
        @(negedge ref_clk) reg_we = 1'b0;
      end
      go_live();

      if (window == OPENING) begin
        // the gate opens at the next edge and run is cleared there, so it closes one cycle later
        reg_we = 1'b1;
        reg_addr = CONTROL;
        reg_wdata = STOP;
        @(negedge ref_clk) reg_we = 1'b0;
        wait (!gate_en);
        // the ring stops four cycles after gate_en falls, which the generators shorten, so the hand-back
        // waits until the out_buffer has closed
        #1.5 go_fast();
        wait (!run);
        #1 done = 1'b1;
      end else if (window == RATIO_CHANGE) begin
        wait (4 * m + s != 24);
        #0.5 go_fast();
        wait (dut.control.state == CALIBRATE);
        #0.2 done = 1'b1;
      end else begin
        wait (dut.control.state != SEARCH || dut.control.step != 3'(window));
        #1 done = 1'b1;
      end
    end
  end

endmodule

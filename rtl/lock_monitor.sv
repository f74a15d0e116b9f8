`timescale 1ns/1ps

module lock_monitor (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       acquire,
  input  logic       locked,
  input  logic       slip,
  input  logic [7:0] div_count,
  output logic       found,
  output logic       lost
);

  localparam int CLEAN_CYCLES  = 64;
  localparam int WINDOW_CYCLES = 32;
  localparam int SLIP_LIMIT    = 4;

  logic [7:0]        div_previous;
  logic [7:0]        div_step;
  logic [1:0]        step_clamped;
  logic [6:0]        clean;
  logic [4:0]        window_timer;
  logic [7:0]        window_start;
  logic              window_started;
  logic              window_valid;
  logic              window_match;
  logic signed [3:0] count_error;
  logic [7:0]        slip_history;
  logic [3:0]        slip_total;

  assign div_step     = div_count - div_previous;
  assign step_clamped = (div_step > 8'd3) ? 2'd3 : div_step[1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) div_previous <= '0;
    else        div_previous <= div_count;
  end

  // clean slip run and count windows in acquire
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean          <= '0;
      window_timer   <= '0;
      window_start   <= '0;
      window_started <= 1'b0;
      window_valid   <= 1'b0;
      window_match   <= 1'b0;
    end else if (!acquire) begin
      clean          <= '0;
      window_timer   <= '0;
      window_started <= 1'b0;
      window_valid   <= 1'b0;
      window_match   <= 1'b0;
    end else begin
      if (slip)                              clean <= '0;
      else if (clean != 7'(CLEAN_CYCLES))    clean <= clean + 1'b1;

      window_timer <= window_timer + 1'b1;
      if (window_timer == '0) begin
        window_start   <= div_count;
        window_started <= 1'b1;
        if (window_started) begin
          window_valid <= 1'b1;
          window_match <= (div_count - window_start) == 8'(WINDOW_CYCLES);
        end
      end
    end
  end

  assign found = acquire && (clean == 7'(CLEAN_CYCLES)) && window_valid && window_match;

  // count error and slip history in lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_error  <= '0;
      slip_history <= '0;
    end else if (!locked) begin
      count_error  <= '0;
      slip_history <= '0;
    end else begin
      count_error  <= count_error + $signed({2'b00, step_clamped}) - 4'sd1;
      slip_history <= {slip_history[6:0], slip};
    end
  end

  always_comb begin
    slip_total = '0;
    for (int index = 0; index < 8; index++)
      slip_total = slip_total + {3'b000, slip_history[index]};
  end

  assign lost = locked && (count_error >= 4'sd2 || count_error <= -4'sd2 || slip_total >= 4'(SLIP_LIMIT));

endmodule

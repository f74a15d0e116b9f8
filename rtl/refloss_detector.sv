`timescale 1ns/1ps

module refloss_detector (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  input  logic loss_ack,
  output logic lost
);

  localparam int QUIET_LIMIT = 4;

  logic       ref_mark;
  logic       div_mark;
  logic       mark_sample;
  logic [2:0] quiet;
  logic [2:0] quiet_next;
  logic       ack_sync;

  // the flag is set while ref_mark differs from div_mark, and every reference edge sets it again.
  // ref_mark reads div_mark without a synchroniser because a second stage would leave the flag clear
  // for more than the quiet limit when div runs well above the reference. A late or wrong value only
  // delays the set by one reference cycle, and mark_sample is the resolving stage on the div side.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_mark <= 1'b0;
    else            ref_mark <= ~div_mark;
  end

  // div falling edge samples the flag, and clears it from that sample
  always_ff @(negedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) mark_sample <= 1'b0;
    else            mark_sample <= ref_mark;
  end

  always_comb begin
    if (mark_sample != div_mark)            quiet_next = '0;
    else if (quiet == 3'(QUIET_LIMIT))      quiet_next = quiet;
    else                                    quiet_next = quiet + 1'b1;
  end

  always_ff @(negedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_mark <= 1'b0;
      quiet    <= '0;
    end else begin
      div_mark <= mark_sample;
      quiet    <= quiet_next;
    end
  end

  sync_bit #(.FALLING(1'b1)) ack_sync_bit (
    .clk   (div_clk),
    .rst_n (div_rst_n),
    .in    (loss_ack),
    .out   (ack_sync)
  );

  // held until the sequencer has left lock and closed its own gate
  always_ff @(negedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n)                         lost <= 1'b0;
    else if (quiet_next == 3'(QUIET_LIMIT)) lost <= 1'b1;
    else if (ack_sync)                      lost <= 1'b0;
  end

endmodule

`timescale 1ns/1ps

module duty_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim,
  input  logic       dec,
  output logic [6:0] code,
  output logic       half,
  output logic       swap,
  output logic       cmp_clk,
  output logic [6:0] applied,
  output logic       applied_half,
  output logic       trim_end,
  output logic       finished
);

  // 148 ns from a code to its decision, five detector time constants at ss, so that neither the code step nor
  // the kickback of the previous decision is left at vp and vn
  localparam logic [5:0] SETTLE = 6'd37;

  logic       active;
  logic [6:0] trial;
  logic [2:0] bit_index;
  logic [5:0] timer;
  logic [6:0] first_result;
  logic       keep;
  logic [6:0] decided;
  logic [7:0] mean_halves;

  // with swap low a high dec means a duty above 50 %, which wants a lower code, and swap high inverts dec
  assign keep    = (dec == swap);
  assign decided = keep ? trial : trial & ~(7'd1 << bit_index);

  // each search ends on the code below its crossing, so the mean of the two crossings is first + second + 1 in
  // half steps
  assign mean_halves = {1'b0, first_result} + {1'b0, decided} + 8'd1;

  assign code = active ? trial : applied;
  assign half = active ? 1'b0 : applied_half;

  // dec is read one reference cycle after cmp_clk rises, while the comparator's latch holds it,
  // so it needs no synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active       <= 1'b0;
      finished     <= 1'b0;
      trial        <= 7'd64;
      bit_index    <= 3'd6;
      timer        <= '0;
      swap         <= 1'b0;
      cmp_clk      <= 1'b0;
      first_result <= 7'd64;
      applied      <= 7'd64;
      applied_half <= 1'b0;
      trim_end     <= 1'b0;
    end else if (!trim) begin
      active   <= 1'b0;
      finished <= 1'b0;
      swap     <= 1'b0;
      cmp_clk  <= 1'b0;
    end else if (!active && !finished) begin
      active    <= 1'b1;
      trial     <= 7'd64;
      bit_index <= 3'd6;
      timer     <= '0;
      swap      <= 1'b0;
    end else if (active) begin
      // one clock a decision. The comparator keeps its chop state for the whole trim, so the swapped search
      // sees every offset behind the swap with the opposite sign and the mean cancels it.
      timer   <= timer + 1'b1;
      cmp_clk <= (timer == SETTLE - 6'd1);

      if (timer == SETTLE) begin
        timer <= '0;
        if (bit_index != 3'd0) begin
          trial     <= decided | (7'd1 << (bit_index - 3'd1));
          bit_index <= bit_index - 3'd1;
        end else if (!swap) begin
          first_result <= decided;
          trial        <= 7'd64;
          bit_index    <= 3'd6;
          swap         <= 1'b1;
        end else begin
          applied      <= mean_halves[7:1];
          applied_half <= mean_halves[0];
          trim_end     <= (first_result == 7'd0) || (first_result == 7'd127) || (decided == 7'd0) ||
                          (decided == 7'd127);
          active       <= 1'b0;
          finished     <= 1'b1;
          swap         <= 1'b0;
        end
      end
    end
  end

endmodule

`timescale 1ns/1ps

module sequencer #(
  parameter int T = 146
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       run_enable,
  input  logic       trim_enable,
  input  logic       band_force,
  input  logic       gain_force,
  input  logic [3:0] band_value,
  input  logic [2:0] g_value,
  input  logic [2:0] ratio_m,
  input  logic [1:0] ratio_s,
  input  logic       ratio_write,

  input  logic [9:0] pclk_count,
  input  logic [7:0] div_count,
  input  logic       slip,
  input  logic       dec,
  input  logic       lost,
  input  logic       load_ack,

  output logic       run,
  output logic       en,
  output logic       pre,
  output logic       cal,
  output logic [3:0] band,
  output logic [2:0] g,
  output logic       gate_en,
  output logic       gate_rst,
  output logic       lock,
  output logic       cal_fail,
  output logic [3:0] state,
  output logic       load_req,
  output logic [2:0] load_m,
  output logic [1:0] load_s,
  output logic       loss_ack,
  output logic [6:0] code,
  output logic       code_half,
  output logic       swap,
  output logic       cmp_clk,
  output logic [6:0] code_applied,
  output logic       code_applied_half,
  output logic       trim_end
);

  localparam logic [3:0] IDLE       = 4'd0;
  localparam logic [3:0] RATIO_LOAD = 4'd1;
  localparam logic [3:0] PRESET     = 4'd2;
  localparam logic [3:0] SEARCH     = 4'd3;
  localparam logic [3:0] CALIBRATE  = 4'd4;
  localparam logic [3:0] CAL_RETURN = 4'd5;
  localparam logic [3:0] ACQUIRE    = 4'd6;
  localparam logic [3:0] TRIM       = 4'd7;
  localparam logic [3:0] LOCKED     = 4'd8;
  localparam logic [3:0] GATE_CLOSE = 4'd9;
  localparam logic [3:0] REF_WAIT   = 4'd10;
  localparam logic [3:0] FAIL       = 4'd11;

  localparam logic [9:0] PRESET_CYCLES  = 10'd64;
  localparam logic [9:0] BAND_SETTLE    = 10'd4;
  localparam logic [9:0] SHORT_WINDOW   = 10'd16;
  localparam logic [9:0] LONG_WINDOW    = 10'd64;
  localparam logic [9:0] CAL_SETTLE     = 10'd20;
  localparam logic [9:0] CAPTURE_LAG    = 10'd2;
  localparam logic [9:0] ACQUIRE_CYCLES = 10'd512;
  localparam logic [9:0] CLOSE_CYCLES   = 10'd4;
  localparam logic [1:0] ATTEMPTS       = 2'd3;

  // search steps 0 to 3 are the binary steps, 4 the neighbour and 5 the long window (count A)
  localparam logic [2:0] STEP_NEIGHBOUR = 3'd4;
  localparam logic [2:0] STEP_LONG      = 3'd5;

  logic [9:0]        timer;
  logic [2:0]        step;
  logic [9:0]        window_start;
  logic [9:0]        window_count;
  logic [9:0]        window_length;
  logic              window_end;
  logic [9:0]        target;
  logic              faster;
  logic [9:0]        count_last;
  logic              kept_last;
  logic [9:0]        distance;
  logic [9:0]        distance_last;
  logic [9:0]        count_a;
  logic signed [10:0] difference;
  logic              difference_ready;
  logic [2:0]        gain_code;
  logic              gain_fail;
  logic [1:0]        failures;
  logic              band_valid;
  logic              ratio_dirty;
  logic              ratio_pending;
  logic [4:0]        ratio_n;
  logic              trim_finished;
  logic              lock_found;
  logic              lock_lost;
  logic [1:0]        bit_number;

  assign ratio_n       = {load_m, 2'b00} + {3'b000, load_s};
  assign ratio_pending = ratio_dirty || ratio_write;
  assign target        = {3'b000, load_m, 4'b0000};
  assign window_length = (step == STEP_LONG) ? LONG_WINDOW : SHORT_WINDOW;
  assign window_end    = timer == BAND_SETTLE + window_length;
  assign window_count  = pclk_count - window_start;
  assign faster        = window_count > target;
  assign distance      = faster ? window_count - target : target - window_count;
  assign distance_last = (count_last > target) ? count_last - target : target - count_last;
  assign bit_number    = 2'd3 - step[1:0];

  lock_monitor monitor (
    .clk       (clk),
    .rst_n     (rst_n),
    .acquire   (state == ACQUIRE),
    .locked    (lock),
    .slip      (slip),
    .div_count (div_count),
    .found     (lock_found),
    .lost      (lock_lost)
  );

  gain_table #(.T(T)) gain_lookup (
    .difference (difference),
    .n          (ratio_n),
    .m          (load_m),
    .k          (gain_code),
    .fail       (gain_fail)
  );

  duty_trim trimmer (
    .clk          (clk),
    .rst_n        (rst_n),
    .trim         (state == TRIM),
    .dec          (dec),
    .code         (code),
    .half         (code_half),
    .swap         (swap),
    .cmp_clk      (cmp_clk),
    .applied      (code_applied),
    .applied_half (code_applied_half),
    .trim_end     (trim_end),
    .finished     (trim_finished)
  );

  task automatic load_ratio();
    load_m      <= ratio_m;
    load_s      <= ratio_s;
    load_req    <= !load_req;
    ratio_dirty <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      timer            <= '0;
      step             <= '0;
      window_start     <= '0;
      count_last       <= '0;
      kept_last        <= 1'b0;
      count_a          <= '0;
      difference       <= '0;
      difference_ready <= 1'b0;
      failures         <= '0;
      band_valid       <= 1'b0;
      ratio_dirty      <= 1'b0;
      run              <= 1'b0;
      en               <= 1'b0;
      pre              <= 1'b1;
      cal              <= 1'b0;
      band             <= 4'd8;
      g                <= 3'd3;
      gate_en          <= 1'b0;
      gate_rst         <= 1'b1;
      lock             <= 1'b0;
      cal_fail         <= 1'b0;
      load_req         <= 1'b0;
      load_m           <= 3'd5;
      load_s           <= 2'd0;
      loss_ack         <= 1'b0;
    end else begin
      timer            <= timer + 1'b1;
      gate_rst         <= !run;
      difference_ready <= 1'b0;
      if (ratio_write) ratio_dirty <= 1'b1;

      if (lost && state != IDLE && state != REF_WAIT) begin
        // reference lost: the detector already holds en and gate_en low
        state   <= REF_WAIT;
        en      <= 1'b0;
        pre     <= 1'b0;
        cal     <= 1'b0;
        gate_en <= 1'b0;
        lock    <= 1'b0;
      end else if (!run_enable && state != IDLE && state != GATE_CLOSE && state != REF_WAIT) begin
        state   <= GATE_CLOSE;
        timer   <= '0;
        en      <= 1'b0;
        cal     <= 1'b0;
        gate_en <= 1'b0;
        lock    <= 1'b0;
      end else if (ratio_write && state != IDLE && state != RATIO_LOAD && state != REF_WAIT &&
                   state != GATE_CLOSE) begin
        state       <= RATIO_LOAD;
        band_valid  <= 1'b0;
        failures    <= '0;
        cal_fail    <= 1'b0;
        en          <= 1'b0;
        pre         <= 1'b1;
        cal         <= 1'b0;
        gate_en     <= 1'b0;
        lock        <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            run <= 1'b0;
            pre <= 1'b1;
            if (run_enable) begin
              run      <= 1'b1;
              failures <= '0;
              cal_fail <= 1'b0;
              timer    <= '0;
              state    <= ratio_pending ? RATIO_LOAD : PRESET;
            end
          end

          RATIO_LOAD: begin
            // a write that lands during a load, or on the edge that sees its acknowledgement, is loaded next
            if (load_ack == load_req) begin
              timer <= '0;
              if (ratio_pending) load_ratio();
              else               state <= PRESET;
            end
          end

          PRESET: begin
            pre        <= 1'b1;
            en         <= 1'b0;
            band_valid <= 1'b0;
            if (timer == PRESET_CYCLES - 10'd1) begin
              state <= SEARCH;
              timer <= '0;
              if (band_force) begin
                band <= band_value;
                step <= STEP_LONG;
              end else begin
                band <= 4'd8;
                step <= '0;
              end
            end
          end

          SEARCH: begin
            if (timer == BAND_SETTLE) window_start <= pclk_count;
            if (window_end) begin
              timer <= '0;
              if (step < STEP_NEIGHBOUR) begin
                // a count above the target is too fast, and a higher band is slower
                if (step != 3'd3) begin
                  band <= (faster ? band : band & ~(4'd1 << bit_number)) | (4'd1 << (bit_number - 2'd1));
                  step <= step + 1'b1;
                end else begin
                  count_last <= window_count;
                  kept_last  <= faster;
                  if (faster && band == 4'd15) begin
                    step <= STEP_LONG;
                  end else begin
                    band <= faster ? band + 4'd1 : band - 4'd1;
                    step <= STEP_NEIGHBOUR;
                  end
                end
              end else if (step == STEP_NEIGHBOUR) begin
                // keep the bracketing band nearer the target, the last binary step on a tie
                if (distance_last <= distance) band <= kept_last ? band - 4'd1 : band + 4'd1;
                step <= STEP_LONG;
              end else begin
                count_a <= window_count;
                if (gain_force) begin
                  g          <= g_value;
                  state      <= ACQUIRE;
                  pre        <= 1'b0;
                  en         <= 1'b1;
                  band_valid <= 1'b1;
                end else begin
                  state <= CALIBRATE;
                  cal   <= 1'b1;
                end
              end
            end
          end

          CALIBRATE: begin
            // pclk_count holds the sample taken 2.5 cycles earlier, so the window opens CAPTURE_LAG cycles later
            // and counts only edges from 20.5 cycles (82 ns) after cal rises
            if (timer == CAL_SETTLE + CAPTURE_LAG) window_start <= pclk_count;
            if (timer == CAL_SETTLE + CAPTURE_LAG + LONG_WINDOW) begin
              difference       <= $signed({1'b0, count_a}) - $signed({1'b0, window_count});
              difference_ready <= 1'b1;
            end
            if (difference_ready) begin
              cal   <= 1'b0;
              timer <= '0;
              if (gain_fail) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state <= CAL_RETURN;
                g     <= gain_code;
              end
            end
          end

          CAL_RETURN: begin
            if (timer == CAL_SETTLE - 10'd1) begin
              state      <= ACQUIRE;
              timer      <= '0;
              pre        <= 1'b0;
              en         <= 1'b1;
              band_valid <= 1'b1;
            end
          end

          ACQUIRE: begin
            pre <= 1'b0;
            en  <= 1'b1;
            if (lock_found) begin
              lock     <= 1'b1;
              failures <= '0;
              if (trim_enable) begin
                state <= TRIM;
              end else begin
                state   <= LOCKED;
                gate_en <= 1'b1;
              end
            end else if (timer == ACQUIRE_CYCLES - 10'd1) begin
              timer <= '0;
              en    <= 1'b0;
              pre   <= 1'b1;
              if (failures == ATTEMPTS - 2'd1) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state    <= PRESET;
                failures <= failures + 1'b1;
              end
            end
          end

          TRIM: begin
            if (lock_lost) begin
              state <= ACQUIRE;
              timer <= '0;
              lock  <= 1'b0;
            end else if (trim_finished) begin
              state   <= LOCKED;
              gate_en <= 1'b1;
            end
          end

          LOCKED: begin
            if (lock_lost) begin
              state   <= ACQUIRE;
              timer   <= '0;
              lock    <= 1'b0;
              gate_en <= 1'b0;
            end
          end

          GATE_CLOSE: begin
            if (timer == CLOSE_CYCLES - 10'd1) begin
              state    <= IDLE;
              run      <= 1'b0;
              gate_rst <= 1'b1;
              pre      <= 1'b1;
            end
          end

          REF_WAIT: begin
            // acknowledge once lock and the gate are down, then wait for the detector to let go
            if (!lost && loss_ack) begin
              loss_ack <= 1'b0;
              timer    <= '0;
              if (!run_enable) begin
                state <= GATE_CLOSE;
              end else if (ratio_pending) begin
                state      <= RATIO_LOAD;
                band_valid <= 1'b0;
                failures   <= '0;
                cal_fail   <= 1'b0;
                pre        <= 1'b1;
              end else if (cal_fail) begin
                state <= FAIL;
                pre   <= 1'b1;
              end else if (band_valid) begin
                state <= ACQUIRE;
                en    <= 1'b1;
              end else begin
                state <= PRESET;
                pre   <= 1'b1;
              end
            end else if (!gate_en && !lock) begin
              loss_ack <= 1'b1;
            end
          end

          FAIL: begin
            pre <= 1'b1;
            en  <= 1'b0;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule

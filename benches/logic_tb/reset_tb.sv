`timescale 1ns/1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n;
  logic        reg_we = 1'b0;
  logic [1:0]  reg_addr = 2'd0;
  logic [31:0] reg_wdata = '0;
  logic        slip = 1'b0;
  logic        dec = 1'b0;
  logic        clocks_on = 1'b0;

  logic [31:0] reg_rdata;
  logic        run, en, pre, cal, gate_en, gate_rst, code_half, swap, cmp_clk, lock, ref_lost, cal_fail;
  logic [3:0]  band;
  logic [2:0]  g, m;
  logic [4:0]  n;
  logic [1:0]  s;
  logic [6:0]  code;

  cuyclock_ctrl dut (.*);

  // reference and div at 250 MHz with div 1 ns late, pclk at 1.25 GHz
  always #2.0   if (clocks_on) ref_clk = !ref_clk;
  always #0.4   if (clocks_on) pclk = !pclk;
  initial begin
    #1.0;
    forever #2.0 if (clocks_on) div_clk = !div_clk;
  end

  int unknown_outputs = 0;
  int reads = 0;
  bit [23:0] unknown_seen = '0;

  // every output counts once, however often it reads unknown
  task automatic check(int index, string name, logic [31:0] value);
    if ($isunknown(value) && !unknown_seen[index]) begin
      unknown_seen[index] = 1'b1;
      unknown_outputs++;
      $display("unknown output %s = %b at %0t", name, value, $time);
    end
  endtask

  task automatic read_outputs;
    reads++;
    for (int address = 0; address < 4; address++) begin
      reg_addr = 2'(address);
      #0.01;
      check(address, $sformatf("reg_rdata(%0d)", address), reg_rdata);
    end
    reg_addr = 2'd0;
    check(4, "run", 32'(run));
    check(5, "en", 32'(en));
    check(6, "pre", 32'(pre));
    check(7, "cal", 32'(cal));
    check(8, "band", 32'(band));
    check(9, "g", 32'(g));
    check(10, "n", 32'(n));
    check(11, "m", 32'(m));
    check(12, "s", 32'(s));
    check(13, "gate_en", 32'(gate_en));
    check(14, "gate_rst", 32'(gate_rst));
    check(15, "code", 32'(code));
    check(16, "swap", 32'(swap));
    check(17, "cmp_clk", 32'(cmp_clk));
    check(18, "lock", 32'(lock));
    check(19, "ref_lost", 32'(ref_lost));
    check(20, "cal_fail", 32'(cal_fail));
    check(21, "code_half", 32'(code_half));
  endtask

  initial begin
    // clocks stopped, in reset (rst_n falls from unknown at 1 ns, as at power-up)
    #1;
    rst_n = 1'b0;
    #10;
    read_outputs();

    // clocks running, in reset and after its release
    clocks_on = 1'b1;
    #40;
    read_outputs();
    rst_n = 1'b1;
    repeat (200) begin
      #3.7;
      read_outputs();
    end

    // clocks stopped again
    clocks_on = 1'b0;
    #20;
    read_outputs();
    rst_n = 1'b0;
    #5;
    read_outputs();

    $display("reads = %0d", reads);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_test_finished = 1");
    $finish;
  end

endmodule

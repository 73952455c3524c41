`timescale 1ns / 1ps

// Reset test of lavmul_ctrl: no output may be unknown once rst_n has been asserted.
module ctrl_reset_tb;

  logic        clk_ctl = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        overrun = 1'b0;
  logic        no_ref = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [3:0]  paddr = 4'h0;
  logic [15:0] pwdata = 16'h0000;
  logic [15:0] prdata;
  logic        pready;
  logic [1:0]  band;
  logic [4:0]  selg;
  logic [3:0]  seln;
  logic [3:0]  n;
  logic        eps12;
  logic [1:0]  msel;
  logic        osc_rst_n, div_preset_n, lock, cal_error;

  lavmul_ctrl ctrl (.*);

  int failures = 0;
  int cases = 0;
  int case_failures;
  string case_name;
  bit checking = 1'b0;
  int seed = 1;

  logic [44:0] outputs;
  assign outputs = {prdata, pready, band, selg, seln, n, eps12, msel, osc_rst_n, div_preset_n, lock, cal_error};

  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (case_failures <= 5)
      $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, message);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    cases++;
  endtask

  task automatic end_case;
    $display("case %s: %s", case_name, case_failures == 0 ? "pass" : "FAIL");
  endtask

  // Unknown outputs, on every change and twice a cycle
  always @(outputs)
    if (checking && $isunknown(outputs))
      fail($sformatf("unknown output %b", outputs));

  task automatic check_known(input string where);
    if ($isunknown(outputs))
      fail($sformatf("unknown output %b %s", outputs, where));
    if (n > 4'(6 + 2 * msel))
      fail($sformatf("n %0d beyond m-2 at msel %0d", n, msel));
    if (msel == 2'd3)
      fail("msel 3");
    if (!psel && prdata !== 16'h0000)
      fail("prdata not zero while idle");
  endtask

  // Oscillator held only while clk_ctl is high or by rst_n, and released only on falling edges,
  // while the reference is low
  realtime last_fall;
  always @(negedge clk_ctl) last_fall = $realtime;
  always @(posedge osc_rst_n or posedge div_preset_n)
    if (checking && $realtime != last_fall)
      fail("oscillator released away from a falling clk_ctl edge");
  always @(negedge osc_rst_n)
    if (checking && rst_n && clk_ctl !== 1'b1)
      fail("oscillator restarted while clk_ctl is low");

  // Reference and decisions, 50 MHz
  // early and overrun change 200 ps after clk_ctl, as from bbpd's capture flop, and they are
  // random from the start so that no register can hide behind the candidate select.
  initial begin
    #1.3;
    forever begin
      clk_ctl = 1'b1;
      #0.2;
      early   = $urandom % 2;
      overrun = ($urandom % 16) == 0;
      #0.4 check_known("after the decision");
      #9.4 clk_ctl = 1'b0;
      #9.9 check_known("before the edge");
      #0.1;
    end
  end

  // APB host
  task automatic apb_access(input bit write, input logic [3:0] address, input logic [15:0] data);
    @(posedge clk_ctl);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge clk_ctl);
    #1;
    penable = 1'b1;
    #1;
    if ($isunknown(prdata))
      fail($sformatf("unknown read data at address %h", address));
    @(posedge clk_ctl);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic random_traffic(input int count, input bit writes);
    for (int i = 0; i < count; i++) begin
      if ($urandom % 3 == 0) begin
        @(posedge clk_ctl);
      end else if (writes && $urandom % 4 == 0) begin
        // never a restart storm: the restart bit is set on one write in eight
        apb_access(1'b1, 4'($urandom), 16'($urandom) & (($urandom % 8 == 0) ? 16'hffff : 16'hffef));
      end else begin
        apb_access(1'b0, 4'($urandom), 16'h0000);
      end
    end
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));

    // Reset values, before any clock
    // rst_n starts high so that its assertion is an edge, as at power-up.
    begin_case("reset_values");
    #0.2 rst_n = 1'b0;
    #0.3;
    checking = 1'b1;
    check_known("in reset");
    if (osc_rst_n !== 1'b0 || div_preset_n !== 1'b0)
      fail("oscillator not held in reset");
    if (lock !== 1'b0 || cal_error !== 1'b0)
      fail("lock or cal_error set in reset");
    if ({band, selg, seln, n, eps12} !== 16'd0)
      fail("code not zero in reset");
    if (msel !== 2'd0)
      fail("m not 8 in reset");
    if (pready !== 1'b1)
      fail("pready low");
    end_case();

    // Release and tracking with random reads
    begin_case("tracking_random_reads");
    #44.9 rst_n = 1'b1;
    repeat (4) @(posedge clk_ctl);
    #1;
    if (osc_rst_n !== 1'b1 || div_preset_n !== 1'b1)
      fail("oscillator still held after the release");
    random_traffic(400, 1'b0);
    end_case();

    // Random register writes, restarts, bypass and open loop among them
    begin_case("random_writes");
    random_traffic(400, 1'b1);
    end_case();

    // Asynchronous reset while running, then a lost reference
    begin_case("reset_while_running");
    @(posedge clk_ctl);
    #7.3 rst_n = 1'b0;
    #0.1;
    if (osc_rst_n !== 1'b0 || div_preset_n !== 1'b0 || lock !== 1'b0 || cal_error !== 1'b0)
      fail("reset did not act at once");
    if ({band, selg, seln, n, eps12} !== 16'd0)
      fail("code not zero after reset");
    #33.1 rst_n = 1'b1;
    random_traffic(100, 1'b0);
    no_ref = 1'b1;
    #0.1;
    if (lock !== 1'b0 || cal_error !== 1'b1)
      fail("no_ref did not act at once");
    random_traffic(20, 1'b0);
    no_ref = 1'b0;
    random_traffic(100, 1'b0);
    if (cal_error !== 1'b1)
      fail("lost reference not kept in cal_error");
    end_case();

    checking = 1'b0;
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule

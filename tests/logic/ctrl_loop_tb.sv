`timescale 1ns / 1fs

// Closed-loop bench of lavmul_ctrl around a behavioural oscillator and phase detector.
module ctrl_loop_tb;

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
  logic [1:0]  msel;
  logic        osc_rst_n, div_preset_n, lock, cal_error;

  lavmul_ctrl ctrl (.*);

  localparam logic [3:0] ADDR_CTRL = 4'h0, ADDR_CODE_SET = 4'h4, ADDR_CODE = 4'h8, ADDR_STATUS = 4'hc;
  localparam int MODE_TRACK = 4, MODE_OPEN = 5, MODE_BYPASS = 6;

  // Bookkeeping
  int failures = 0;
  int cases = 0;
  int case_failures;
  string case_name;

  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (case_failures <= 8)
      $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, message);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    cases++;
  endtask

  task automatic end_case(input string note = "");
    string verdict;
    verdict = case_failures == 0 ? "pass" : "FAIL";
    if (note == "")
      $display("case %s: %s", case_name, verdict);
    else
      $display("case %s: %s %s", case_name, verdict, note);
  endtask

  // Oscillator model
  // A cycle at fine code c lasts cycle_base + c*code_step picoseconds, bands 1.4x apart. A run
  // is 2 cycles at the line register's code, then m-2 at the code loaded in cycle 2, the last n
  // of them one code longer. J_m is early when it leads the reference by more than offset_ps.
  real cycle_base_ps [4] = '{1400.7, 1961.0, 2745.4, 3843.5};
  real code_step_ps  [4] = '{3.0, 4.2, 5.88, 8.232};
  real offset_ps = 1.3;
  real ref_period_ps = 20000.0;
  real ref_time_ps;
  bit  ref_running = 1'b1;

  bit  run_active, run_loaded;
  real run_start_ps, run_end_ps, last_high_end_ps;
  int  run_m;
  int  line_band, line_c;
  int  runs_counted;
  int  run_steps, run_steps_before;
  bit  check_steps = 1'b0;
  bit  decision_early, decision_overrun;
  event run_started;

  // scripted decisions replace the model's when set
  bit  scripted = 1'b0;
  bit  script_early, script_overrun;

  function automatic real cycle_ps(input int band_index, input int code);
    return cycle_base_ps[band_index] + code * code_step_ps[band_index];
  endfunction

  function automatic int m_of(input logic [1:0] m_index);
    return 8 + 2 * m_index;
  endfunction

  task automatic wait_until_ps(input real time_ps);
    if (time_ps / 1000.0 > $realtime)
      #(time_ps / 1000.0 - $realtime);
  endtask

  task automatic reference_edge;
    bit start;
    start = 1'b1;
    if (!osc_rst_n || !div_preset_n) begin
      // held: no run, and bbpd reads whatever its latches hold
      run_active       = 1'b0;
      start            = 1'b0;
      decision_early   = $urandom % 2;
      decision_overrun = ($urandom % 4) == 0;
    end else if (run_active && (!run_loaded || ref_time_ps < last_high_end_ps)) begin
      // the run is still going: the edge is lost and flagged, and early means nothing
      start            = 1'b0;
      decision_early   = $urandom % 2;
      decision_overrun = 1'b1;
    end else if (run_active) begin
      decision_early   = run_end_ps < ref_time_ps - offset_ps;
      decision_overrun = 1'b0;
    end else begin
      // nothing to judge after a release
      decision_early   = $urandom % 2;
      decision_overrun = 1'b0;
    end

    if (start) begin
      run_active   = 1'b1;
      run_loaded   = 1'b0;
      run_start_ps = ref_time_ps;
      run_m        = m_of(msel);
      -> run_started;
    end
  endtask

  // Reference, clk_ctl 300 ps later, decision 200 ps after that
  initial begin
    ref_time_ps = 1000.0;
    forever begin
      wait_until_ps(ref_time_ps);
      if (ref_running) begin
        reference_edge();
        wait_until_ps(ref_time_ps + 300.0);
        clk_ctl = 1'b1;
        wait_until_ps(ref_time_ps + 500.0);
        early   = scripted ? script_early : decision_early;
        overrun = scripted ? script_overrun : decision_overrun;
        wait_until_ps(ref_time_ps + ref_period_ps / 2.0);
        clk_ctl = 1'b0;
      end
      ref_time_ps += ref_period_ps;
    end
  end

  // Line register load in cycle 2, which fixes the run length
  always @(run_started) begin
    real start_ps, length_ps, last_ps;
    int  new_band, new_c, new_n, span;
    start_ps = run_start_ps;
    wait_until_ps(start_ps + 1.5 * cycle_ps(line_band, line_c));
    if (run_active && run_start_ps == start_ps) begin
      // Icarus misreads $isunknown of a concatenation, so the reduction is used
      if ((^{band, selg, seln, n}) === 1'bx)
        fail("unknown code at the load");
      new_band = band;
      new_c    = 16 * selg + seln;
      new_n    = n;
      span     = run_m - 2;
      if (new_n > span - 1)
        fail($sformatf("n %0d above m-3 at m %0d", new_n, run_m));

      length_ps = 2.0 * cycle_ps(line_band, line_c);
      for (int k = 3; k <= run_m; k++)
        length_ps += cycle_ps(new_band, new_c + (k > run_m - new_n ? 1 : 0));
      last_ps          = cycle_ps(new_band, new_c + (new_n > 0 ? 1 : 0));
      run_end_ps       = start_ps + length_ps;
      last_high_end_ps = run_end_ps - last_ps / 2.0;

      run_steps_before = run_steps;
      run_steps        = 2 * line_c + span * new_c + new_n;
      runs_counted++;
      if (check_steps && runs_counted > 1 && (run_steps > run_steps_before + 1 || run_steps < run_steps_before - 1))
        fail($sformatf("run length jumped from %0d to %0d", run_steps_before, run_steps));
      line_band        = new_band;
      line_c           = new_c;
      run_loaded       = 1'b1;
    end
  end

  // Lock point of the model: the longest run length that still reads early
  function automatic int lock_point(input int m, input real period_ps);
    return int'($ceil((period_ps - offset_ps - m * cycle_base_ps[0]) / code_step_ps[0])) - 1;
  endfunction

  // a reference period that puts the lock point at run_length, between two run lengths
  function automatic real period_for(input int m, input int run_length);
    return m * cycle_base_ps[0] + (run_length + 0.5) * code_step_ps[0] + offset_ps;
  endfunction

  // Start preset: the deposit a co-simulation bench makes to start tracking from run length
  // run0 with c_prev = c0, without register traffic. It is made between two clk_ctl edges.
  task automatic preset(input int m_index, input int band_index, input int run0, input int c0);
    int span, c1, n1;
    span = 6 + 2 * m_index;
    c1   = (run0 - 2 * c0) / span;
    n1   = run0 - 2 * c0 - span * c1;

    rst_n = 1'b0;
    #0.1;
    rst_n = 1'b1;
    ctrl.reset_sync   = 2'b11;
    ctrl.mode         = ctrl.ST_START;
    ctrl.osc_rst_n    = 1'b1;
    ctrl.div_preset_n = 1'b1;
    ctrl.m_sel        = 2'(m_index);
    ctrl.band_q       = 2'(band_index);
    ctrl.run_length   = 13'(run0);
    ctrl.c_prev       = 9'(c0);
    ctrl.up_c         = 9'(c1);
    ctrl.up_n         = 4'(n1);
    ctrl.down_c       = 9'(c1);
    ctrl.down_n       = 4'(n1);

    // the lines hold c0 and there is no run to judge yet
    line_band    = band_index;
    line_c       = c0;
    run_active   = 1'b0;
    runs_counted = 0;
  endtask

  task automatic preset_at(input int m_index, input real period_ps, input int codes_away);
    int m, run0;
    m = m_of(2'(m_index));
    ref_period_ps = period_ps;
    run0 = lock_point(m, period_ps) + codes_away * m;
    @(negedge clk_ctl);
    preset(m_index, 0, run0, run0 / m);
  endtask

  // APB host, one access at a time
  logic [15:0] code_at_read;

  task automatic apb_access(input bit write, input logic [3:0] address, input logic [15:0] data,
                            output logic [15:0] read_data);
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
    read_data    = prdata;
    code_at_read = {1'b0, band, selg, seln, n};
    @(posedge clk_ctl);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
    logic [15:0] ignored;
    apb_access(1'b1, address, data, ignored);
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
    apb_access(1'b0, address, 16'h0000, data);
  endtask

  function automatic logic [15:0] code_word(input int band_index, input int c, input int count);
    return {1'b0, 2'(band_index), 9'(c), 4'(count)};
  endfunction

  // Edges and lock
  int edge_count = 0;
  always @(posedge clk_ctl) edge_count++;

  // cycles until the lock flag is up, counted from the next clk_ctl edge; -1 if it never rose
  task automatic wait_lock(input int limit, output int cycles);
    int start;
    start  = edge_count;
    cycles = -1;
    while (edge_count - start < limit) begin
      @(posedge clk_ctl);
      #0.1;
      if (lock === 1'b1) begin
        cycles = edge_count - start;
        break;
      end
    end
  endtask

  // lock must stay up, and the runs must straddle the lock point
  task automatic hold_lock(input int count, input int lock_run);
    repeat (count) begin
      @(posedge clk_ctl);
      #0.1;
      if (lock !== 1'b1)
        fail("lock dropped");
    end
    if (!((run_steps == lock_run && run_steps_before == lock_run + 1) ||
          (run_steps == lock_run + 1 && run_steps_before == lock_run)))
      fail($sformatf("runs %0d and %0d do not straddle %0d", run_steps_before, run_steps, lock_run));
  endtask

  task automatic cycles_of(input int count);
    repeat (count) @(posedge clk_ctl);
    #0.1;
  endtask

  task automatic check_code_readback;
    logic [15:0] value;
    apb_read(ADDR_CODE, value);
    if (value !== code_at_read)
      fail($sformatf("CODE reads %h, outputs %h", value, code_at_read));
  endtask

  // Lock from a distance
  task automatic lock_case(input int m_index, input int codes_away, input int limit);
    int m, lock_run, cycles;
    string side;
    m = m_of(2'(m_index));
    side = "long";
    if (codes_away < 0)
      side = "short";
    begin_case($sformatf("lock_m%0d_%0d_codes_%s", m, codes_away < 0 ? -codes_away : codes_away, side));
    preset_at(m_index, 20000.0, codes_away);
    lock_run = lock_point(m, 20000.0);
    check_steps = 1'b1;
    wait_lock(limit, cycles);
    if (cycles < 0)
      fail($sformatf("no lock within %0d reference cycles", limit));
    else
      hold_lock(40, lock_run);
    check_code_readback();
    if (cal_error !== 1'b0)
      fail("cal_error set");
    check_steps = 1'b0;
    end_case($sformatf("(code %0d, lock after %0d reference cycles)", 16 * selg + seln, cycles));
  endtask

  // Every lock point across two carries of n, one fine code away
  task automatic sweep_case(input int m_index);
    int m, span, first, cycles, slowest, missed;
    m = m_of(2'(m_index));
    span = m - 2;
    begin_case($sformatf("lock_points_m%0d", m));
    first = lock_point(m, 20000.0) - span;
    slowest = 0;
    missed = 0;
    check_steps = 1'b1;
    for (int point = first; point < first + 2 * span + 2; point++) begin
      preset_at(m_index, period_for(m, point), (point % 2 == 0) ? 1 : -1);
      if (lock_point(m, ref_period_ps) != point)
        fail("bench lock point");
      wait_lock(30, cycles);
      if (cycles < 0) begin
        missed++;
        fail($sformatf("lock point %0d: no lock within 30 reference cycles", point));
      end else begin
        hold_lock(24, point);
        if (cycles > slowest)
          slowest = cycles;
      end
    end
    check_steps = 1'b0;
    end_case($sformatf("(%0d lock points, %0d missed, slowest %0d reference cycles)",
                       2 * span + 2, missed, slowest));
  endtask

  // Scripted decisions
  // step() is called just after a clk_ctl edge. Its decision is driven 200 ps after that edge,
  // and it returns just after the next edge, where the decision has been counted.
  task automatic step(input bit early_value, input bit overrun_value = 1'b0);
    script_early   = early_value;
    script_overrun = overrun_value;
    @(posedge clk_ctl);
    #0.1;
  endtask

  task automatic expect_lock(input bit value, input string after);
    if (lock !== value)
      fail($sformatf("lock %b after %s", lock, after));
  endtask

  task automatic lock_flag_case;
    bit value;
    begin_case("lock_flag");
    preset_at(1, 20000.0, 0);
    scripted = 1'b1;
    script_early = 1'b1;
    script_overrun = 1'b0;
    cycles_of(2);

    // seven alternating decisions are not enough, the eighth raises the flag
    value = 1'b0;
    for (int k = 1; k <= 8; k++) begin
      step(value);
      expect_lock(k == 8, $sformatf("%0d alternating decisions", k));
      value = !value;
    end

    // with the eighth, two identical decisions keep it and three drop it
    step(1'b1);
    expect_lock(1'b1, "two identical decisions");
    step(1'b1);
    expect_lock(1'b0, "three identical decisions");

    // an overrun clears the count, and the decision after it does not count
    value = 1'b0;
    for (int k = 1; k <= 6; k++) begin
      step(value);
      expect_lock(1'b0, $sformatf("%0d alternating decisions before an overrun", k));
      value = !value;
    end
    step(1'b1, 1'b1);
    expect_lock(1'b0, "an overrun");
    step(1'b1);
    expect_lock(1'b0, "the ignored decision");
    value = 1'b0;
    for (int k = 1; k <= 8; k++) begin
      step(value);
      expect_lock(k == 8, $sformatf("%0d alternating decisions after an overrun", k));
      value = !value;
    end
    scripted = 1'b0;
    end_case();
  endtask

  // Each decision moves the run length by one, on the run that starts at the same edge
  task automatic run_length_case;
    int run0, expected, up_steps, down_steps;
    bit value;
    begin_case("run_length_steps");
    ref_period_ps = 20000.0;
    run0 = 2011;
    @(negedge clk_ctl);
    preset(1, 0, run0, 200);
    scripted = 1'b1;
    script_early = 1'b1;
    script_overrun = 1'b0;

    // the first decision after the start is ignored
    @(negedge clk_ctl);
    if (run_steps != run0)
      fail($sformatf("first run %0d, wanted %0d", run_steps, run0));

    // up across a carry of n, then down across two
    expected = run0;
    for (int k = 0; k < 40; k++) begin
      value = k < 14;
      script_early = value;
      @(posedge clk_ctl);

      // both candidates are there, and early picks one on the spot
      #0.3 early = 1'b1;
      #0.1 up_steps = 2 * line_c + 8 * (16 * selg + seln) + n;
      early = 1'b0;
      #0.1 down_steps = 2 * line_c + 8 * (16 * selg + seln) + n;
      early = value;
      if (up_steps != down_steps + 2)
        fail($sformatf("candidates %0d and %0d are not two steps apart", up_steps, down_steps));

      expected += value ? 1 : -1;
      @(negedge clk_ctl);
      if (run_steps != expected)
        fail($sformatf("run %0d, wanted %0d", run_steps, expected));
    end
    scripted = 1'b0;
    end_case();
  endtask

  // A deposit that does not add up: n stays inside 0..m-3 and the code slews back to lock
  task automatic bad_deposit_case;
    int lock_run, cycles;
    begin_case("bad_deposit");
    ref_period_ps = 20000.0;
    lock_run = lock_point(8, 20000.0);
    @(negedge clk_ctl);
    preset(0, 0, lock_run, lock_run / 8);
    ctrl.up_c   = 9'(lock_run / 8 + 5);
    ctrl.down_c = 9'(lock_run / 8 + 5);
    ctrl.up_n   = 4'd13;
    ctrl.down_n = 4'd13;
    #0.1;
    cycles = -1;
    for (int k = 0; k < 80; k++) begin
      if (n > 4'd5)
        fail($sformatf("n %0d above m-3", n));
      @(posedge clk_ctl);
      #0.6;
      if (n > 4'd5)
        fail($sformatf("n %0d above m-3", n));
      if (lock === 1'b1 && cycles < 0)
        cycles = k + 1;
    end
    if (cycles < 0)
      fail("no lock");
    else
      hold_lock(20, lock_run);
    end_case($sformatf("(lock after %0d reference cycles)", cycles));
  endtask

  // From reset the loop tracks up from band 0, C = 0
  task automatic reset_start_case;
    int lock_run, cycles;
    logic [15:0] value;
    begin_case("start_from_reset_m12");
    ref_period_ps = 20000.0;
    @(negedge clk_ctl);
    rst_n = 1'b0;
    #0.1;
    if (osc_rst_n !== 1'b0 || div_preset_n !== 1'b0 || {band, selg, seln, n} !== 15'd0)
      fail("reset did not hold the oscillator at code 0");
    #5 rst_n = 1'b1;
    apb_write(ADDR_CTRL, 16'h0002);
    if (msel !== 2'd2)
      fail("m not 12");
    lock_run = lock_point(12, 20000.0);
    wait_lock(lock_run + 40, cycles);
    if (cycles < 0)
      fail("no lock");
    else
      hold_lock(20, lock_run);
    apb_read(ADDR_STATUS, value);
    if (value[8:6] !== 3'(MODE_TRACK) || value[1:0] !== 2'b01)
      fail($sformatf("STATUS %h", value));
    end_case($sformatf("(lock after %0d reference cycles from code 0)", cycles));
  endtask

  // Reference twice too fast at m = 12: overruns, no false lock, calibration error
  task automatic too_fast_case;
    int lock_run, cycles, lock_rises;
    logic [15:0] value;
    begin_case("reference_too_fast");
    preset_at(2, 20000.0, 0);
    lock_run = lock_point(12, 20000.0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before the step");
    ref_period_ps = 10000.0;
    lock_rises = 0;
    for (int k = 0; k < 2 * lock_run + 200; k++) begin
      @(posedge clk_ctl);
      #0.1;
      if (k > 6 && lock !== 1'b0)
        lock_rises++;
    end
    if (lock_rises > 0)
      fail($sformatf("lock up for %0d cycles with overruns", lock_rises));
    if (cal_error !== 1'b1 || {band, selg, seln} !== 11'd0)
      fail($sformatf("cal_error %b at code %0d", cal_error, 16 * selg + seln));
    apb_read(ADDR_STATUS, value);
    if (value[4] !== 1'b1)
      fail($sformatf("STATUS %h has no overrun cause", value));
    end_case($sformatf("(STATUS %h)", value));
  endtask

  // Reference too slow at m = 8: the code climbs to 511 and stops there
  task automatic too_slow_case;
    logic [15:0] value;
    int cycles;
    begin_case("reference_too_slow");
    ref_period_ps = 40000.0;
    @(negedge clk_ctl);
    preset(0, 0, 8 * 500 + 2, 500);
    wait_lock(200, cycles);
    if (cycles >= 0)
      fail("lock with the code at its end");
    if (cal_error !== 1'b1 || {selg, seln} !== 9'd511 || n !== 4'd5)
      fail($sformatf("cal_error %b at code %0d n %0d", cal_error, 16 * selg + seln, n));
    apb_read(ADDR_STATUS, value);
    if (value[3] !== 1'b1 || value[2] !== 1'b0)
      fail($sformatf("STATUS %h", value));
    end_case($sformatf("(STATUS %h)", value));
  endtask

  // Open loop holds CODE_SET, and a release from 10 % long relocks without a false lock.
  // CODE_SET asks for n = 12, which the controller holds at m-3.
  task automatic open_loop_case;
    int lock_run, long_c, cycles, false_locks;
    logic [15:0] value;
    begin_case("open_loop");
    preset_at(1, 20000.0, 0);
    lock_run = lock_point(10, 20000.0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before open loop");

    long_c = int'((22000.0 / 10 - cycle_base_ps[0]) / code_step_ps[0]);
    apb_write(ADDR_CODE_SET, code_word(0, long_c, 12));
    apb_write(ADDR_CTRL, 16'h0005);
    cycles_of(2);
    if ({band, selg, seln, n} !== code_word(0, long_c, 7))
      fail("code is not CODE_SET");
    cycles_of(30);
    check_steps = 1'b1;
    if ({band, selg, seln, n} !== code_word(0, long_c, 7))
      fail("code moved in open loop");
    if (lock !== 1'b0)
      fail("lock kept in open loop with overruns");
    apb_read(ADDR_STATUS, value);
    if (value[8:6] !== 3'(MODE_OPEN) || value[10] !== 1'b1)
      fail($sformatf("STATUS %h", value));
    check_code_readback();

    apb_write(ADDR_CTRL, 16'h0001);
    false_locks = 0;
    cycles = -1;
    for (int k = 0; k < 2000 && cycles < 0; k++) begin
      @(posedge clk_ctl);
      #0.1;
      if (lock === 1'b1) begin
        cycles = k;
        if (run_steps < lock_run - 2 || run_steps > lock_run + 3)
          false_locks++;
      end
    end
    if (cycles < 0)
      fail("no lock after the release");
    if (false_locks > 0)
      fail($sformatf("lock rose at run length %0d, lock point %0d", run_steps, lock_run));
    hold_lock(20, lock_run);
    check_steps = 1'b0;
    if (cal_error !== 1'b0)
      fail("cal_error set");
    end_case($sformatf("(relock %0d reference cycles after the release from code %0d)", cycles, long_c));
  endtask

  // Bypass holds the code, lock and cal_error, then tracking resumes
  task automatic bypass_case;
    int lock_run, cycles;
    logic [14:0] held;
    logic [15:0] value;
    begin_case("bypass");
    preset_at(1, 20000.0, 0);
    lock_run = lock_point(10, 20000.0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before bypass");

    apb_write(ADDR_CTRL, 16'h0009);
    cycles_of(1);
    held = {band, selg, seln, n};
    if (div_preset_n !== 1'b0 || osc_rst_n !== 1'b1)
      fail("divider not held, or oscillator cleared");
    for (int k = 0; k < 40; k++) begin
      @(posedge clk_ctl);
      #0.6;
      if ({band, selg, seln, n} !== held || lock !== 1'b1 || cal_error !== 1'b0 || div_preset_n !== 1'b0)
        fail("code, lock or cal_error moved in bypass");
    end
    apb_read(ADDR_STATUS, value);
    if (value[8:6] !== 3'(MODE_BYPASS))
      fail($sformatf("STATUS %h", value));

    // The lines hold one code through bypass, so tracking resumes from m*C + n. When the lock
    // point sits at a carry of n that is up to two steps off, and the flag may drop and rise again.
    apb_write(ADDR_CTRL, 16'h0001);
    cycles_of(1);
    if (div_preset_n !== 1'b1)
      fail("divider not released");
    @(negedge clk_ctl);
    if (run_steps != 10 * held[12:4] + held[3:0])
      fail($sformatf("first run %0d after bypass, held code %0d n %0d", run_steps, held[12:4], held[3:0]));
    cycles_of(30);
    hold_lock(30, lock_run);
    end_case();
  endtask

  // Restart and a change of m
  task automatic restart_case;
    int cycles;
    begin_case("restart");

    // a restart acts on the write edge and releases the oscillator one edge later
    preset_at(1, 20000.0, 0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before the restart");
    apb_write(ADDR_CTRL, 16'h0011);
    if (osc_rst_n !== 1'b0 || div_preset_n !== 1'b0 || {band, selg, seln, n} !== 15'd0)
      fail("restart did not hold the oscillator at code 0");
    if (lock !== 1'b0)
      fail("restart did not clear lock");
    @(posedge clk_ctl);
    #0.1;
    if (osc_rst_n !== 1'b1 || div_preset_n !== 1'b1)
      fail("oscillator not released on the next edge");

    // a new m restarts and clears cal_error, the same m again does not restart
    ref_period_ps = 40000.0;
    @(negedge clk_ctl);
    preset(0, 0, 8 * 480 + 2, 480);
    cycles_of(300);
    if (cal_error !== 1'b1)
      fail("no cal_error to clear");
    ref_period_ps = 20000.0;
    apb_write(ADDR_CTRL, 16'h0001);
    if (osc_rst_n !== 1'b0 || msel !== 2'd1 || cal_error !== 1'b0)
      fail("a new m did not restart");
    cycles_of(20);
    apb_write(ADDR_CTRL, 16'h0001);
    if (osc_rst_n !== 1'b1)
      fail("the same m restarted");
    end_case();
  endtask

  // A lost reference clears lock and raises cal_error without a clock
  task automatic lost_reference_case;
    int cycles;
    logic [15:0] value;
    begin_case("lost_reference");
    preset_at(1, 20000.0, 0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before the reference stops");
    @(negedge clk_ctl);
    ref_running = 1'b0;
    #100;
    no_ref = 1'b1;
    #1;
    if (lock !== 1'b0 || cal_error !== 1'b1)
      fail("no_ref did not act at once");
    #200;
    ref_running = 1'b1;
    cycles_of(4);
    no_ref = 1'b0;
    cycles_of(2);
    if (cal_error !== 1'b1)
      fail("cal_error not kept");
    apb_read(ADDR_STATUS, value);
    if (value[5] !== 1'b1)
      fail($sformatf("STATUS %h has no lost reference", value));
    end_case();
  endtask

  int seed = 1;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));
    line_band = 0;
    line_c = 0;

    // first reset, before any clock
    #0.2 rst_n = 1'b0;
    #0.2 rst_n = 1'b1;

    lock_case(0, 1, 30);
    lock_case(1, 1, 30);
    lock_case(2, 1, 30);
    lock_case(0, -20, 20 * 8 + 30);
    lock_case(1, 20, 20 * 10 + 30);
    lock_case(2, -20, 20 * 12 + 30);
    sweep_case(0);
    sweep_case(1);
    sweep_case(2);
    lock_flag_case();
    run_length_case();
    bad_deposit_case();
    reset_start_case();
    too_fast_case();
    too_slow_case();
    open_loop_case();
    bypass_case();
    restart_case();
    lost_reference_case();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule

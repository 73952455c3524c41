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
  logic        eps12;
  logic [1:0]  msel;
  logic        osc_rst_n, div_preset_n, lock, cal_error;

  localparam int C_LO = 100, C_HI = 300;

  lavmul_ctrl #(.C_LO(C_LO), .C_HI(C_HI)) ctrl (.*);

  localparam logic [3:0] ADDR_CTRL = 4'h0, ADDR_CODE_SET = 4'h4, ADDR_CODE = 4'h8, ADDR_STATUS = 4'hc;
  localparam int STATE_COARSE = 2, STATE_TRACK = 4, STATE_OPEN = 5, STATE_BYPASS = 6;
  localparam int COARSE = 0, FINE = 1, TRACK = 2;

  // STATUS bits
  localparam int LOCK = 0, CAL_ERROR = 1, CODE_LOW = 2, CODE_HIGH = 3, TOO_FAST = 4, LOST = 5, TOO_SLOW = 11;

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

  function automatic int m_of(input logic [1:0] m_index);
    return 8 + 2 * m_index;
  endfunction

  // Oscillator model
  // A cycle at fine code c in a band lasts cycle_table[band][c] picoseconds. The bands are 1.4x
  // apart, and each code step can be drawn within a spread around its nominal size. A run is two
  // cycles at the line register's code plus the eps12 that epsilon took in the previous run, then
  // m-2 cycles at the code loaded in cycle 2, the last n of them one code longer.
  real cycle_table [4][513];
  real offset_ps = 1.3;
  real drift = 1.0;
  real ref_period_ps = 20000.0;
  real ref_time_ps;
  bit  ref_running = 1'b1;
  logic ckref = 1'b0;
  int  random_state = 1;

  function automatic real uniform();
    random_state = (random_state * 1103515245 + 12345) & 32'h7fffffff;
    return random_state / 2147483648.0;
  endfunction

  task automatic build_table(input real spread, input int seed);
    real base, step, t;
    random_state = seed;
    base = 1400.7;
    step = 3.0;
    for (int b = 0; b < 4; b++) begin
      t = base;
      cycle_table[b][0] = t;
      for (int c = 1; c <= 512; c++) begin
        t += step * (1.0 + spread * (2.0 * uniform() - 1.0));
        cycle_table[b][c] = t;
      end
      base *= 1.4;
      step *= 1.4;
    end
  endtask

  // run time of run length R under the eps12 rule, with r cycles at C+1 and m-r at C
  function automatic real run_time_ps(input int m, input int run_length, input int band_index = 0);
    int c, r;
    c = run_length / m;
    r = run_length % m;
    return (m - r) * cycle_table[band_index][c] + r * cycle_table[band_index][c + 1];
  endfunction

  // Lock point, the longest run length that still reads early
  function automatic int lock_point(input int m, input real period_ps, input int band_index = 0);
    int point;
    point = -1;
    for (int run_length = 0; run_length < 512 * m; run_length++)
      if (run_time_ps(m, run_length, band_index) < period_ps - offset_ps)
        point = run_length;
    return point;
  endfunction

  // a reference period that puts the lock point at run_length, halfway to the next run length
  function automatic real period_for(input int m, input int run_length, input int band_index = 0);
    return offset_ps + 0.5 * (run_time_ps(m, run_length, band_index) + run_time_ps(m, run_length + 1, band_index));
  endfunction

  // Plant state
  bit  run_active, run_loaded;
  real run_start_ps, run_end_ps, last_high_end_ps;
  int  run_m;
  int  line_band, line_c;
  bit  line_eps12;
  bit  line_fresh;
  int  runs_counted;
  int  run_steps, run_steps_before;
  int  step_errors, rule_checks;
  bit  decision_early, decision_overrun;
  bit  stale_early;
  bit  count_lost = 1'b0;
  event run_started;

  // log of the codes that the runs loaded
  int  loaded_band [$];
  int  loaded_code [$];

  // scripted decisions replace the model's when set
  bit  scripted = 1'b0;
  bit  script_early, script_overrun;

  task automatic wait_until_ps(input real time_ps);
    if (time_ps / 1000.0 > $realtime)
      #(time_ps / 1000.0 - $realtime);
  endtask

  // A new reference period takes effect from the edge after the next one, so that no edge is
  // ever pulled into the past.
  task automatic set_period(input real period_ps);
    @(posedge clk_ctl);
    ref_period_ps = period_ps;
  endtask

  // A restart or refdet clears srflop and presets the divider, and the run stops where it is.
  // bbpd's J latch keeps the early reading of the last J it saw.
  always @(negedge osc_rst_n or negedge div_preset_n or posedge no_ref) begin
    if (run_active && run_loaded)
      stale_early = run_end_ps < $realtime * 1000.0;
    run_active = 1'b0;
    line_fresh = 1'b0;
    count_lost = 1'b0;
  end

  task automatic reference_edge;
    bit start;
    start = 1'b1;
    if (!osc_rst_n || !div_preset_n || no_ref) begin
      // held by the controller or refdet, so no run, and bbpd reads whatever its latches hold
      run_active       = 1'b0;
      start            = 1'b0;
      decision_early   = $urandom % 2;
      decision_overrun = ($urandom % 4) == 0;
    end else if (count_lost) begin
      // the divider has lost its count and holds sel_ref low, so refmux waits for a J that never comes
      run_active       = 1'b0;
      start            = 1'b0;
      decision_early   = $urandom % 2;
      decision_overrun = 1'b1;
    end else if (run_active && (!run_loaded || ref_time_ps < last_high_end_ps)) begin
      // the run is still going, so the edge is lost and flagged and early means nothing
      start            = 1'b0;
      decision_early   = $urandom % 2;
      decision_overrun = 1'b1;
    end else if (run_active) begin
      decision_early   = run_end_ps < ref_time_ps - offset_ps;
      decision_overrun = 1'b0;
    end else begin
      // the first edge after a restart judges no run
      decision_early   = stale_early;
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
        ckref = 1'b1;
        reference_edge();
        wait_until_ps(ref_time_ps + 300.0);
        clk_ctl = 1'b1;
        wait_until_ps(ref_time_ps + 500.0);
        early   = scripted ? script_early : decision_early;
        overrun = scripted ? script_overrun : decision_overrun;
        wait_until_ps(ref_time_ps + ref_period_ps / 2.0);
        ckref = 1'b0;
        wait_until_ps(ref_time_ps + ref_period_ps / 2.0 + 300.0);
        clk_ctl = 1'b0;
      end
      ref_time_ps += ref_period_ps;
    end
  end

  // Line register load in cycle 2, which fixes the run length
  always @(run_started) begin
    real start_ps, length_ps, last_ps, first_ps;
    int  new_band, new_c, new_n, span, c12, live_r, live_c, expected_n, rule_run;
    bit  new_eps12, tracking;
    start_ps = run_start_ps;
    c12 = line_c + line_eps12;
    first_ps = drift * cycle_table[line_band][c12];
    wait_until_ps(start_ps + 1.5 * first_ps);
    if (run_active && run_start_ps == start_ps) begin
      if ((^{band, selg, seln, n, eps12}) === 1'bx)
        fail("unknown code at the load");
      new_band  = band;
      new_c     = 16 * selg + seln;
      new_n     = n;
      new_eps12 = eps12;
      span      = run_m - 2;
      if (new_n > span)
        fail($sformatf("n %0d above m-2 at m %0d", new_n, run_m));

      length_ps = 2.0 * first_ps;
      for (int k = 3; k <= run_m; k++)
        length_ps += drift * cycle_table[new_band][new_c + (k > run_m - new_n ? 1 : 0)];
      last_ps          = drift * cycle_table[new_band][new_c + (new_n > 0 ? 1 : 0)];
      run_end_ps       = start_ps + length_ps;
      last_high_end_ps = run_end_ps - last_ps / 2.0;

      run_steps_before = run_steps;
      run_steps        = 2 * c12 + span * new_c + new_n;
      runs_counted++;

      // The eps12 rule, wherever cycles 1 and 2 ran on the controller's previous tracking code
      tracking = ctrl.live_phase == TRACK && !ctrl.open_loop && !ctrl.bypass;
      if (tracking && line_fresh && new_band == line_band) begin
        live_c = ctrl.live_code;
        live_r = ctrl.live_remainder;
        rule_run = run_m * live_c + live_r;
        rule_checks++;
        expected_n = live_r - 2 * (c12 - live_c);
        if (expected_n < 0)
          expected_n = 0;
        if (expected_n > span)
          expected_n = span;
        if (live_c != new_c || new_n != expected_n || new_eps12 != (live_r >= run_m / 2)) begin
          fail($sformatf("R %0d after c12 %0d: code %0d n %0d eps12 %0d", rule_run, c12, new_c, new_n, new_eps12));
        end
        if (run_steps != rule_run && !ctrl.live_whole && !ctrl.whole_last)
          step_errors++;
      end

      line_band  = new_band;
      line_c     = new_c;
      line_eps12 = new_eps12;
      line_fresh = tracking;
      run_loaded = 1'b1;
      loaded_band.push_back(new_band);
      loaded_code.push_back(new_c);
    end
  end

  // Oscillator release only while the reference is low, ahead of its next edge
  always @(posedge osc_rst_n or posedge div_preset_n) begin
    real next_edge_ps;
    next_edge_ps = ref_time_ps;
    if (next_edge_ps <= $realtime * 1000.0)
      next_edge_ps += ref_period_ps;
    if (rst_n && (ckref !== 1'b0 || next_edge_ps - $realtime * 1000.0 < 1000.0))
      fail($sformatf("oscillator released while the reference is high or about to rise (ckref %b, next edge in %.1f ps)",
                     ckref, next_edge_ps - $realtime * 1000.0));
  end

  // Start preset, a deposit that starts tracking at run length run0 after a run on code c0
  // (c0 is R/m or one above it), made between two clk_ctl edges. The first decision is ignored.
  task automatic preset(input int m_index, input int band_index, input int run0, input int c0);
    int m, c, r, e;
    m = m_of(2'(m_index));
    c = run0 / m;
    r = run0 % m;
    e = c0 - c;
    if (e < 0 || e > 1)
      $fatal(1, "preset: code %0d cannot precede run length %0d", c0, run0);

    rst_n = 1'b0;
    #0.1;
    rst_n = 1'b1;
    ctrl.reset_sync     = 2'b11;
    ctrl.reset_hold     = 1'b0;
    ctrl.restart_rise   = 1'b0;
    ctrl.restart_fall   = 1'b0;
    ctrl.bypass_fall    = 1'b0;
    ctrl.m_sel          = 2'(m_index);
    ctrl.skip           = 1'b1;
    ctrl.decided        = 1'b0;
    ctrl.up_phase       = 2'(TRACK);
    ctrl.up_band        = 2'(band_index);
    ctrl.up_code        = 9'(c);
    ctrl.up_remainder   = 4'(r);
    ctrl.up_eps12       = 1'(e);
    ctrl.down_phase     = 2'(TRACK);
    ctrl.down_band      = 2'(band_index);
    ctrl.down_code      = 9'(c);
    ctrl.down_remainder = 4'(r);
    ctrl.down_eps12     = 1'(e);

    // the lines hold c0 and there is no run to judge yet
    line_band    = band_index;
    line_c       = c0;
    line_eps12   = 1'b0;
    line_fresh   = 1'b0;
    run_active   = 1'b0;
    stale_early  = 1'b1;
    runs_counted = 0;
  endtask

  task automatic preset_at(input int m_index, input real period_ps, input int codes_away);
    int m, run0;
    m = m_of(2'(m_index));
    set_period(period_ps);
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

  function automatic int code_now();
    return 16 * selg + seln;
  endfunction

  // Edges and lock
  int edge_count = 0;
  always @(posedge clk_ctl) edge_count++;

  // cycles until the lock flag is up, counted from the next clk_ctl edge, or -1 if it never rose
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

  function automatic int status_state(input logic [15:0] value);
    return value[8:6];
  endfunction

  // Lock from a distance
  task automatic lock_case(input int m_index, input int codes_away, input int limit);
    int m, lock_run, cycles;
    string side;
    m = m_of(2'(m_index));
    side = codes_away < 0 ? "short" : "long";
    begin_case($sformatf("lock_m%0d_%0d_codes_%s", m, codes_away < 0 ? -codes_away : codes_away, side));
    build_table(0.0, 1);
    preset_at(m_index, 20000.0, codes_away);
    lock_run = lock_point(m, 20000.0);
    wait_lock(limit, cycles);
    if (cycles < 0)
      fail($sformatf("no lock within %0d reference cycles", limit));
    else
      hold_lock(40, lock_run);
    check_code_readback();
    if (cal_error !== 1'b0)
      fail("cal_error set");
    end_case($sformatf("(code %0d, lock after %0d reference cycles)", code_now(), cycles));
  endtask

  // Every lock point across two carries of C, unequal steps, one fine code away
  task automatic sweep_case(input int m_index, input real spread);
    int m, first, cycles, slowest, missed, points;
    m = m_of(2'(m_index));
    begin_case($sformatf("lock_points_m%0d", m));
    build_table(spread, 7 + m);
    first = lock_point(m, 20000.0) - m - m / 2;
    slowest = 0;
    missed = 0;
    points = 2 * m + 2;
    step_errors = 0;
    rule_checks = 0;
    for (int point = first; point < first + points; point++) begin
      preset_at(m_index, period_for(m, point), (point % 2 == 0) ? 1 : -1);
      if (lock_point(m, ref_period_ps) != point)
        fail("bench lock point");
      wait_lock(40, cycles);
      if (cycles < 0) begin
        missed++;
        fail($sformatf("lock point %0d: no lock within 40 reference cycles", point));
      end else begin
        hold_lock(24, point);
        if (cycles > slowest)
          slowest = cycles;
      end
    end
    if (step_errors > 0)
      fail($sformatf("%0d runs off their run length", step_errors));
    if (rule_checks < 30 * points)
      fail($sformatf("only %0d runs checked against the eps12 rule", rule_checks));
    end_case($sformatf("(%0d lock points, steps within %.2f of nominal, %0d missed, slowest %0d reference cycles, %0d runs held to the eps12 rule)",
                       points, spread, missed, slowest, rule_checks));
  endtask

  // The lock point at m = 8 that the first cut never held, R = 1608 with steps of 0.88 and 1.16 of
  // nominal on either side of code 201
  task automatic first_cut_case;
    int cycles, lock_run;
    real shift;
    begin_case("lock_point_1608_m8");
    build_table(0.0, 1);
    shift = 0.12 * 3.0;
    for (int c = 201; c <= 512; c++)
      cycle_table[0][c] -= shift;
    for (int c = 202; c <= 512; c++)
      cycle_table[0][c] += 0.16 * 3.0 + shift;
    lock_run = 1608;
    set_period(period_for(8, lock_run));
    if (lock_point(8, ref_period_ps) != lock_run)
      fail("bench lock point");
    for (int away = -1; away <= 1; away += 2) begin
      @(negedge clk_ctl);
      preset(0, 0, lock_run + 8 * away, (lock_run + 8 * away) / 8);
      wait_lock(40, cycles);
      if (cycles < 0)
        fail($sformatf("no lock from %0d", lock_run + 8 * away));
      else
        hold_lock(24, lock_run);
    end
    end_case();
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

  // code of the candidate that a decision would pick, as registered on the last edge
  function automatic int candidate_code(input bit up);
    return up ? ctrl.up_code : ctrl.down_code;
  endfunction

  function automatic int candidate_band(input bit up);
    return up ? ctrl.up_band : ctrl.down_band;
  endfunction

  task automatic expect_candidates(input int band_up, input int code_up, input int band_down, input int code_down,
                                   input string where);
    if (candidate_band(1) != band_up || candidate_code(1) != code_up ||
        candidate_band(0) != band_down || candidate_code(0) != code_down)
      fail($sformatf("%s: candidates band %0d code %0d / band %0d code %0d, wanted %0d %0d / %0d %0d", where,
                     candidate_band(1), candidate_code(1), candidate_band(0), candidate_code(0),
                     band_up, code_up, band_down, code_down));
  endtask

  task automatic lock_flag_case;
    bit value;
    begin_case("lock_flag");
    build_table(0.0, 1);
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

    // an overrun drops lock and clears the count, and the decision after it does not count
    value = 1'b0;
    for (int k = 1; k <= 8; k++) begin
      step(value);
      value = !value;
    end
    expect_lock(1'b1, "eight alternating decisions");
    step(1'b0, 1'b1);
    expect_lock(1'b0, "an overrun");
    step(1'b1);
    value = 1'b1;
    for (int k = 1; k <= 8; k++) begin
      step(value);
      expect_lock(k == 8, $sformatf("%0d alternating decisions after an overrun", k));
      value = !value;
    end
    scripted = 1'b0;
    end_case();
  endtask

  // Each decision moves R by one on the run that starts at the same edge, with n and eps12 from the
  // eps12 rule, up across two carries of C and back down across them. Two decisions in a row at
  // most keep the whole-code steps out of this case.
  task automatic run_length_case(input int m_index);
    int m, run0, expected, up_steps, down_steps, c, r, want_n, c12, count;
    bit value;
    m = m_of(2'(m_index));
    begin_case($sformatf("eps12_rule_m%0d", m));
    build_table(0.0, 1);
    set_period(30000.0);
    run0 = 200 * m + 1;
    @(negedge clk_ctl);
    preset(m_index, 0, run0, 200);
    scripted = 1'b1;
    script_early = 1'b1;
    script_overrun = 1'b0;

    // the first decision after the start is ignored
    @(negedge clk_ctl);
    if (run_steps != run0)
      fail($sformatf("first run %0d, wanted %0d", run_steps, run0));

    expected = run0;
    count = 3 * (2 * m + 2);
    for (int k = 0; k < 2 * count; k++) begin
      value = (k < count) ? (k % 3 != 2) : (k % 3 == 0);
      script_early = value;
      @(posedge clk_ctl);

      // both candidates are there, and early picks one on the spot
      c12 = line_c + line_eps12;
      #0.3 early = 1'b1;
      #0.1 up_steps = 2 * c12 + (m - 2) * code_now() + n;
      early = 1'b0;
      #0.1 down_steps = 2 * c12 + (m - 2) * code_now() + n;
      early = value;
      if (ctrl.up_whole && ctrl.down_whole)
        fail("both candidates are whole-code steps");
      else if (!ctrl.up_whole && !ctrl.down_whole && up_steps != down_steps + 2)
        fail($sformatf("candidates %0d and %0d are not two steps apart", up_steps, down_steps));
      else if (ctrl.up_whole != (k % 3 == 2 && k < count) || ctrl.down_whole != (k % 3 == 0 && k > count))
        fail("whole-code step not set up after two identical decisions");

      expected += value ? 1 : -1;
      #0.1;
      c = expected / m;
      r = expected % m;
      want_n = r - 2 * (c12 - c);
      if (code_now() != c || n != want_n || eps12 != (r >= m / 2))
        fail($sformatf("R %0d after c12 %0d: code %0d n %0d eps12 %0d, wanted %0d %0d %0d", expected, c12,
                       code_now(), n, eps12, c, want_n, r >= m / 2));
      @(negedge clk_ctl);
      if (run_steps != expected)
        fail($sformatf("run %0d, wanted %0d", run_steps, expected));
    end
    scripted = 1'b0;
    end_case($sformatf("(R from %0d to %0d and back)", run0, run0 + count / 3));
  endtask

  // The third identical decision steps R by m, a turn after whole-code steps stops them,
  // 2m identical decisions bring them back, and in lock they never act.
  task automatic whole_code_case;
    int m, run0, after, same_count;
    bit value;
    m = 8;
    begin_case("whole_code_steps");
    build_table(0.0, 1);
    set_period(20000.0);
    run0 = 200 * m + 2;
    @(negedge clk_ctl);
    preset(0, 0, run0, 200);
    scripted = 1'b1;
    script_early = 1'b1;
    script_overrun = 1'b0;
    cycles_of(2);

    // early, early, then whole codes up
    step(1'b1);
    step(1'b1);
    if (!ctrl.up_whole || ctrl.down_whole)
      fail("third early decision is not set up as a whole-code step");
    after = ctrl.up_code * m + ctrl.up_remainder;
    if (after != run0 + 2 + m)
      fail($sformatf("early candidate %0d, wanted a whole code above %0d", after, run0 + 2));
    step(1'b1);
    step(1'b1);

    // the turn steps one, and single steps follow until 2m identical decisions
    step(1'b0);
    same_count = 1;
    while (same_count < 2 * m - 1) begin
      if (ctrl.down_whole)
        fail($sformatf("whole-code step after a turn, %0d identical decisions", same_count));
      step(1'b0);
      same_count++;
    end
    if (!ctrl.down_whole)
      fail("no whole-code step at the 2m-th identical decision");
    step(1'b0);

    // in lock the third identical decision steps one
    value = 1'b1;
    for (int k = 1; k <= 8; k++) begin
      step(value);
      value = !value;
    end
    expect_lock(1'b1, "eight alternating decisions");
    step(value);
    step(value);
    if (ctrl.up_whole || ctrl.down_whole)
      fail("whole-code step set up while locked");
    step(value);
    expect_lock(1'b0, "three identical decisions");
    if (!(value ? ctrl.up_whole : ctrl.down_whole))
      fail("no whole-code step on the fourth identical decision after lock");
    scripted = 1'b0;
    end_case();
  endtask

  // Relock from four fine codes below lock, as in the relock run
  task automatic relock_case(input int m_index, input int low, input int high);
    int m, lock_run, cycles;
    m = m_of(2'(m_index));
    begin_case($sformatf("relock_m%0d_4_codes", m));
    build_table(0.0, 1);
    preset_at(m_index, 20000.0, -4);
    lock_run = lock_point(m, 20000.0);
    wait_lock(100, cycles);
    if (cycles < 0)
      fail("no lock");
    else
      hold_lock(20, lock_run);
    if (cycles < low || cycles > high)
      fail($sformatf("lock after %0d reference cycles, not %0d to %0d", cycles, low, high));
    end_case($sformatf("(lock after %0d reference cycles)", cycles));
  endtask

  // Restart and scripted search
  // After the restart write the oscillator is held from that edge to the falling edge, and the two
  // decisions that follow are ignored, so they are scripted late here and must not end step 1.
  task automatic scripted_restart();
    script_early = 1'b0;
    script_overrun = 1'b0;
    apb_write(ADDR_CTRL, {11'd0, 1'b1, 2'b00, msel});
    #0.5;
    if ({band, selg, seln, n, eps12} !== 16'd0)
      fail("search does not start at band 0, C = 0");
    step(1'b0);
    step(1'b0);
  endtask

  task automatic search_sequence_case;
    int want;
    logic [15:0] value;
    begin_case("search_sequence");
    build_table(0.0, 1);
    preset_at(1, 20000.0, 0);
    scripted = 1'b1;
    cycles_of(3);
    scripted_restart();

    // coarse steps of selg while early, then selg back one and seln from 8
    expect_candidates(0, 16, 0, 8, "coarse at selg 0");
    for (int k = 1; k <= 5; k++) begin
      step(1'b1);
      expect_candidates(0, 16 * (k + 1), 0, 16 * (k - 1) + 8, $sformatf("coarse at selg %0d", k));
    end
    apb_read(ADDR_STATUS, value);
    if (status_state(value) != STATE_COARSE)
      fail($sformatf("STATUS %h in the coarse search", value));
    // The read's three edges took three more early decisions, and the decision in flight now
    // is early as well.
    expect_candidates(0, 9 * 16, 0, 7 * 16 + 8, "coarse at selg 8");
    @(posedge clk_ctl);
    #0.1;
    expect_candidates(0, 10 * 16, 0, 8 * 16 + 8, "coarse at selg 9");

    // late at selg 9, then a binary search of seln from 8*16 + 8
    step(1'b0);
    expect_candidates(0, 8 * 16 + 12, 0, 8 * 16 + 4, "first trial");
    step(1'b1);
    expect_candidates(0, 8 * 16 + 14, 0, 8 * 16 + 10, "second trial");
    step(1'b0);
    expect_candidates(0, 8 * 16 + 11, 0, 8 * 16 + 9, "third trial");
    step(1'b1);
    if (ctrl.up_phase != TRACK || ctrl.down_phase != TRACK)
      fail("the fourth trial does not end the search");
    expect_candidates(0, 8 * 16 + 11, 0, 8 * 16 + 10, "fourth trial");
    step(1'b0);

    // 8*16 + 10 = 138 lies inside the window, so tracking starts there at R = 138m
    expect_candidates(0, 138, 0, 137, "first tracking step");
    if (cal_error !== 1'b0)
      fail("cal_error set");
    scripted = 1'b0;
    end_case();
  endtask

  // Past selg 28 the band steps up and selg restarts at 3. A code found under C_LO in band 1 moves the
  // search down to band 0 once, and it then comes back up and stays.
  task automatic band_step_case;
    begin_case("search_band_step");
    build_table(0.0, 1);
    preset_at(1, 20000.0, 0);
    scripted = 1'b1;
    cycles_of(3);
    scripted_restart();
    for (int k = 1; k <= 28; k++)
      step(1'b1);
    expect_candidates(1, 48, 0, 27 * 16 + 8, "coarse at selg 28");
    step(1'b1);
    expect_candidates(1, 64, 1, 2 * 16 + 8, "coarse at band 1, selg 3");
    step(1'b0);
    repeat (4) step(1'b1);

    // 2*16 + 15 = 47 is under C_LO in band 1
    expect_candidates(0, 16, 0, 8, "after the move down");
    if (ctrl.up_moved != 2'd2)
      fail("no move down");
    for (int k = 1; k <= 29; k++)
      step(1'b1);
    expect_candidates(1, 64, 1, 2 * 16 + 8, "band 1 again");
    step(1'b0);
    repeat (4) step(1'b1);
    if (ctrl.up_phase != TRACK)
      fail("the search did not settle in band 1");
    expect_candidates(1, 47, 1, 46, "tracking in band 1");
    if (cal_error !== 1'b0)
      fail("cal_error set");
    scripted = 1'b0;
    end_case();
  endtask

  // A code found above C_HI moves the search up one band, from C = 0 there
  task automatic window_move_case;
    begin_case("search_window_move");
    build_table(0.0, 1);
    preset_at(1, 20000.0, 0);
    scripted = 1'b1;
    cycles_of(3);
    scripted_restart();
    for (int k = 1; k <= 20; k++)
      step(1'b1);
    step(1'b0);
    repeat (4) step(1'b1);
    // 19*16 + 15 = 319 is over C_HI
    expect_candidates(1, 16, 1, 8, "after the move up");
    if (ctrl.up_moved != 2'd1)
      fail("no move up");
    for (int k = 1; k <= 10; k++)
      step(1'b1);
    step(1'b0);
    repeat (4) step(1'b0);
    if (ctrl.up_phase != TRACK)
      fail("the search did not settle in band 1");
    expect_candidates(1, 144, 1, 143, "tracking in band 1");
    scripted = 1'b0;
    end_case();
  endtask

  // Closed-loop search from reset at each m. At m = 8 the code found in band 0 lies above C_HI, so
  // the search moves to band 1, and at 24 ns it steps the band past selg 28.
  task automatic reset_start_case(input int m_index, input real period_ps, input int want_band);
    int m, lock_run, cycles;
    logic [15:0] value;
    m = m_of(2'(m_index));
    begin_case($sformatf("search_from_reset_m%0d_%0dns", m, int'(period_ps / 1000.0)));
    build_table(0.0, 1);
    set_period(period_ps);
    @(negedge clk_ctl);
    rst_n = 1'b0;
    #0.1;
    if (osc_rst_n !== 1'b0 || div_preset_n !== 1'b0 || {band, selg, seln, n, eps12} !== 16'd0)
      fail("reset did not hold the oscillator at code 0");
    #5 rst_n = 1'b1;
    if (m_index != 0)
      apb_write(ADDR_CTRL, 16'(m_index));
    if (msel !== 2'(m_index))
      fail("m not set");
    loaded_band.delete();
    loaded_code.delete();
    lock_run = lock_point(m, period_ps, want_band);
    wait_lock(200, cycles);
    if (cycles < 0)
      fail("no lock");
    else
      hold_lock(20, lock_run);
    if (band != 2'(want_band))
      fail($sformatf("locked in band %0d", band));
    if (code_now() < C_LO && want_band != 0 || code_now() > C_HI)
      fail($sformatf("lock code %0d outside the window", code_now()));
    if (loaded_code.size() < 2 || loaded_band[0] != 0 || loaded_code[0] != 0 || loaded_code[1] != 16)
      fail($sformatf("the search did not climb from band 0, C = 0: first codes %0d %0d", loaded_code[0],
                     loaded_code[1]));
    apb_read(ADDR_STATUS, value);
    if (status_state(value) != STATE_TRACK || value[1:0] !== 2'b01)
      fail($sformatf("STATUS %h", value));
    end_case($sformatf("(band %0d code %0d, lock after %0d reference cycles)", band, code_now(), cycles));
  endtask

  // Reference twice too fast at m = 12, with overruns and no false lock
  task automatic too_fast_case;
    int lock_run, cycles, lock_rises;
    logic [15:0] value;
    begin_case("reference_too_fast");
    build_table(0.0, 1);
    preset_at(2, 20000.0, 0);
    lock_run = lock_point(12, 20000.0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before the step");
    set_period(10000.0);
    lock_rises = 0;
    for (int k = 0; k < 600; k++) begin
      @(posedge clk_ctl);
      #0.1;
      if (k > 6 && lock !== 1'b0)
        lock_rises++;
    end
    if (lock_rises > 0)
      fail($sformatf("lock up for %0d cycles with overruns", lock_rises));
    if (cal_error !== 1'b1 || {band, selg, seln} !== 11'd0)
      fail($sformatf("cal_error %b at code %0d", cal_error, code_now()));
    apb_read(ADDR_STATUS, value);
    if (value[TOO_FAST] !== 1'b1)
      fail($sformatf("STATUS %h has no too-fast cause", value));

    // the same from reset, where the search ends at C = 0 with the cause set
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    apb_write(ADDR_CTRL, 16'h0002);
    cycles_of(80);
    apb_read(ADDR_STATUS, value);
    if (value[TOO_FAST] !== 1'b1 || value[LOCK] !== 1'b0 || cal_error !== 1'b1)
      fail($sformatf("STATUS %h after a search against a reference twice too fast", value));
    end_case($sformatf("(STATUS %h)", value));
  endtask

  // A reference too slow for band 3 at selg 28, and a code that runs into 511 while tracking
  task automatic too_slow_case;
    logic [15:0] value;
    int cycles;
    begin_case("reference_too_slow");
    build_table(0.0, 1);
    set_period(80000.0);
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    wait_lock(200, cycles);
    if (cycles >= 0)
      fail("lock with a reference out of reach");
    apb_read(ADDR_STATUS, value);
    if (value[TOO_SLOW] !== 1'b1 || cal_error !== 1'b1 || band !== 2'd3 || selg !== 5'd31)
      fail($sformatf("STATUS %h at band %0d selg %0d", value, band, selg));

    set_period(40000.0);
    @(negedge clk_ctl);
    preset(0, 0, 8 * 500 + 2, 500);
    wait_lock(200, cycles);
    if (cycles >= 0)
      fail("lock with the code at its end");
    if (cal_error !== 1'b1 || code_now() !== 511 || n !== 4'd5)
      fail($sformatf("cal_error %b at code %0d n %0d", cal_error, code_now(), n));
    apb_read(ADDR_STATUS, value);
    if (value[CODE_HIGH] !== 1'b1 || value[CODE_LOW] !== 1'b0 || value[TOO_SLOW] !== 1'b0)
      fail($sformatf("STATUS %h", value));
    end_case($sformatf("(STATUS %h)", value));
  endtask

  // Open loop holds CODE_SET, and a release from 10 % long relocks without a false lock.
  // CODE_SET asks for n = 12, which the controller holds at m-2.
  task automatic open_loop_case;
    int lock_run, long_c, cycles, false_locks, m;
    logic [15:0] value;
    begin_case("open_loop");
    build_table(0.0, 1);
    m = 10;
    preset_at(1, 20000.0, 0);
    lock_run = lock_point(m, 20000.0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before open loop");

    long_c = int'((22000.0 / m - cycle_table[0][0]) / 3.0);
    apb_write(ADDR_CODE_SET, code_word(0, long_c, 12));
    apb_write(ADDR_CTRL, 16'h0005);
    cycles_of(2);
    if ({band, selg, seln, n} !== code_word(0, long_c, 8) || eps12 !== 1'b0)
      fail("code is not CODE_SET");
    cycles_of(30);
    if ({band, selg, seln, n} !== code_word(0, long_c, 8))
      fail("code moved in open loop");
    if (lock !== 1'b0)
      fail("lock kept in open loop with overruns");
    apb_read(ADDR_STATUS, value);
    if (status_state(value) != STATE_OPEN)
      fail($sformatf("STATUS %h", value));
    check_code_readback();

    apb_write(ADDR_CTRL, 16'h0001);
    false_locks = 0;
    cycles = -1;
    for (int k = 0; k < 600 && cycles < 0; k++) begin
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
    if (cal_error !== 1'b0)
      fail("cal_error set");
    end_case($sformatf("(relock %0d reference cycles after the release from code %0d)", cycles, long_c));
  endtask

  // A long bypass holds the code and cal_error with lock at 0, and its release searches again
  task automatic bypass_case;
    int lock_run, cycles;
    logic [15:0] held;
    logic [15:0] value;
    begin_case("bypass");
    build_table(0.0, 1);
    preset_at(1, 20000.0, 0);
    lock_run = lock_point(10, 20000.0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before bypass");

    apb_write(ADDR_CTRL, 16'h0009);
    #0.5;
    held = {band, selg, seln, n, eps12};
    @(negedge clk_ctl);
    #0.1;
    if (div_preset_n !== 1'b0 || osc_rst_n !== 1'b1)
      fail("divider not held, or oscillator cleared");
    for (int k = 0; k < 300; k++) begin
      @(posedge clk_ctl);
      #0.6;
      if ({band, selg, seln, n, eps12} !== held || lock !== 1'b0 || cal_error !== 1'b0 || div_preset_n !== 1'b0)
        fail("code or cal_error moved, or lock up, in bypass");
    end
    apb_read(ADDR_STATUS, value);
    if (status_state(value) != STATE_BYPASS)
      fail($sformatf("STATUS %h", value));

    // the release restarts the oscillator and searches from band 0
    loaded_code.delete();
    apb_write(ADDR_CTRL, 16'h0001);
    if (osc_rst_n !== 1'b0 || div_preset_n !== 1'b0 || {band, selg, seln} !== 11'd0)
      fail("release of bypass did not restart at band 0, C = 0");
    @(negedge clk_ctl);
    #0.1;
    if (osc_rst_n !== 1'b1 || div_preset_n !== 1'b1)
      fail("oscillator not released on the falling edge");
    wait_lock(100, cycles);
    if (cycles < 0)
      fail("no lock after bypass");
    else
      hold_lock(20, lock_run);
    if (loaded_code.size() < 1 || loaded_code[0] != 0)
      fail("first run after bypass not at C = 0");
    end_case($sformatf("(lock %0d reference cycles after the release)", cycles));
  endtask

  // Restart and a change of m
  task automatic restart_case;
    int cycles, lock_run;
    begin_case("restart_and_m");
    build_table(0.0, 1);
    preset_at(1, 20000.0, 0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before the restart");
    apb_write(ADDR_CTRL, 16'h0011);
    if (osc_rst_n !== 1'b0 || div_preset_n !== 1'b0 || {band, selg, seln, n} !== 15'd0)
      fail("restart did not hold the oscillator at code 0");
    if (lock !== 1'b0)
      fail("restart did not clear lock");
    wait_lock(100, cycles);
    if (cycles < 0)
      fail("no lock after the restart");

    // a new m while locked restarts, clears cal_error and searches again
    set_period(40000.0);
    @(negedge clk_ctl);
    preset(1, 0, 10 * 480 + 2, 480);
    cycles_of(200);
    if (cal_error !== 1'b1)
      fail("no cal_error to clear");
    set_period(20000.0);
    apb_write(ADDR_CTRL, 16'h0002);
    if (osc_rst_n !== 1'b0 || msel !== 2'd2 || cal_error !== 1'b0 || lock !== 1'b0)
      fail($sformatf("a new m did not restart: osc_rst_n %b msel %0d cal_error %b lock %b", osc_rst_n, msel,
                     cal_error, lock));
    lock_run = lock_point(12, 20000.0);
    wait_lock(100, cycles);
    if (cycles < 0)
      fail("no lock at the new m");
    else
      hold_lock(10, lock_run);
    apb_write(ADDR_CTRL, 16'h0002);
    if (osc_rst_n !== 1'b1 || lock !== 1'b1)
      fail("the same m restarted");
    end_case($sformatf("(lock %0d reference cycles after the change of m)", cycles));
  endtask

  // A single overrun in lock reads late, restarts the oscillator within its own reference cycle,
  // clears lock and has the decision after it ignored
  task automatic overrun_case;
    int cycles, code_before, lock_run;
    logic [15:0] value;
    begin_case("overrun_restart");
    build_table(0.0, 1);
    preset_at(1, 20000.0, 0);
    lock_run = lock_point(10, 20000.0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before the overrun");
    scripted = 1'b1;
    script_overrun = 1'b0;
    script_early = 1'b1;
    @(posedge clk_ctl);
    #0.1;
    code_before = ctrl.down_code * 10 + ctrl.down_remainder;

    // early and overrun together read as late, and the oscillator is held at once
    script_early = 1'b1;
    script_overrun = 1'b1;
    #0.3;
    if (ctrl.live_code * 10 + ctrl.live_remainder != code_before)
      fail("an overrun did not select the late candidate");
    if (osc_rst_n !== 1'b0 || div_preset_n !== 1'b0)
      fail("no restart on the overrun");
    script_overrun = 1'b0;
    @(negedge clk_ctl);
    #0.1;
    if (osc_rst_n !== 1'b1 || div_preset_n !== 1'b1)
      fail("oscillator not released on the falling edge");

    // the next edge starts a whole run, and only its own decision is ignored
    @(posedge clk_ctl);
    #0.1;
    if (lock !== 1'b0)
      fail("lock kept after the overrun");
    if (ctrl.up_code != ctrl.down_code || ctrl.up_remainder != ctrl.down_remainder)
      fail("the decision after the overrun is not ignored");
    @(posedge clk_ctl);
    #0.1;
    if (ctrl.up_code * 10 + ctrl.up_remainder == ctrl.down_code * 10 + ctrl.down_remainder)
      fail("decisions still ignored after the restart");
    apb_read(ADDR_STATUS, value);
    if (value[CAL_ERROR] !== 1'b0)
      fail("cal_error after an overrun away from C = 0");
    scripted = 1'b0;
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock after the overrun");
    else
      hold_lock(10, lock_run);
    end_case();
  endtask

  // A stopped reference: lock drops and cal_error rises without a clock. When the reference returns
  // the oscillator is restarted, the two decisions after it are ignored and the loop carries on
  // tracking, and the cause stays until the next search. refdet lets go either just ahead of the
  // first edge or 1 ns after it.
  task automatic lost_reference_case;
    int cycles, lock_run, code_before;
    logic [15:0] value;
    begin_case("lost_reference");
    build_table(0.0, 1);
    preset_at(1, 20000.0, 0);
    lock_run = lock_point(10, 20000.0);
    for (int late_release = 0; late_release < 2; late_release++) begin
      wait_lock(40, cycles);
      if (cycles < 0)
        fail("no lock before the reference stops");
      @(negedge clk_ctl);
      #0.1;
      code_before = ctrl.live_code;
      ref_running = 1'b0;
      #200;
      no_ref = 1'b1;
      #1;
      if (lock !== 1'b0 || cal_error !== 1'b1)
        fail("no_ref did not act at once");
      #300;
      wait_until_ps(ref_time_ps - 100.0);
      if (!late_release)
        no_ref = 1'b0;
      #0.05;
      if (lock !== 1'b0)
        fail("lock back up with the reference");
      ref_running = 1'b1;
      if (late_release)
        fork
          #1.05 no_ref = 1'b0;
        join_none
      @(posedge clk_ctl);
      #0.1;
      if (osc_rst_n !== 1'b0 || ctrl.up_code != ctrl.down_code || ctrl.up_remainder != ctrl.down_remainder)
        fail("no restart on the return, or its decision counted");
      if (ctrl.up_code != code_before && ctrl.up_code != code_before + 1)
        fail($sformatf("code %0d after the return, %0d before", ctrl.up_code, code_before));
      @(posedge clk_ctl);
      #0.1;
      if (ctrl.up_code != ctrl.down_code || ctrl.up_remainder != ctrl.down_remainder)
        fail("second decision after the return counted");
      cycles_of(1);
      if (lock !== 1'b0)
        fail("lock up before eight new alternations");
      wait_lock(40, cycles);
      if (cycles < 0)
        fail("no lock after the reference returned");
      else
        hold_lock(10, lock_run);
      if (cal_error !== 1'b1)
        fail("cal_error not kept");
      apb_read(ADDR_STATUS, value);
      if (value[LOST] !== 1'b1)
        fail($sformatf("STATUS %h has no lost reference", value));
    end
    apb_write(ADDR_CTRL, 16'h0011);
    if (cal_error !== 1'b0)
      fail("restart did not clear the lost reference");
    end_case($sformatf("(relock %0d reference cycles after the return)", cycles + 3));
  endtask

  // A reference that stops for less than refdet's 200 ns while the divider's count leaks away. The
  // first edge after it is an overrun, the restart brings the oscillator back and the loop relocks.
  task automatic lost_count_case;
    int cycles, lock_run;
    logic [15:0] value;
    begin_case("stopped_reference_count_lost");
    build_table(0.0, 1);
    preset_at(1, 20000.0, 0);
    lock_run = lock_point(10, 20000.0);
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock before the reference stops");
    @(negedge clk_ctl);
    ref_running = 1'b0;
    #120;
    count_lost = 1'b1;
    ref_running = 1'b1;
    cycles_of(2);
    if (lock !== 1'b0)
      fail("lock kept after the overrun");
    wait_lock(40, cycles);
    if (cycles < 0)
      fail("no lock after the restart");
    else
      hold_lock(10, lock_run);
    apb_read(ADDR_STATUS, value);
    if (value[CAL_ERROR] !== 1'b0)
      fail($sformatf("STATUS %h", value));
    end_case($sformatf("(relock %0d reference cycles after the overrun)", cycles + 2));
  endtask

  // Slow drift of every delay, as a part that locks hot and cools or the other way round: tracking
  // follows it inside the band that the search picked, and lock holds.
  task automatic drift_case(input real from_scale, input real to_scale, input int cycles_total);
    int cycles, drops, start_code;
    begin_case($sformatf("drift_%s", from_scale > to_scale ? "hot_to_cold" : "cold_to_hot"));
    build_table(0.0, 1);
    drift = from_scale;
    set_period(20000.0);
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    apb_write(ADDR_CTRL, 16'h0001);
    wait_lock(100, cycles);
    if (cycles < 0)
      fail("no lock before the drift");
    start_code = code_now();
    drops = 0;
    for (int k = 1; k <= cycles_total; k++) begin
      @(posedge clk_ctl);
      drift = from_scale + (to_scale - from_scale) * k / cycles_total;
      #0.1;
      if (lock !== 1'b1)
        drops++;
    end
    if (drops > 0)
      fail($sformatf("lock down for %0d of %0d reference cycles", drops, cycles_total));
    if (cal_error !== 1'b0)
      fail("cal_error set");
    end_case($sformatf("(delays scaled from %.3f to %.3f over %0d reference cycles, code %0d to %0d)",
                       from_scale, to_scale, cycles_total, start_code, code_now()));
    drift = 1.0;
  endtask

  // Reset in the middle of a search
  task automatic reset_in_search_case;
    int cycles, lock_run;
    begin_case("reset_in_search");
    build_table(0.0, 1);
    set_period(20000.0);
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    apb_write(ADDR_CTRL, 16'h0001);
    cycles_of(9);
    if (ctrl.live_phase != COARSE || code_now() == 0)
      fail("not in the coarse search");
    @(negedge clk_ctl);
    #3 rst_n = 1'b0;
    #0.1;
    if (osc_rst_n !== 1'b0 || {band, selg, seln} !== 11'd0 || msel !== 2'd0)
      fail("reset did not act at once");
    #5 rst_n = 1'b1;
    apb_write(ADDR_CTRL, 16'h0001);
    lock_run = lock_point(10, 20000.0);
    wait_lock(100, cycles);
    if (cycles < 0)
      fail("no lock after the reset");
    else
      hold_lock(10, lock_run);
    end_case($sformatf("(lock %0d reference cycles after the write of m)", cycles));
  endtask

  int seed = 1;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));
    build_table(0.0, 1);
    line_band = 0;
    line_c = 0;
    line_eps12 = 0;

    // first reset, before any clock
    #0.2 rst_n = 1'b0;
    #0.2 rst_n = 1'b1;

    lock_case(0, 1, 30);
    lock_case(1, 1, 30);
    lock_case(2, 1, 30);
    lock_case(0, -20, 60);
    lock_case(1, 20, 60);
    lock_case(2, -20, 60);
    sweep_case(0, 0.5);
    sweep_case(1, 0.5);
    sweep_case(2, 0.5);
    first_cut_case();
    run_length_case(0);
    run_length_case(1);
    run_length_case(2);
    lock_flag_case();
    whole_code_case();
    relock_case(0, 14, 28);
    relock_case(1, 14, 28);
    relock_case(2, 14, 28);
    search_sequence_case();
    band_step_case();
    window_move_case();
    reset_start_case(0, 20000.0, 1);
    reset_start_case(1, 20000.0, 0);
    reset_start_case(2, 20000.0, 0);
    reset_start_case(0, 24000.0, 1);
    too_fast_case();
    too_slow_case();
    open_loop_case();
    bypass_case();
    restart_case();
    overrun_case();
    lost_reference_case();
    lost_count_case();
    drift_case(1.0, 1.0 / 1.15, 20000);
    drift_case(1.0 / 1.15, 1.0, 20000);
    reset_in_search_case();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule

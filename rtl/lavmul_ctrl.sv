`timescale 1ns / 1ps

// Loop controller of lavmul, clocked by clk_ctl once a reference cycle.
// After a restart we search from band 0, C = 0, stepping selg while bbpd reads early and then
// setting seln by a binary search, and from then on we track the run length R = m*C + r one
// period step a decision, or a whole code when the decisions keep their sign.
// Every clk_ctl edge registers the two outcomes of the decision that bbpd captures on that same
// edge, and that decision picks one straight through to the code outputs.
module lavmul_ctrl #(
  parameter int C_LO = 100,
  parameter int C_HI = 300
) (
  input  logic        clk_ctl,
  input  logic        rst_n,
  input  logic        early,
  input  logic        overrun,
  input  logic        no_ref,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic [1:0]  band,
  output logic [4:0]  selg,
  output logic [3:0]  seln,
  output logic [3:0]  n,
  output logic        eps12,
  output logic [1:0]  msel,
  output logic        osc_rst_n,
  output logic        div_preset_n,
  output logic        lock,
  output logic        cal_error
);

  localparam logic [1:0] COARSE = 2'd0, TRACK = 2'd2;

  localparam logic [1:0] ADDR_CTRL     = 2'd0;
  localparam logic [1:0] ADDR_CODE_SET = 2'd1;
  localparam logic [1:0] ADDR_CODE     = 2'd2;
  localparam logic [1:0] ADDR_STATUS   = 2'd3;

  // Reset release on a clk_ctl edge
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Register port
  logic [1:0] reg_index;
  logic       write_ctrl, write_code_set;
  logic [1:0] m_sel, m_sel_written;
  logic       open_loop, bypass;
  logic       open_loop_next, bypass_next;
  logic [1:0] set_band;
  logic [8:0] set_code;
  logic [3:0] set_n;

  assign pready         = 1'b1;
  assign reg_index      = paddr[3:2];
  assign write_ctrl     = psel & penable & pwrite & (reg_index == ADDR_CTRL);
  assign write_code_set = psel & penable & pwrite & (reg_index == ADDR_CODE_SET);
  assign m_sel_written  = (pwdata[1:0] == 2'd3) ? 2'd2 : pwdata[1:0];
  assign open_loop_next = write_ctrl ? pwdata[2] : open_loop;
  assign bypass_next    = write_ctrl ? pwdata[3] : bypass;

  always_ff @(posedge clk_ctl or negedge reset_n) begin
    if (!reset_n) begin
      m_sel     <= 2'd0;
      open_loop <= 1'b0;
      bypass    <= 1'b0;
      set_band  <= 2'd0;
      set_code  <= 9'd0;
      set_n     <= 4'd0;
    end else begin
      if (write_ctrl) begin
        m_sel     <= m_sel_written;
        open_loop <= pwdata[2];
        bypass    <= pwdata[3];
      end
      if (write_code_set) begin
        set_band <= pwdata[14:13];
        set_code <= pwdata[12:4];
        set_n    <= pwdata[3:0];
      end
    end
  end

  assign msel = m_sel;

  // m of the next candidates, already the new one on the edge that writes it
  logic [1:0] m_sel_next;
  logic [3:0] m, span;

  assign m_sel_next = write_ctrl ? m_sel_written : m_sel;
  assign m          = 4'd8 + {1'b0, m_sel_next, 1'b0};
  assign span       = m - 4'd2;

  // Candidates for the decision in flight
  logic [1:0] up_phase, up_band, up_trial, up_moved;
  logic [8:0] up_code;
  logic [3:0] up_remainder, up_n;
  logic       up_eps12, up_whole;
  logic [1:0] down_phase, down_band, down_trial, down_moved;
  logic [8:0] down_code;
  logic [3:0] down_remainder, down_n;
  logic       down_eps12, down_whole;

  // Candidate select
  // early arrives from bbpd's capture flop about 200 ps after this clk_ctl edge and steers the
  // code outputs through a 2:1 select. That path is timed from clk_ctl plus the capture delay, and
  // the code must settle within 0.7 ns of clk_ctl at the slow corner, well before line 1 loads it
  // in cycle 2. An overrun reads as late.
  logic       take_up;
  logic [1:0] live_phase, live_band, live_trial, live_moved;
  logic [8:0] live_code;
  logic [3:0] live_remainder, live_n;
  logic       live_eps12, live_whole;

  assign take_up        = early & ~overrun;
  assign live_phase     = take_up ? up_phase     : down_phase;
  assign live_band      = take_up ? up_band      : down_band;
  assign live_code      = take_up ? up_code      : down_code;
  assign live_remainder = take_up ? up_remainder : down_remainder;
  assign live_n         = take_up ? up_n         : down_n;
  assign live_eps12     = take_up ? up_eps12     : down_eps12;
  assign live_trial     = take_up ? up_trial     : down_trial;
  assign live_moved     = take_up ? up_moved     : down_moved;
  assign live_whole     = take_up ? up_whole     : down_whole;

  assign band  = live_band;
  assign selg  = live_code[8:4];
  assign seln  = live_code[3:0];
  assign n     = live_n;
  assign eps12 = live_eps12;

  // Lost reference
  // refdet raises no_ref while clk_ctl is stopped, so no_ref clocks two flags itself. lost is kept
  // for STATUS until the next search, and returned holds lock low until the counts have been
  // cleared after the reference comes back. returned is read on the first clk_ctl edge without a
  // synchroniser, because it can only change 200 ns after the last reference edge, while clk_ctl
  // is stopped.
  logic lost, returned, return_noted, return_now;
  logic cause_clear_n, return_clear_n;

  always_ff @(posedge no_ref or negedge cause_clear_n) begin
    if (!cause_clear_n)
      lost <= 1'b0;
    else
      lost <= 1'b1;
  end

  always_ff @(posedge no_ref or negedge return_clear_n) begin
    if (!return_clear_n)
      returned <= 1'b0;
    else
      returned <= 1'b1;
  end

  assign return_now = returned & ~return_noted;

  // Restarts
  // Leaving bypass, a restart or a new m starts a search. A restart or a new m written while
  // bypass stays set is left to the release of bypass, which restarts anyway. An overrun and the
  // return of the reference restart the oscillator and keep the loop where it was. An overrun is
  // normally cleared within its own reference cycle (overrun_hold below), and only one that came
  // while that path was not armed waits for the next edge like the others.
  logic decided, skip, armed;
  logic counted, search_start, overrun_seen, overrun_late, restart;

  assign search_start = write_ctrl & ~pwdata[3] & (pwdata[4] | (m_sel_written != m_sel) | bypass);
  assign counted      = decided & ~search_start & ~bypass_next & ~return_now;
  assign overrun_seen = counted & overrun & armed;
  assign overrun_late = counted & overrun & ~armed;
  assign restart      = search_start | overrun_late | return_now;

  // returned is cleared one edge after the counts, so that lock cannot flash up in between
  always_ff @(posedge clk_ctl or negedge reset_n) begin
    if (!reset_n) begin
      return_noted   <= 1'b0;
      cause_clear_n  <= 1'b0;
      return_clear_n <= 1'b0;
    end else begin
      return_noted   <= returned;
      cause_clear_n  <= ~search_start;
      return_clear_n <= ~return_noted;
    end
  end

  // Decision history
  // Whole-code steps count identical decisions from the start of tracking, not through the search.
  logic       tracking, entering_track;
  logic       lock_flag, last_early, last_overrun;
  logic       lock_next, last_early_next;
  logic [4:0] same_next;

  assign entering_track = live_phase == TRACK && !tracking;

  lavmul_ctrl_lock history (
    .clk             (clk_ctl),
    .reset_n         (reset_n),
    .clear           (search_start | bypass_next | return_now),
    .fresh           (entering_track),
    .count           (counted),
    .early           (early),
    .overrun         (overrun),
    .lock            (lock_flag),
    .last_early      (last_early),
    .last_overrun    (last_overrun),
    .lock_next       (lock_next),
    .last_early_next (last_early_next),
    .same_next       (same_next)
  );

  // Base of the next candidates
  logic [1:0] base_phase, base_band, base_trial, base_moved;
  logic [8:0] base_code;
  logic [3:0] base_remainder, base_n, set_n_held;
  logic       base_eps12;
  logic       exact, freeze, arm;
  logic [2:0] c12_low;

  assign set_n_held = (set_n > span) ? span : set_n;

  always_comb begin
    base_phase     = live_phase;
    base_band      = live_band;
    base_code      = live_code;
    base_remainder = live_remainder;
    base_n         = (live_n > span) ? span : live_n;
    base_eps12     = live_eps12;
    base_trial     = live_trial;
    base_moved     = live_moved;

    // Bypass holds the code. Open loop runs every cycle at CODE_SET, so R = m*C + n there.
    if (open_loop_next && !bypass_next) begin
      base_phase     = TRACK;
      base_band      = set_band;
      base_code      = set_code;
      base_remainder = set_n_held;
      base_n         = set_n_held;
      base_eps12     = 1'b0;
      base_trial     = 2'd0;
      base_moved     = 2'd0;
    end else if (search_start) begin
      base_phase     = COARSE;
      base_band      = 2'd0;
      base_code      = 9'd0;
      base_remainder = 4'd0;
      base_n         = 4'd0;
      base_eps12     = 1'b0;
      base_trial     = 2'd0;
      base_moved     = 2'd0;
    end
  end

  // The lines hold this run's code and epsilon holds its eps12 for cycles 1 and 2 of the next run.
  assign c12_low = live_code[2:0] + {2'b00, live_eps12};

  // Open loop, bypass and a new search present their base code as it is. Both candidates repeat the
  // code for the decisions that carry no information, two after a register restart or the return
  // of the reference and one after an overrun.
  assign exact  = open_loop_next | bypass_next | search_start;
  assign freeze = restart | skip | overrun_seen;

  // the overrun window opens for a counted decision that follows one without an overrun
  assign arm = ~(freeze | bypass_next) & ~overrun;

  // Whole-code steps
  // The third identical decision in a row steps R by m, except in lock. After a whole-code step
  // the first turn turns them off until lock rises or 2m identical decisions have followed.
  logic whole_enable, whole_enable_next, whole_last;
  logic whole_allowed, whole_up, whole_down;
  logic lock_rises, turned_after_whole;

  assign lock_rises         = lock_next & ~lock_flag;
  assign turned_after_whole = counted & whole_last & (take_up != last_early);

  always_comb begin
    whole_enable_next = whole_enable;
    if (base_phase != TRACK || exact)
      whole_enable_next = 1'b1;
    else if (lock_rises)
      whole_enable_next = 1'b1;
    else if (turned_after_whole)
      whole_enable_next = 1'b0;
    else if (counted && live_whole)
      whole_enable_next = 1'b1;
  end

  assign whole_allowed = base_phase == TRACK && !exact && !freeze && !lock_next && same_next >= 5'd2
                         && (whole_enable_next || same_next >= {m, 1'b0} - 5'd1);
  assign whole_up      = whole_allowed & last_early_next;
  assign whole_down    = whole_allowed & ~last_early_next;

  // Next candidates
  logic [1:0] step_up_phase, step_up_band, step_up_trial, step_up_moved;
  logic [8:0] step_up_code;
  logic [3:0] step_up_remainder, step_up_n;
  logic       step_up_eps12;
  logic [1:0] step_down_phase, step_down_band, step_down_trial, step_down_moved;
  logic [8:0] step_down_code;
  logic [3:0] step_down_remainder, step_down_n;
  logic       step_down_eps12;

  lavmul_ctrl_step #(.C_LO(C_LO), .C_HI(C_HI)) step_up (
    .phase          (base_phase),
    .band           (base_band),
    .code           (base_code),
    .remainder      (base_remainder),
    .trial          (base_trial),
    .moved          (base_moved),
    .c12_low        (c12_low),
    .m              (m),
    .early          (1'b1),
    .whole          (whole_up),
    .hold           (freeze),
    .next_phase     (step_up_phase),
    .next_band      (step_up_band),
    .next_code      (step_up_code),
    .next_remainder (step_up_remainder),
    .next_trial     (step_up_trial),
    .next_moved     (step_up_moved),
    .n              (step_up_n),
    .eps12          (step_up_eps12)
  );

  lavmul_ctrl_step #(.C_LO(C_LO), .C_HI(C_HI)) step_down (
    .phase          (base_phase),
    .band           (base_band),
    .code           (base_code),
    .remainder      (base_remainder),
    .trial          (base_trial),
    .moved          (base_moved),
    .c12_low        (c12_low),
    .m              (m),
    .early          (1'b0),
    .whole          (whole_down),
    .hold           (freeze),
    .next_phase     (step_down_phase),
    .next_band      (step_down_band),
    .next_code      (step_down_code),
    .next_remainder (step_down_remainder),
    .next_trial     (step_down_trial),
    .next_moved     (step_down_moved),
    .n              (step_down_n),
    .eps12          (step_down_eps12)
  );

  // Limits reached by the run in flight
  logic shortest, at_floor, at_ceiling, at_top_band;

  assign shortest    = live_band == 2'd0 && live_code == 9'd0 && live_n == 4'd0;
  assign at_floor    = !exact && base_phase == TRACK && base_code == 9'd0 && base_remainder == 4'd0;
  assign at_ceiling  = !exact && base_phase == TRACK && base_code == 9'd511 && base_remainder == m - 4'd1;
  assign at_top_band = !exact && base_phase == COARSE && base_band == 2'd3 && base_code[8:4] >= 5'd28;

  // Loop state
  logic was_shortest, was_floor, was_ceiling, was_top_band;
  logic too_fast, too_slow, code_low, code_high;

  always_ff @(posedge clk_ctl or negedge reset_n) begin
    if (!reset_n) begin
      up_phase       <= COARSE;
      up_band        <= 2'd0;
      up_code        <= 9'd0;
      up_remainder   <= 4'd0;
      up_n           <= 4'd0;
      up_eps12       <= 1'b0;
      up_trial       <= 2'd0;
      up_moved       <= 2'd0;
      up_whole       <= 1'b0;
      down_phase     <= COARSE;
      down_band      <= 2'd0;
      down_code      <= 9'd0;
      down_remainder <= 4'd0;
      down_n         <= 4'd0;
      down_eps12     <= 1'b0;
      down_trial     <= 2'd0;
      down_moved     <= 2'd0;
      down_whole     <= 1'b0;
      decided        <= 1'b0;
      armed          <= 1'b0;
      tracking       <= 1'b0;
      skip           <= 1'b1;
      whole_enable   <= 1'b1;
      whole_last     <= 1'b0;
      was_shortest   <= 1'b0;
      was_floor      <= 1'b0;
      was_ceiling    <= 1'b0;
      was_top_band   <= 1'b0;
      too_fast       <= 1'b0;
      too_slow       <= 1'b0;
      code_low       <= 1'b0;
      code_high      <= 1'b0;
    end else begin
      if (exact) begin
        up_phase       <= base_phase;
        up_band        <= base_band;
        up_code        <= base_code;
        up_remainder   <= base_remainder;
        up_n           <= base_n;
        up_eps12       <= base_eps12;
        up_trial       <= base_trial;
        up_moved       <= base_moved;
        down_phase     <= base_phase;
        down_band      <= base_band;
        down_code      <= base_code;
        down_remainder <= base_remainder;
        down_n         <= base_n;
        down_eps12     <= base_eps12;
        down_trial     <= base_trial;
        down_moved     <= base_moved;
      end else begin
        up_phase       <= step_up_phase;
        up_band        <= step_up_band;
        up_code        <= step_up_code;
        up_remainder   <= step_up_remainder;
        up_n           <= step_up_n;
        up_eps12       <= step_up_eps12;
        up_trial       <= step_up_trial;
        up_moved       <= step_up_moved;
        down_phase     <= step_down_phase;
        down_band      <= step_down_band;
        down_code      <= step_down_code;
        down_remainder <= step_down_remainder;
        down_n         <= step_down_n;
        down_eps12     <= step_down_eps12;
        down_trial     <= step_down_trial;
        down_moved     <= step_down_moved;
      end
      up_whole     <= whole_up;
      down_whole   <= whole_down;

      decided      <= ~(freeze | bypass_next);
      armed        <= arm;
      tracking     <= live_phase == TRACK;
      skip         <= restart;
      whole_enable <= whole_enable_next;
      if (search_start || bypass_next || return_now)
        whole_last <= 1'b0;
      else if (counted)
        whole_last <= live_whole;

      was_shortest <= shortest;
      was_floor    <= at_floor;
      was_ceiling  <= at_ceiling;
      was_top_band <= at_top_band;

      // Calibration error causes, kept until the next search
      if (search_start) begin
        too_fast  <= 1'b0;
        too_slow  <= 1'b0;
        code_low  <= 1'b0;
        code_high <= 1'b0;
      end else if (counted) begin
        if (!take_up && was_shortest)
          too_fast <= 1'b1;
        if (take_up && was_top_band)
          too_slow <= 1'b1;
        if (!take_up && was_floor)
          code_low <= 1'b1;
        if (take_up && was_ceiling)
          code_high <= 1'b1;
      end
    end
  end

  // Oscillator restart
  // osc_rst_n and div_preset_n are released on a falling clk_ctl edge, while ckref is low, so that
  // the next reference edge starts a whole run. A restart toggles restart_rise on a rising edge and
  // the falling edge copies it, so back-to-back restarts each get a pulse and the XOR never sees
  // both inputs switch at once. Reset holds both outputs through reset_hold, which also clears the
  // flops below, so that none of them can open a gap in the hold while reset comes on.
  logic reset_hold, restart_rise, restart_fall, bypass_fall, osc_hold;

  always_ff @(negedge clk_ctl or negedge reset_n) begin
    if (!reset_n)
      reset_hold <= 1'b1;
    else
      reset_hold <= 1'b0;
  end

  always_ff @(posedge clk_ctl or posedge reset_hold) begin
    if (reset_hold)
      restart_rise <= 1'b0;
    else
      restart_rise <= restart_rise ^ restart;
  end

  always_ff @(negedge clk_ctl or posedge reset_hold) begin
    if (reset_hold) begin
      restart_fall <= 1'b0;
      bypass_fall  <= 1'b0;
    end else begin
      restart_fall <= restart_rise;
      bypass_fall  <= bypass;
    end
  end

  // Overrun in its own cycle
  // overrun goes straight to osc_rst_n from about 200 ps after the rising edge to the falling edge,
  // a combinational path from bbpd's capture flop. The window opens only when the overrun flag
  // before that edge was low, so overrun can only rise inside it and the hold cannot glitch.
  logic window_rise, window_fall, overrun_hold;

  always_ff @(posedge clk_ctl or posedge reset_hold) begin
    if (reset_hold)
      window_rise <= 1'b0;
    else
      window_rise <= window_rise ^ arm;
  end

  always_ff @(negedge clk_ctl or posedge reset_hold) begin
    if (reset_hold)
      window_fall <= 1'b0;
    else
      window_fall <= window_rise;
  end

  assign overrun_hold = (window_rise ^ window_fall) & overrun;

  assign osc_hold     = reset_hold | (restart_rise ^ restart_fall) | overrun_hold;
  assign osc_rst_n    = ~osc_hold;
  assign div_preset_n = ~(osc_hold | bypass_fall);

  // Flags
  // no_ref acts on lock and cal_error without a clock, because clk_ctl stops with the reference.
  assign lock      = lock_flag & ~no_ref & ~returned;
  assign cal_error = too_fast | too_slow | code_low | code_high | lost | no_ref;

  // Read data
  logic [2:0]  state;
  logic [15:0] read_value;

  always_comb begin
    if (bypass)
      state = 3'd6;
    else if (open_loop)
      state = 3'd5;
    else if (!decided)
      state = 3'd1;
    else
      state = 3'd2 + {1'b0, live_phase};
  end

  always_comb begin
    case (reg_index)
      ADDR_CTRL:     read_value = {12'd0, bypass, open_loop, m_sel};
      ADDR_CODE_SET: read_value = {1'b0, set_band, set_code, set_n};
      ADDR_CODE:     read_value = {1'b0, live_band, live_code, live_n};
      ADDR_STATUS:   read_value = {live_eps12, whole_enable, live_trial, too_slow, last_overrun, last_early,
                                   state, lost, too_fast, code_high, code_low, cal_error, lock};
    endcase
  end

  assign prdata = psel ? read_value : 16'h0000;

endmodule

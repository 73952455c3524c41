`timescale 1ns / 1ps

// Loop controller of lavmul, clocked by clk_ctl once a reference cycle.
// The loop state is the run length R in period steps. At every edge we register two candidate
// codes for the run that this reference edge starts, one for R+1 and one for R-1, and the early
// decision that bbpd captures on the same edge picks one of them straight through to the code
// outputs, so a decision acts on the very next run without a cycle of latency.
module lavmul_ctrl (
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
  output logic [1:0]  msel,
  output logic        osc_rst_n,
  output logic        div_preset_n,
  output logic        lock,
  output logic        cal_error
);

  // Codes 2 and 3 stay free for the coarse and fine search, so that STATUS keeps its values.
  typedef enum logic [2:0] {
    ST_RESET  = 3'd0,
    ST_START  = 3'd1,
    ST_TRACK  = 3'd4,
    ST_OPEN   = 3'd5,
    ST_BYPASS = 3'd6
  } mode_t;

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
  logic       open_loop, bypass, restart;
  logic [1:0] set_band;
  logic [8:0] set_c;
  logic [3:0] set_n;

  assign pready         = 1'b1;
  assign reg_index      = paddr[3:2];
  assign write_ctrl     = psel & penable & pwrite & (reg_index == ADDR_CTRL);
  assign write_code_set = psel & penable & pwrite & (reg_index == ADDR_CODE_SET);
  assign m_sel_written  = (pwdata[1:0] == 2'd3) ? 2'd2 : pwdata[1:0];

  // A restart, or a new m, acts on the write edge itself, so that msel and the code that
  // suits it change together. n is never left above m-3 for a cycle.
  assign restart = write_ctrl & (pwdata[4] | (m_sel_written != m_sel));

  always_ff @(posedge clk_ctl or negedge reset_n) begin
    if (!reset_n) begin
      m_sel     <= 2'd0;
      open_loop <= 1'b0;
      bypass    <= 1'b0;
      set_band  <= 2'd0;
      set_c     <= 9'd0;
      set_n     <= 4'd0;
    end else begin
      if (write_ctrl) begin
        m_sel     <= m_sel_written;
        open_loop <= pwdata[2];
        bypass    <= pwdata[3];
      end
      if (write_code_set) begin
        set_band <= pwdata[14:13];
        set_c    <= pwdata[12:4];
        set_n    <= pwdata[3:0];
      end
    end
  end

  // m and the span m-2 of n
  logic [3:0]  span;
  logic [12:0] base_run;
  logic [8:0]  base_c;

  always_comb begin
    case (m_sel)
      2'd0:    span = 4'd6;
      2'd1:    span = 4'd8;
      default: span = 4'd10;
    endcase
  end

  function automatic logic [12:0] times_m(input logic [8:0] code, input logic [1:0] m_index);
    logic [12:0] eight;
    eight = {1'b0, code, 3'b000};
    case (m_index)
      2'd0:    return eight;
      2'd1:    return eight + {3'b000, code, 1'b0};
      default: return eight + {2'b00, code, 2'b00};
    endcase
  endfunction

  // Loop state
  mode_t       mode, mode_next;
  logic [12:0] run_length;
  logic [8:0]  c_prev;
  logic [8:0]  up_c, down_c;
  logic [3:0]  up_n, down_n;
  logic [1:0]  up_clip, down_clip;
  logic [1:0]  band_q;
  logic        stepping, decision_valid;

  // Candidate select
  // early comes from bbpd's capture flop about 200 ps after this clk_ctl edge and steers the
  // code combinationally. The code must settle before the lines load it in cycle 2.
  logic        take_up;
  logic [8:0]  c_live;
  logic [3:0]  n_live;
  logic [1:0]  clip_live;
  logic [12:0] run_live;
  logic [3:0]  n_safe;

  assign take_up   = early & ~overrun;
  assign c_live    = take_up ? up_c : down_c;
  assign n_live    = take_up ? up_n : down_n;
  assign clip_live = take_up ? up_clip : down_clip;

  // n never leaves 0..m-3 at the port, even from a deposit that does not add up, because
  // epsilon would then lengthen cycle 2 while the line register loads.
  assign n_safe    = (n_live < span) ? n_live : span - 4'd1;

  assign band = band_q;
  assign selg = c_live[8:4];
  assign seln = c_live[3:0];
  assign n    = n_safe;
  assign msel = m_sel;

  // Mode
  always_comb begin
    mode_next = mode;
    if (restart)
      mode_next = ST_RESET;
    else if (bypass)
      mode_next = ST_BYPASS;
    else if (mode == ST_RESET || mode == ST_BYPASS)
      mode_next = ST_START;
    else if (open_loop)
      mode_next = ST_OPEN;
    else
      mode_next = ST_TRACK;
  end

  // Next candidates
  // The decision of the next edge is ignored after a release, because that run did not happen
  // in full, and after an overrun, because it judges the same run a second time.
  logic        looping, looping_next, valid_next, step_next;
  logic [3:0]  set_n_held;
  logic [12:0] run_from_step, settled_run;
  logic [3:0]  base_n;
  logic signed [14:0] rest_live;
  logic [8:0]  split_up_c, split_down_c;
  logic [3:0]  split_up_n, split_down_n;
  logic [1:0]  split_up_clip, split_down_clip;

  assign looping      = mode == ST_TRACK || mode == ST_OPEN;
  assign looping_next = mode_next == ST_TRACK || mode_next == ST_OPEN;
  assign valid_next   = looping && looping_next && !overrun;
  assign step_next    = valid_next && mode_next == ST_TRACK;
  assign set_n_held   = (set_n >= span) ? span - 4'd1 : set_n;
  assign base_c       = (mode_next == ST_OPEN) ? set_c : c_live;
  assign base_run     = times_m(base_c, m_sel);

  always_comb begin
    if (!stepping)
      run_from_step = run_length;
    else if (take_up)
      run_from_step = run_length + 13'd1;
    else
      run_from_step = run_length - 13'd1;
  end

  // every cycle at one code
  assign base_n      = (mode_next == ST_OPEN) ? set_n_held : n_safe;
  assign settled_run = base_run + {9'd0, base_n};

  // a clipped candidate has already settled at m*C + n
  assign run_live    = (clip_live != 2'b00) ? settled_run : run_from_step;
  assign rest_live   = $signed({2'b00, run_live}) - $signed({2'b00, base_run});

  lavmul_ctrl_split split_up (
    .rest   (rest_live + 15'sd1),
    .base_c (c_live),
    .span   (span),
    .c      (split_up_c),
    .n      (split_up_n),
    .clip   (split_up_clip)
  );

  lavmul_ctrl_split split_down (
    .rest   (rest_live - 15'sd1),
    .base_c (c_live),
    .span   (span),
    .c      (split_down_c),
    .n      (split_down_n),
    .clip   (split_down_clip)
  );

  always_ff @(posedge clk_ctl or negedge reset_n) begin
    if (!reset_n) begin
      mode           <= ST_RESET;
      osc_rst_n      <= 1'b0;
      div_preset_n   <= 1'b0;
      band_q         <= 2'd0;
      run_length     <= 13'd0;
      c_prev         <= 9'd0;
      up_c           <= 9'd0;
      up_n           <= 4'd0;
      up_clip        <= 2'b00;
      down_c         <= 9'd0;
      down_n         <= 4'd0;
      down_clip      <= 2'b00;
      stepping       <= 1'b0;
      decision_valid <= 1'b0;
    end else begin
      mode           <= mode_next;
      osc_rst_n      <= mode_next != ST_RESET;
      div_preset_n   <= mode_next != ST_RESET && mode_next != ST_BYPASS;
      stepping       <= step_next;
      decision_valid <= valid_next;
      up_clip        <= 2'b00;
      down_clip      <= 2'b00;

      case (mode_next)
        ST_RESET: begin
          band_q     <= 2'd0;
          run_length <= 13'd0;
          c_prev     <= 9'd0;
          up_c       <= 9'd0;
          up_n       <= 4'd0;
          down_c     <= 9'd0;
          down_n     <= 4'd0;
        end

        // open loop runs at CODE_SET and tracking resumes from it
        ST_OPEN: begin
          band_q     <= set_band;
          run_length <= settled_run;
          c_prev     <= set_c;
          up_c       <= set_c;
          up_n       <= set_n_held;
          down_c     <= set_c;
          down_n     <= set_n_held;
        end

        // the line register keeps one code through a release or bypass, so R starts at m*C + n
        ST_START, ST_BYPASS: begin
          run_length <= settled_run;
          c_prev     <= c_live;
          up_c       <= c_live;
          up_n       <= n_safe;
          down_c     <= c_live;
          down_n     <= n_safe;
        end

        default: begin
          run_length <= run_live;
          if (step_next) begin
            c_prev    <= c_live;
            up_c      <= split_up_c;
            up_n      <= split_up_n;
            up_clip   <= split_up_clip;
            down_c    <= split_down_c;
            down_n    <= split_down_n;
            down_clip <= split_down_clip;
          end else begin
            up_c      <= c_live;
            up_n      <= n_safe;
            down_c    <= c_live;
            down_n    <= n_safe;
          end
        end
      endcase
    end
  end

  // Lost reference
  // clk_ctl stops with the reference, so no_ref also acts on lock and cal_error directly.
  logic [1:0] lost_sync;
  logic       lost_seen;

  always_ff @(posedge clk_ctl or negedge reset_n) begin
    if (!reset_n)
      lost_sync <= 2'b00;
    else
      lost_sync <= {lost_sync[0], no_ref};
  end

  assign lost_seen = lost_sync[1];

  // Calibration error causes
  logic code_low, code_high, overrun_at_min, ref_lost;
  logic lock_q, last_early, last_overrun;

  always_ff @(posedge clk_ctl or negedge reset_n) begin
    if (!reset_n) begin
      code_low       <= 1'b0;
      code_high      <= 1'b0;
      overrun_at_min <= 1'b0;
      ref_lost       <= 1'b0;
    end else if (mode_next == ST_RESET) begin
      code_low       <= 1'b0;
      code_high      <= 1'b0;
      overrun_at_min <= 1'b0;
      ref_lost       <= 1'b0;
    end else begin
      if (stepping && clip_live[0])
        code_low <= 1'b1;
      if (stepping && clip_live[1])
        code_high <= 1'b1;
      if (decision_valid && overrun && band_q == 2'd0 && c_prev == 9'd0)
        overrun_at_min <= 1'b1;
      if (lost_seen)
        ref_lost <= 1'b1;
    end
  end

  lavmul_ctrl_lock lock_detect (
    .clk          (clk_ctl),
    .reset_n      (reset_n),
    .clear        (mode_next == ST_RESET || lost_seen),
    .decide       (decision_valid),
    .early        (early),
    .overrun      (overrun),
    .lock         (lock_q),
    .last_early   (last_early),
    .last_overrun (last_overrun)
  );

  assign lock      = lock_q & ~no_ref;
  assign cal_error = code_low | code_high | overrun_at_min | ref_lost | no_ref;

  // Read data
  logic [15:0] read_value;

  always_comb begin
    case (reg_index)
      ADDR_CTRL:     read_value = {12'd0, bypass, open_loop, m_sel};
      ADDR_CODE_SET: read_value = {1'b0, set_band, set_c, set_n};
      ADDR_CODE:     read_value = {1'b0, band, c_live, n_safe};
      ADDR_STATUS:   read_value = {5'd0, last_overrun, last_early, mode,
                                   ref_lost, overrun_at_min, code_high, code_low, cal_error, lock};
    endcase
  end

  assign prdata = psel ? read_value : 16'h0000;

endmodule

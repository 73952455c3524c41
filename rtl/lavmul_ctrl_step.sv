`timescale 1ns / 1ps

// Search step or run-length step that one decision would take
module lavmul_ctrl_step #(
  parameter int C_LO = 100,
  parameter int C_HI = 300
) (
  input  logic [1:0] phase,
  input  logic [1:0] band,
  input  logic [8:0] code,
  input  logic [3:0] remainder,
  input  logic [1:0] trial,
  input  logic [1:0] moved,
  input  logic [2:0] c12_low,
  input  logic [3:0] m,
  input  logic       early,
  input  logic       whole,
  input  logic       hold,
  output logic [1:0] next_phase,
  output logic [1:0] next_band,
  output logic [8:0] next_code,
  output logic [3:0] next_remainder,
  output logic [1:0] next_trial,
  output logic [1:0] next_moved,
  output logic [3:0] n,
  output logic       eps12
);

  localparam logic [1:0] COARSE = 2'd0, FINE = 2'd1, TRACK = 2'd2;
  localparam logic [1:0] MOVED_NONE = 2'd0, MOVED_UP = 2'd1, MOVED_DOWN = 2'd2;

  // Fine search
  logic [4:0] selg;
  logic [3:0] seln, trial_bit, kept;
  logic [8:0] found;

  assign selg      = code[8:4];
  assign seln      = code[3:0];
  assign trial_bit = 4'b0001 << trial;
  assign kept      = early ? seln : seln & ~trial_bit;
  assign found     = {selg, kept};

  always_comb begin
    next_phase     = phase;
    next_band      = band;
    next_code      = code;
    next_remainder = remainder;
    next_trial     = trial;
    next_moved     = moved;

    if (!hold) begin
      case (phase)
        COARSE:
          if (!early) begin
            next_phase = FINE;
            next_code  = {(selg == 5'd0) ? 5'd0 : selg - 5'd1, 4'd8};
            next_trial = 2'd3;
          end else if (selg == 5'd28 && band != 2'd3) begin
            next_band = band + 2'd1;
            next_code = {5'd3, 4'd0};
          end else if (selg != 5'd31) begin
            next_code = {selg + 5'd1, 4'd0};
          end

        FINE:
          if (trial != 2'd0) begin
            next_code  = {selg, kept | (trial_bit >> 1)};
            next_trial = trial - 2'd1;
          end else if (found > 9'(C_HI) && band != 2'd3 && moved != MOVED_DOWN) begin
            next_phase = COARSE;
            next_band  = band + 2'd1;
            next_code  = 9'd0;
            next_moved = MOVED_UP;
          end else if (found < 9'(C_LO) && band != 2'd0 && moved == MOVED_NONE) begin
            next_phase = COARSE;
            next_band  = band - 2'd1;
            next_code  = 9'd0;
            next_moved = MOVED_DOWN;
          end else begin
            next_phase     = TRACK;
            next_code      = found;
            next_remainder = 4'd0;
          end

        // R = m*code + remainder, held inside 0 to 512m-1
        default:
          if (early && whole) begin
            if (code == 9'd511)
              next_remainder = m - 4'd1;
            else
              next_code = code + 9'd1;
          end else if (early) begin
            if (remainder != m - 4'd1) begin
              next_remainder = remainder + 4'd1;
            end else if (code != 9'd511) begin
              next_code      = code + 9'd1;
              next_remainder = 4'd0;
            end
          end else if (whole) begin
            if (code == 9'd0)
              next_remainder = 4'd0;
            else
              next_code = code - 9'd1;
          end else begin
            if (remainder != 4'd0) begin
              next_remainder = remainder - 4'd1;
            end else if (code != 9'd0) begin
              next_code      = code - 9'd1;
              next_remainder = m - 4'd1;
            end
          end
      endcase
    end
  end

  // Epsilon counts
  // Cycles 1 and 2 run at c12, so e = c12 - C of them are already one code up and n = r - 2e.
  // e lies within -1 to 2 wherever it is used (0 or 1 on a single step), so the low three bits of
  // c12 and C are enough. After a whole-code step n can leave 0 to m-2 and is clamped.
  logic signed [2:0] e;
  logic signed [5:0] excess;
  logic        [3:0] excess_low;

  assign e          = $signed(c12_low - next_code[2:0]);
  assign excess     = $signed({2'b00, next_remainder}) - $signed({{2{e[2]}}, e, 1'b0});
  assign excess_low = excess[3:0];

  always_comb begin
    if (next_phase != TRACK)
      n = 4'd0;
    else if (excess < 0)
      n = 4'd0;
    else if (excess > $signed({2'b00, m - 4'd2}))
      n = m - 4'd2;
    else
      n = excess_low;
  end

  assign eps12 = next_phase == TRACK && next_remainder >= {1'b0, m[3:1]};

endmodule

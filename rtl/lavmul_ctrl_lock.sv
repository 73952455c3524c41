`timescale 1ns / 1ps

// Lock flag, alternation count and the run of identical decisions
module lavmul_ctrl_lock (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       clear,
  input  logic       fresh,
  input  logic       count,
  input  logic       early,
  input  logic       overrun,
  output logic       lock,
  output logic       last_early,
  output logic       last_overrun,
  output logic       lock_next,
  output logic       last_early_next,
  output logic [4:0] same_next
);

  logic [3:0] alternating, alternating_next;
  logic [4:0] same;
  logic       last_overrun_next;
  logic       decision, turned;

  // an overrun counts as late, and it clears lock
  assign decision = early & ~overrun;
  assign turned   = decision != last_early;

  always_comb begin
    alternating_next  = alternating;
    same_next         = same;
    last_early_next   = last_early;
    last_overrun_next = last_overrun;
    lock_next         = lock;

    if (clear) begin
      alternating_next  = 4'd0;
      same_next         = 5'd0;
      last_early_next   = 1'b0;
      last_overrun_next = 1'b0;
      lock_next         = 1'b0;
    end else if (count) begin
      if (overrun)
        alternating_next = 4'd0;
      else if (!turned)
        alternating_next = 4'd1;
      else if (alternating != 4'd8)
        alternating_next = alternating + 4'd1;

      // the decision that ends the search opens no run of its own
      if (fresh)
        same_next = 5'd0;
      else if (turned)
        same_next = 5'd1;
      else if (same != 5'd31)
        same_next = same + 5'd1;

      last_early_next   = decision;
      last_overrun_next = overrun;

      if (overrun || same_next >= 5'd3)
        lock_next = 1'b0;
      else if (alternating_next == 4'd8)
        lock_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      alternating  <= 4'd0;
      same         <= 5'd0;
      last_early   <= 1'b0;
      last_overrun <= 1'b0;
      lock         <= 1'b0;
    end else begin
      alternating  <= alternating_next;
      same         <= same_next;
      last_early   <= last_early_next;
      last_overrun <= last_overrun_next;
      lock         <= lock_next;
    end
  end

endmodule

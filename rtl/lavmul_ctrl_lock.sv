`timescale 1ns / 1ps

// Lock flag: up after eight alternating decisions, down after three identical ones.
module lavmul_ctrl_lock (
  input  logic clk,
  input  logic reset_n,
  input  logic clear,
  input  logic decide,
  input  logic early,
  input  logic overrun,
  output logic lock,
  output logic last_early,
  output logic last_overrun
);

  logic [3:0] alternating, alternating_next;
  logic [1:0] repeats, repeats_next;
  logic       decision;

  // an overrun counts as late
  assign decision = early & ~overrun;

  always_comb begin
    if (overrun)
      alternating_next = 4'd0;
    else if (decision != last_early && alternating != 4'd8)
      alternating_next = alternating + 4'd1;
    else if (decision != last_early)
      alternating_next = alternating;
    else
      alternating_next = 4'd1;

    if (decision != last_early)
      repeats_next = 2'd1;
    else if (repeats != 2'd3)
      repeats_next = repeats + 2'd1;
    else
      repeats_next = repeats;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      alternating  <= 4'd0;
      repeats      <= 2'd0;
      last_early   <= 1'b0;
      last_overrun <= 1'b0;
      lock         <= 1'b0;
    end else if (clear) begin
      alternating  <= 4'd0;
      repeats      <= 2'd0;
      last_early   <= 1'b0;
      last_overrun <= 1'b0;
      lock         <= 1'b0;
    end else if (decide) begin
      alternating  <= alternating_next;
      repeats      <= repeats_next;
      last_early   <= decision;
      last_overrun <= overrun;
      if (alternating_next == 4'd8)
        lock <= 1'b1;
      else if (repeats_next == 2'd3)
        lock <= 1'b0;
    end
  end

endmodule

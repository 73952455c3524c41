`timescale 1ns / 1ps

// One candidate code: fine code C and epsilon count n for a wanted run length.
module lavmul_ctrl_split (
  input  logic signed [14:0] rest,
  input  logic        [8:0]  base_c,
  input  logic        [3:0]  span,
  output logic        [8:0]  c,
  output logic        [3:0]  n,
  output logic        [1:0]  clip
);

  // A run after base_c lasts 2*base_c + span*c + n steps, so the wanted run length less
  // m*base_c is rest = span*(c - base_c) + n. In tracking c moves by one at most, which
  // two compares settle without a divider.
  logic [3:0] rest_low;

  assign rest_low = rest[3:0];

  always_comb begin
    c    = base_c;
    n    = rest_low;
    clip = 2'b00;

    if (rest < 0) begin
      if (base_c == 9'd0) begin
        clip = 2'b01;
        n    = 4'd0;
      end else begin
        c = base_c - 9'd1;
        n = rest_low + span;
      end
    end else if (rest >= $signed({11'd0, span})) begin
      if (base_c == 9'd511) begin
        clip = 2'b10;
        n    = span - 4'd1;
      end else begin
        c = base_c + 9'd1;
        n = rest_low - span;
      end
    end
  end

endmodule

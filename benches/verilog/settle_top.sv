`timescale 1ps/1fs

// d_cosim top of the settling run: the controller RTL closed around the behavioural oscillator.
module settle_top (
  input  logic       ckref,
  input  logic       clk_ctl,
  input  logic       early,
  input  logic       overrun,
  output logic       a,
  output logic       j,
  output logic       sel_ref,
  output logic       clr,
  output logic       rst_n,
  output logic       lock,
  output logic       cal_error,
  output logic [1:0] band,
  output logic [4:0] selg,
  output logic [3:0] seln,
  output logic [3:0] n
);

  logic [15:0] prdata;
  logic        pready;
  logic [1:0]  msel;
  logic        eps12, osc_rst_n, div_preset_n;

  lavmul_ctrl ctrl (
    .clk_ctl, .rst_n, .early, .overrun,
    .no_ref(1'b0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'h0), .pwdata(16'h0),
    .prdata, .pready, .band, .selg, .seln, .n, .eps12, .msel,
    .osc_rst_n, .div_preset_n, .lock, .cal_error
  );

  osc_model osc (
    .ckref, .osc_rst_n, .div_preset_n, .msel, .band, .selg, .seln, .n, .eps12,
    .a, .j, .sel_ref, .clr
  );

  `include "start_preset.svh"

  // Trace, one line a run as its code is loaded
  // The words carry no equals sign, because signoff reads every "name = number" line as a figure.
  int edge_count = 0;
  always @(posedge clk_ctl)
    edge_count++;

  always @(osc.code_loaded)
    if ($test$plusargs("trace"))
      $display("settle ref %0d: early %b overrun %b band %0d code %0d n %0d lock %b cal_error %b eps12 %b, reference %.3f ps after its grid",
               edge_count, early, overrun, band, 16 * selg + seln, n, lock, cal_error, eps12, osc.ref_late_ps);

endmodule

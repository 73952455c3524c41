`timescale 1ps/1fs

// d_cosim top of the transistor loop run: the controller RTL alone, started by the same preset.
module core_top (
  input  logic       clk_ctl,
  input  logic       early,
  input  logic       overrun,
  input  logic       no_ref,
  output logic [1:0] band,
  output logic [4:0] selg,
  output logic [3:0] seln,
  output logic [3:0] n,
  output logic       eps12,
  output logic [1:0] msel,
  output logic       osc_rst_n,
  output logic       div_preset_n,
  output logic       lock,
  output logic       cal_error
);

  logic        rst_n;
  logic [15:0] prdata;
  logic        pready;

  lavmul_ctrl ctrl (
    .clk_ctl, .rst_n, .early, .overrun, .no_ref,
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'h0), .pwdata(16'h0),
    .prdata, .pready, .band, .selg, .seln, .n, .eps12, .msel,
    .osc_rst_n, .div_preset_n, .lock, .cal_error
  );

  `include "start_preset.svh"

endmodule

  // Reset and start preset
  // With +preset_r the controller is deposited straight into tracking at that run length, as though
  // the lines held preset_c_prev from the run before (with eps12 clear), which must be R/m or one above.
  // The deposit is made while rst_n is still low and clk_ctl quiet, after the reset has cleared every
  // register, so that no reset assignment lands on top of it. The first decision is ignored.
  initial begin
    int reset_ps, run0, c0, band0, m, c, r;

    rst_n = 1'b0;
    if (!$value$plusargs("reset_ps=%d", reset_ps))
      reset_ps = 1000;
    #(reset_ps);

    if ($value$plusargs("preset_r=%d", run0)) begin
      if (!$value$plusargs("preset_c_prev=%d", c0)) c0 = run0 / 10;
      if (!$value$plusargs("preset_band=%d", band0)) band0 = 0;
      if (!$value$plusargs("preset_m=%d", m)) m = 10;
      if (m != 8 && m != 10 && m != 12)
        $fatal(1, "start preset: preset_m must be 8, 10 or 12, not %0d", m);
      c = run0 / m;
      r = run0 % m;
      if (run0 < 0 || c > 511 || band0 < 0 || band0 > 3 || (c0 != c && c0 != c + 1))
        $fatal(1, "start preset: run length %0d cannot follow code %0d in band %0d at m %0d", run0, c0, band0, m);

      ctrl.reset_sync     = 2'b11;
      ctrl.reset_hold     = 1'b0;
      ctrl.restart_rise   = 1'b0;
      ctrl.restart_fall   = 1'b0;
      ctrl.bypass_fall    = 1'b0;
      ctrl.m_sel          = 2'((m - 8) / 2);
      ctrl.skip           = 1'b1;
      ctrl.decided        = 1'b0;

      // c12 of the next edge is code + eps12, so eps12 carries preset_c_prev - R/m here
      ctrl.up_phase       = 2'd2;
      ctrl.up_band        = 2'(band0);
      ctrl.up_code        = 9'(c);
      ctrl.up_remainder   = 4'(r);
      ctrl.up_eps12       = 1'(c0 - c);
      ctrl.down_phase     = 2'd2;
      ctrl.down_band      = 2'(band0);
      ctrl.down_code      = 9'(c);
      ctrl.down_remainder = 4'(r);
      ctrl.down_eps12     = 1'(c0 - c);
    end

    rst_n = 1'b1;
  end

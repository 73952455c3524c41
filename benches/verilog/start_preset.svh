  // Reset and start preset
  // With +preset_r the controller is deposited straight into tracking, as though it had settled
  // at that run length after a run at preset_c_prev. The deposit is made while clk_ctl is quiet,
  // after the reset has cleared every register, so that no reset assignment lands on top of it.
  initial begin
    int reset_ps, run0, c0, band0, m, span, c1, n1;

    rst_n = 1'b0;
    if (!$value$plusargs("reset_ps=%d", reset_ps))
      reset_ps = 1000;
    #(reset_ps);

    if ($value$plusargs("preset_r=%d", run0)) begin
      if (!$value$plusargs("preset_c_prev=%d", c0)) c0 = 0;
      if (!$value$plusargs("preset_band=%d", band0)) band0 = 0;
      if (!$value$plusargs("preset_m=%d", m)) m = 10;
      if (m != 8 && m != 10 && m != 12)
        $fatal(1, "start preset: preset_m must be 8, 10 or 12, not %0d", m);
      span = m - 2;
      c1 = (run0 - 2 * c0) / span;
      n1 = run0 - 2 * c0 - span * c1;
      if (c0 < 0 || c0 > 511 || band0 < 0 || band0 > 3 || run0 < 2 * c0 || c1 > 511)
        $fatal(1, "start preset: run length %0d cannot follow code %0d in band %0d", run0, c0, band0);

      ctrl.reset_sync   = 2'b11;
      ctrl.mode         = ctrl.ST_START;
      ctrl.osc_rst_n    = 1'b1;
      ctrl.div_preset_n = 1'b1;
      ctrl.m_sel        = 2'((m - 8) / 2);
      ctrl.band_q       = 2'(band0);
      ctrl.run_length   = 13'(run0);
      ctrl.c_prev       = 9'(c0);
      ctrl.up_c         = 9'(c1);
      ctrl.up_n         = 4'(n1);
      ctrl.down_c       = 9'(c1);
      ctrl.down_n       = 4'(n1);
    end

    rst_n = 1'b1;
  end

`timescale 1ps/1fs

// Behavioural refmux, srflop, delay lines, divider and epsilon for the settling run.
// A reference edge that finds sel_ref high and A low starts a run of m cycles, each with a period
// taken from a table fitted to the transistor benches at the same corner.
// The line register runs cycles 1 and 2 on the previous code and loads the controller's code in
// cycle 2. eps lengthens the last n cycles by one code, and cycles 1 and 2 as well when the eps12
// taken with the previous run's load is set.
// Every edge is placed at its own real time in picoseconds, to the femtosecond.
module osc_model (
  input  logic       ckref,
  input  logic       osc_rst_n,
  input  logic       div_preset_n,
  input  logic [1:0] msel,
  input  logic [1:0] band,
  input  logic [4:0] selg,
  input  logic [3:0] seln,
  input  logic [3:0] n,
  input  logic       eps12,
  output logic       a,
  output logic       j,
  output logic       sel_ref,
  output logic       clr
);

  localparam int LastCode = 512;

  real period_ps [0:3][0:LastCode];
  bit  band_known [0:3];

  real d_ref_a_ps, d_j_a_ps, d_div_ps, ref_period_ps, snap_ps;

  // Line register and divider state
  logic [1:0] band_line;
  int         code_line;
  bit         eps12_line;
  logic       sel_state, clr_state;

  int  epoch, j_count;
  real ref_grid_ps, ref_late_ps;
  bit  grid_valid, late_noted;
  event code_loaded;

  assign sel_ref = div_preset_n ? sel_state : 1'b1;
  assign clr     = div_preset_n ? clr_state : 1'b0;
  assign j       = j_count > 0;

  function automatic real plusarg_real(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  function automatic int plusarg_int(input string name, input int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value))
      return value;
    return fallback;
  endfunction

  // Period table
  task automatic read_table(input string path);
    int   fd, count, status, b, c;
    real  p;
    string line, word;
    bit   known [0:3][0:LastCode];

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "osc_model: cannot open period table %s", path);
    for (int b1 = 0; b1 < 4; b1++)
      for (int c1 = 0; c1 <= LastCode; c1++)
        known[b1][c1] = 0;

    count = 0;
    while ($fgets(line, fd) != 0) begin
      word = "";
      status = $sscanf(line, "%s", word);
      if (status < 1 || word.substr(0, 0) == "#")
        continue;
      status = $sscanf(line, "%d %d %f", b, c, p);
      if (status != 3 || $isunknown(b) || $isunknown(c) || b < 0 || b > 3 || c < 0 || c > LastCode || p <= 0.0)
        $fatal(1, "osc_model: bad line in %s: %s", path, line);
      period_ps[b][c] = p;
      known[b][c] = 1;
      count++;
    end
    $fclose(fd);
    if (count == 0)
      $fatal(1, "osc_model: no periods in %s", path);

    // Codes between rows are interpolated and codes past the ends extrapolated from the end pair,
    // so two rows per band make a linear model.
    for (int b2 = 0; b2 < 4; b2++) begin
      int first, second, last, before_last;
      first = -1; second = -1; last = -1; before_last = -1;
      for (int c2 = 0; c2 <= LastCode; c2++) begin
        if (!known[b2][c2]) continue;
        if (first < 0) first = c2;
        else if (second < 0) second = c2;
        if (last >= 0)
          for (int k = last + 1; k < c2; k++)
            period_ps[b2][k] = period_ps[b2][last]
              + (period_ps[b2][c2] - period_ps[b2][last]) * (k - last) / (c2 - last);
        before_last = last;
        last = c2;
      end
      band_known[b2] = first >= 0;
      if (first < 0) continue;
      for (int k = 0; k < first; k++)
        period_ps[b2][k] = second < 0 ? period_ps[b2][first]
          : period_ps[b2][first] - (period_ps[b2][second] - period_ps[b2][first]) * (first - k) / (second - first);
      for (int k = last + 1; k <= LastCode; k++)
        period_ps[b2][k] = before_last < 0 ? period_ps[b2][last]
          : period_ps[b2][last] + (period_ps[b2][last] - period_ps[b2][before_last]) * (k - last) / (last - before_last);
    end
  endtask

  function automatic real cycle_period(input logic [1:0] b, input int code, input bit eps);
    if (!band_known[b])
      $fatal(1, "osc_model: period table has no row for band %0d", b);
    // eps adds one unit to the late side of the interpolator, which is the same as code C+1
    return period_ps[b][code + eps];
  endfunction

  // Reference edge time
  // The adc bridge reports an edge at the first time step past its threshold, up to one step late.
  // We put each edge back on a grid, so that the step pattern never turns into jitter of A against
  // the reference. When the bench gives the source's phase (ref_phase_ps) the grid is the source's
  // own, so that the buffer delay on the way in drops out, or else it is the first edge seen.
  // An edge further than snap_ps from the grid starts a new grid. snap_ps must then cover that
  // buffer delay, and a phase step smaller than snap_ps is lost, so such a bench sets
  // ref_period_ps to 0.
  function automatic real reference_time(input real observed);
    real on_grid;
    if (ref_period_ps <= 0.0)
      return observed;
    if (grid_valid) begin
      on_grid = ref_grid_ps + ref_period_ps * $floor((observed - ref_grid_ps) / ref_period_ps + 0.5);
      ref_late_ps = observed - on_grid;
      if (ref_late_ps <= snap_ps && ref_late_ps >= -snap_ps)
        return on_grid;
      $display("osc_model: reference edge at %.3f ps is off its grid, new grid", observed);
    end
    ref_grid_ps = observed;
    ref_late_ps = 0.0;
    grid_valid = 1;
    return observed;
  endfunction

  task automatic wait_until(input real time_ps);
    if (time_ps > $realtime)
      #(time_ps - $realtime);
  endtask

  task automatic j_pulse(input real rise_ps, input real fall_ps, input int tag);
    wait_until(rise_ps);
    if (tag != epoch)
      return;
    j_count++;
    wait_until(fall_ps);
    if (tag == epoch)
      j_count--;
  endtask

  // Setup
  initial begin
    string path;
    // The path is taken after a colon because ngspice evaluates whatever follows an equals sign
    // in sim_args as an expression, so only numbers survive there.
    if (!$value$plusargs("period_table:%s", path))
      $fatal(1, "osc_model: +period_table:PATH is required");
    read_table(path);
    d_ref_a_ps    = plusarg_real("d_ref_a_ps", 100.0);
    d_j_a_ps      = plusarg_real("d_j_a_ps", 100.0);
    d_div_ps      = plusarg_real("d_div_ps", 100.0);
    ref_period_ps = plusarg_real("ref_period_ps", 20000.0);
    snap_ps       = plusarg_real("snap_ps", 10.0);
    band_line     = 2'(plusarg_int("preset_band", 0));
    code_line     = plusarg_int("preset_c_prev", 0);
    eps12_line    = 0;
    if (code_line < 0 || code_line > LastCode - 1)
      $fatal(1, "osc_model: preset_c_prev %0d outside 0..511", code_line);
    a = 0;
    j_count = 0;
    sel_state = 1;
    clr_state = 0;
    epoch = 0;
    grid_valid = $value$plusargs("ref_phase_ps=%f", ref_grid_ps);
    ref_late_ps = 0.0;
    late_noted = 0;
  end

  // Reset and preset
  always @(negedge osc_rst_n) begin
    disable run;
    epoch++;
    a = 0;
    j_count = 0;
  end

  always @(negedge div_preset_n) begin
    sel_state = 1;
    clr_state = 0;
  end

  // One run a reference edge
  always begin : run
    real t_ref, t_cycle, period, j_rise_ps, j_fall_ps;
    int  m, n_run;
    bit  eps, eps12_run;

    @(posedge ckref);
    t_ref = reference_time($realtime);
    if (osc_rst_n && sel_ref && !a) begin
      case (msel)
        2'd0: m = 8;
        2'd1: m = 10;
        default: m = 12;
      endcase
      n_run = 0;
      eps12_run = eps12_line;
      t_cycle = t_ref + d_ref_a_ps;

      // A cycle ends with its J edge, which refmux passes on only while sel_ref is low.
      for (int k = 1; k <= m; k++) begin
        eps = (k <= 2) ? eps12_run : k > m - n_run;
        period = cycle_period(band_line, code_line, eps);

        // Only the first A edge can be due before the reference is seen, and the run keeps its
        // own times after it.
        if (t_cycle < $realtime && !late_noted) begin
          $display("osc_model: A rises %.3f ps late, because the reference is seen after d_ref_a_ps",
                   $realtime - t_cycle);
          late_noted = 1;
        end
        wait_until(t_cycle);
        a = 1;

        wait_until(t_cycle + d_div_ps);
        if (div_preset_n) begin
          if (k == 1) sel_state = 0;
          if (k == m) sel_state = 1;
          if (k == 3) clr_state = 1;
          if (k == 4) clr_state = 0;
        end

        // B rises here, and in cycle 2 the line register takes the code and epsilon takes n, both
        // to act from cycle 3, and eps12 for cycles 1 and 2 of the next run.
        wait_until(t_cycle + period / 2.0);
        a = 0;
        if (k == 2 && div_preset_n) begin
          band_line = band;
          code_line = 16 * selg + seln;
          n_run = n;
          eps12_line = eps12;
          -> code_loaded;
        end

        // The run is free for the next reference edge once A falls in cycle m, whenever its
        // J comes. The forked pulse reads both times when this block next waits.
        j_rise_ps = t_cycle + period - d_j_a_ps;
        j_fall_ps = j_rise_ps + period / 2.0;
        fork
          j_pulse(j_rise_ps, j_fall_ps, epoch);
        join_none
        if (k == m)
          break;
        wait_until(j_rise_ps);
        if (sel_ref)
          break;

        t_cycle += period;
      end
    end
  end

endmodule

lavmul co-simulation demo: settling run closed by a kit-cell phase detector

vdd vdd 0 {vdd}

* Reference, 50 MHz, first edge at 2 ns
vref ref_source 0 pulse(0 {vdd} 1.985n 30p 30p 9.97n 20n)
xbref ckref ref_source vdd 0 sg13g2_buf_1

* Controller and behavioural oscillator
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
* The d_cosim delay is kept above the largest time step, so that every Icarus output is posted
* at least 5 ps ahead. With 1 ps an output could fall within rounding of a step's end, leave a
* remaining delay near 1e-24 s and stop the run with timestep too small.
.model settle d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/settle_top.vvp" "+period_table:$ROOT/benches/verilog/demo_periods.txt"
+ "+ref_phase_ps=2000" "+snap_ps=300" "+preset_r=1990" "+preset_c_prev=199" "+preset_band=0"
+ "+preset_m=10" "+trace"]

* Bridges in
xbin_ref ckref_in ckref vdd 0 sg13g2_buf_1
xbin_ctl clk_ctl_in clk_ctl vdd 0 sg13g2_buf_1
xbin_early early_in early vdd 0 sg13g2_buf_1
xbin_overrun overrun_in overrun vdd 0 sg13g2_buf_1
ain [ckref_in clk_ctl_in early_in overrun_in] [ckref_d clk_ctl_d early_d overrun_d] to_logic

* The code bits stay digital, since nothing but the trace reads them.
acosim [ckref_d clk_ctl_d early_d overrun_d]
+ [a_d j_d sel_ref_d clr_d rst_n_d lock_d cal_error_d band1 band0 selg4 selg3 selg2 selg1 selg0
+ seln3 seln2 seln1 seln0 n3 n2 n1 n0] settle

* Bridges out
aout [a_d j_d sel_ref_d clr_d rst_n_d lock_d cal_error_d] [a_x j_x sel_ref_x clr_x rst_n_x lock cal_error]
+ to_analog
xbout_a a a_x vdd 0 sg13g2_buf_1
xbout_j j j_x vdd 0 sg13g2_buf_1
xbout_sel sel_ref sel_ref_x vdd 0 sg13g2_buf_1
xbout_clr clr clr_x vdd 0 sg13g2_buf_1
xbout_rst rst_n rst_n_x vdd 0 sg13g2_buf_1

* Phase detector stand-in
* J is sampled by the reference edge and captured about 1.1 ns later, after the controller has
* clocked on clk_ctl. A capture at clk_ctl itself came before a sample close to the threshold
* had resolved and took the previous decision's side, so the loop ran ++-- and never locked.
* The sample flop is cleared while the capture clock is high, so that it meets every J from
* the same state.
xdelay clk_ctl ckref vdd 0 sg13g2_dlygate4sd3_1
xsettle1 capture_1 clk_ctl vdd 0 sg13g2_dlygate4sd3_1
xsettle2 capture_clk capture_1 vdd 0 sg13g2_dlygate4sd3_1
xclear sample_clear_n capture_clk vdd 0 sg13g2_inv_1
xsample_j j_seen ckref j sample_clear_n vdd 0 sg13g2_dfrbpq_1
xlate_run run_on a sel_ref vdd 0 sg13g2_nand2b_1
xsample_run run_seen ckref run_on sample_clear_n vdd 0 sg13g2_dfrbpq_1
xcapture_j early capture_clk j_seen rst_n vdd 0 sg13g2_dfrbpq_1
xcapture_run overrun capture_clk run_seen rst_n vdd 0 sg13g2_dfrbpq_1

* Load of clr
xload_clr clr_load clr vdd 0 sg13g2_inv_1

.tran 5p 800n

.control
set num_threads=1
* Keep the default trtol, which XSPICE would cut to 1. d_cosim moves Icarus on as soon as a
* step converges, before the truncation check, and every step rejected after that is a time
* reversal in Icarus, which voids the run.
set xtrtol=7
run

* Lock figures
meas tran supply find v(vdd) at=1n
meas tran lock_peak max v(lock)
let t_lock = 0
let lock_low = 0
if lock_peak gt supply/2
  meas tran t_lock when v(lock)='vdd/2' rise=1
  let t_settled = t_lock + 100p
  meas tran lock_low min v(lock) from=$&t_settled to=800n
end
let locked = (t_lock gt 0) and (lock_low gt supply/2)
let lock_cycles = floor((t_lock - 2n)/20n) + 1
echo "locked = $&locked"
echo "lock_cycles = $&lock_cycles"
meas tran cal_error_end find v(cal_error) at=800n
.endc

.end

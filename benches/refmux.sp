refmux testbench

vdd vdd 0 {vdd}

* stimulus
vck ck_src 0 pwl(0 0 1n 0 1.03n {vdd} 1.5n {vdd} 1.53n 0 2.5n 0 2.53n {vdd} 3n {vdd} 3.03n 0
+ 6n 0 6.03n {vdd} 8.4n {vdd} 8.43n 0 10n 0 10.03n {vdd} 11.5n {vdd})
vj j_src 0 pwl(0 0 2n 0 2.03n {vdd} 3.2n {vdd} 3.23n 0 5n 0 5.03n {vdd} 5.5n {vdd} 5.53n 0
+ 6.5n 0 6.53n {vdd} 8n {vdd} 8.03n 0 8.6n 0 8.63n {vdd} 9.6n {vdd} 9.63n 0)
vsel sel_src 0 pwl(0 {vdd} 4n {vdd} 4.03n 0 7n 0 7.03n {vdd} 7.6n {vdd} 7.63n 0 9n 0 9.03n {vdd}
+ 10.5n {vdd} 10.53n 0)
vlow low_src 0 0
vhigh high_src 0 {vdd}
xbck ckref ck_src vdd 0 sg13g2_buf_2
xbj j j_src vdd 0 sg13g2_buf_2
xbsel sel_ref sel_src vdd 0 sg13g2_buf_1
xbr r low_src vdd 0 sg13g2_buf_1
xbrst rst_n high_src vdd 0 sg13g2_buf_1

* refmux into its flop
xdut ckref j sel_ref s vdd 0 refmux
xflop s r rst_n a vdd 0 srflop
xla la a vdd 0 sg13g2_inv_4

.tran 5p 11.5n

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]

* path delays: reference with j low and high, loop with ckref low and high
meas tran ref_lo trig v(ckref) val=$&half rise=1 targ v(s) val=$&half rise=1
meas tran ref_hi trig v(ckref) val=$&half rise=2 targ v(s) val=$&half rise=2
meas tran loop_lo trig v(j) val=$&half rise=2 targ v(s) val=$&half rise=3
meas tran loop_hi trig v(j) val=$&half rise=3 targ v(s) val=$&half rise=4

* unselected input rising, s must stay low
meas tran blocked_j max v(s) from=2n to=2.45n
meas tran blocked_ck max v(s) from=6n to=6.45n

* select switching: both low, both high either way, and onto a low input
meas tran both_low max v(s) from=4n to=4.8n
meas tran both_high_up min v(s) from=7n to=7.5n
meas tran both_high_down min v(s) from=7.6n to=7.95n
meas tran fall_ck when v(s)=$&half fall=1 td=9n
meas tran fall_j when v(s)=$&half fall=1 td=10.5n
let after_ck = fall_ck + 100p
let after_j = fall_j + 100p
meas tran tail_ck find v(s) at=$&after_ck
meas tran tail_j find v(s) at=$&after_j
meas tran onto_low_ck max v(s) from=$&after_ck to=9.95n
meas tran onto_low_j max v(s) from=$&after_j to=11.5n

* enable overlap on both switch directions, must be positive
meas tran up_on when v(xdut.sel)=$&half rise=1 td=6.9n
meas tran up_off when v(xdut.selb)=$&half fall=1 td=6.9n
meas tran down_on when v(xdut.selb)=$&half rise=1 td=7.5n
meas tran down_off when v(xdut.sel)=$&half fall=1 td=7.5n

let ref_delay_ps = ref_lo*1e12
let loop_delay_ps = loop_lo*1e12
let path_mismatch_ps = 1e12*max(abs(ref_lo-loop_lo), abs(ref_hi-loop_hi))
let data_shift_ps = 1e12*max(abs(ref_lo-ref_hi), abs(loop_lo-loop_hi))
let blocked_mv = 1e3*max(blocked_j, blocked_ck)
let low_glitch_mv = 1e3*max(both_low, max(onto_low_ck-tail_ck, onto_low_j-tail_j))
let high_dip_mv = 1e3*(v(vdd)[0] - min(both_high_up, both_high_down))
let switch_fall_ps = 1e12*max(fall_ck-9n, fall_j-10.5n)
let overlap_ps = 1e12*min(up_off-up_on, down_off-down_on)
echo "ref_delay_ps = $&ref_delay_ps"
echo "loop_delay_ps = $&loop_delay_ps"
echo "path_mismatch_ps = $&path_mismatch_ps"
echo "data_shift_ps = $&data_shift_ps"
echo "blocked_mv = $&blocked_mv"
echo "low_glitch_mv = $&low_glitch_mv"
echo "high_dip_mv = $&high_dip_mv"
echo "switch_fall_ps = $&switch_fall_ps"
echo "overlap_ps = $&overlap_ps"
.endc
.end

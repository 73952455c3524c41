clkbuf testbench

vdd vdd 0 {vdd}

* a at 500 MHz with the edge rate of the flop output
va a_src 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
xba a a_src vdd 0 sg13g2_buf_8
xla1 la1 a vdd 0 sg13g2_inv_4
xla2 la2 a vdd 0 sg13g2_inv_2
xla3 la3 a vdd 0 sg13g2_inv_1
xwa a 0 cparasitic c={kwire*10f}

* supply through an ammeter for the buffer power
vmeas vdd vbuf 0
xdut a ckout vbuf 0 clkbuf

* clock-tree input, about 100 fF
xck1 ck1 ckout vdd 0 sg13g2_inv_16
xck2 ck2 ckout vdd 0 sg13g2_inv_16
xck3 ck3 ckout vdd 0 sg13g2_inv_4

.tran 5p 8.5n

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* third cycle
meas tran t_rise trig v(ckout) val=$&low rise=3 targ v(ckout) val=$&high rise=3
meas tran t_fall trig v(ckout) val=$&high fall=3 targ v(ckout) val=$&low fall=3
meas tran d_rise trig v(a) val=$&half rise=3 targ v(ckout) val=$&half rise=3
meas tran d_fall trig v(a) val=$&half fall=3 targ v(ckout) val=$&half fall=3
meas tran a_high trig v(a) val=$&half rise=3 targ v(a) val=$&half fall=3
meas tran ck_high trig v(ckout) val=$&half rise=3 targ v(ckout) val=$&half fall=3
meas tran i_avg avg i(vmeas) from=2.5n to=8.5n

let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let edge_diff_ps = 1e12*abs(t_rise - t_fall)
let delay_rise_ps = d_rise*1e12
let delay_fall_ps = d_fall*1e12
let duty_shift_pct = 100*(ck_high - a_high)/2n
let power_uw = 1e6*i_avg*v(vdd)[0]
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "edge_diff_ps = $&edge_diff_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_shift_pct = $&duty_shift_pct"
echo "power_uw = $&power_uw"
.endc
.end

duty stub, open-loop oscillator with inverter chains for the delay lines

vdd vdd 0 {vdd}

* stand-in delay line, about 0.9 ns, non-inverting
.subckt duty_stub_line in out vdd vss
xmpi n0 in vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 $ about 10 fF, like the line input
xmni n0 in vss vss sg13_lv_nmos w=2.2u l=0.13u $ about 10 fF, like the line input
xmp1 n1 n0 vdd vdd sg13_lv_pmos w=0.6u l=0.42u $ long channel sets the delay
xmn1 n1 n0 vss vss sg13_lv_nmos w=0.3u l=0.42u $ long channel sets the delay
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=0.6u l=0.42u $ long channel sets the delay
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.3u l=0.42u $ long channel sets the delay
xmp3 n3 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.42u $ long channel sets the delay
xmn3 n3 n2 vss vss sg13_lv_nmos w=0.3u l=0.42u $ long channel sets the delay
xmp4 n4 n3 vdd vdd sg13_lv_pmos w=0.6u l=0.42u $ long channel sets the delay
xmn4 n4 n3 vss vss sg13_lv_nmos w=0.3u l=0.42u $ long channel sets the delay
xmp5 n5 n4 vdd vdd sg13_lv_pmos w=0.6u l=0.42u $ long channel sets the delay
xmn5 n5 n4 vss vss sg13_lv_nmos w=0.3u l=0.42u $ long channel sets the delay
xmp6 n6 n5 vdd vdd sg13_lv_pmos w=0.6u l=0.42u $ long channel sets the delay
xmn6 n6 n5 vss vss sg13_lv_nmos w=0.3u l=0.42u $ long channel sets the delay
xmpo out n6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ output stage for about 20 fF
xmno out n6 vss vss sg13_lv_nmos w=1.5u l=0.13u $ output stage for about 20 fF
.ends duty_stub_line

* start edge, then the loop runs on j
vck ck_src 0 pwl(0 0 1n 0 1.03n {vdd} 11n {vdd} 11.03n 0)
vsel sel_src 0 pwl(0 {vdd} 1.6n {vdd} 1.63n 0)
vrst rst_src 0 pwl(0 0 0.5n 0 0.53n {vdd})
xbck ckref ck_src vdd 0 sg13g2_buf_2
xbsel sel_ref sel_src vdd 0 sg13g2_buf_1
xbrst rst_n rst_src vdd 0 sg13g2_buf_1

* oscillator
xmux ckref j sel_ref s vdd 0 refmux
xflop s b rst_n a vdd 0 srflop
xline1 a b vdd 0 duty_stub_line
xgate b bg vdd 0 gate
xline2 bg j vdd 0 duty_stub_line
xbuf a ckout vdd 0 clkbuf

* loads: divider, bbpd and wire on a, code registers and wire on b and j, bbpd on j
xla1 la1 a vdd 0 sg13g2_inv_2
xla2 la2 a vdd 0 sg13g2_inv_1
xwa a 0 cparasitic c={kwire*10f}
xlb lb b vdd 0 sg13g2_inv_2
xwb b 0 cparasitic c={kwire*5f}
xlj1 lj1 j vdd 0 sg13g2_inv_2
xlj2 lj2 j vdd 0 sg13g2_inv_1
xwj j 0 cparasitic c={kwire*5f}

* clock-tree input, about 100 fF
xck1 ck1 ckout vdd 0 sg13g2_inv_16
xck2 ck2 ckout vdd 0 sg13g2_inv_16
xck3 ck3 ckout vdd 0 sg13g2_inv_4

* Start from zero node voltages, because the operating point does not converge at ss and -40 C. Every
* measure starts at 0.6 ns to skip the start-up glitches, and reset holds srflop until then.
.tran 5p 60n uic

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]

* ten cycles after the start has settled
meas tran t_first when v(a)=$&half rise=6 td=0.6n
meas tran t_last when v(a)=$&half rise=16 td=0.6n
meas tran a_high trig v(a) val=$&half rise=6 td=0.6n targ v(a) val=$&half fall=6 td=0.6n
meas tran a_high2 trig v(a) val=$&half rise=15 td=0.6n targ v(a) val=$&half fall=15 td=0.6n
meas tran ck_high trig v(ckout) val=$&half rise=6 td=0.6n targ v(ckout) val=$&half fall=6 td=0.6n
meas tran ck_first when v(ckout)=$&half rise=6 td=0.6n
meas tran ck_last when v(ckout)=$&half rise=16 td=0.6n

* loop pieces in place, cycle 10
meas tran gate_delay trig v(b) val=$&half rise=10 td=0.6n targ v(bg) val=$&half rise=10 td=0.6n
meas tran reset_delay trig v(b) val=$&half rise=10 td=0.6n targ v(a) val=$&half fall=10 td=0.6n
meas tran set_delay trig v(s) val=$&half rise=11 td=0.6n targ v(a) val=$&half rise=11 td=0.6n
meas tran mux_delay trig v(j) val=$&half rise=10 td=0.6n targ v(s) val=$&half rise=11 td=0.6n
meas tran line1 trig v(a) val=$&half rise=10 td=0.6n targ v(b) val=$&half rise=10 td=0.6n
meas tran line2 trig v(bg) val=$&half rise=10 td=0.6n targ v(j) val=$&half rise=10 td=0.6n

* edges into the two lines
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran a_edge trig v(a) val=$&low rise=10 td=0.6n targ v(a) val=$&high rise=10 td=0.6n
meas tran bg_edge trig v(bg) val=$&low rise=10 td=0.6n targ v(bg) val=$&high rise=10 td=0.6n

let period = (t_last - t_first)/10
let freq_mhz = 1e-6/period
let duty_a_pct = 100*a_high/period
let duty_ck_pct = 100*ck_high/((ck_last - ck_first)/10)
let duty_drift_pct = 100*abs(a_high2 - a_high)/period
let gate_ps = gate_delay*1e12
* equal halves need gate = 2 reset - set - mux, with equal lines
let gate_target_ps = 1e12*(2*reset_delay - set_delay - mux_delay)
let gate_error_ps = gate_ps - gate_target_ps
let line_skew_ps = 1e12*(line2 - line1)
let reset_ps = reset_delay*1e12
let set_ps = set_delay*1e12
let mux_ps = mux_delay*1e12
let edge_skew_ps = 1e12*(bg_edge - a_edge)
echo "freq_mhz = $&freq_mhz"
echo "duty_a_pct = $&duty_a_pct"
echo "duty_ck_pct = $&duty_ck_pct"
echo "duty_drift_pct = $&duty_drift_pct"
echo "gate_ps = $&gate_ps"
echo "gate_target_ps = $&gate_target_ps"
echo "gate_error_ps = $&gate_error_ps"
echo "line_skew_ps = $&line_skew_ps"
echo "reset_ps = $&reset_ps"
echo "set_ps = $&set_ps"
echo "mux_ps = $&mux_ps"
echo "edge_skew_ps = $&edge_skew_ps"
.endc
.end

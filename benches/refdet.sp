refdet: a stopped reference flagged, no flag at 50 and 25 MHz, and the first edge after a stop starting a whole run

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* Reference: 50 MHz from 20 ns, stopped low after 80 ns, back at 400 ns, stopped high after 440 ns,
* back at 780 ns, then 25 MHz from 800 ns.
vck ck_src 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0
+ 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0
+ 400n 0 400.05n {vdd} 410n {vdd} 410.05n 0 420n 0 420.05n {vdd} 430n {vdd} 430.05n 0 440n 0 440.05n {vdd}
+ 770n {vdd} 770.05n 0 780n 0 780.05n {vdd} 790n {vdd} 790.05n 0 800n 0 800.05n {vdd} 820n {vdd} 820.05n 0
+ 840n 0 840.05n {vdd} 860n {vdd} 860.05n 0 880n 0 880.05n {vdd} 900n {vdd} 900.05n 0 920n 0 920.05n {vdd})
xbck ckref ck_src vddb 0 sg13g2_buf_4

* controller requests stay off, so only refdet holds the oscillator
vrq rq_src 0 {vdd}
xbrq1 osc_rst_n rq_src vddb 0 sg13g2_buf_1
xbrq2 div_preset_n rq_src vddb 0 sg13g2_buf_1

xdet ckref osc_rst_n div_preset_n no_ref osc_clr_n div_pre_n vdd 0 refdet

* oscillator, m = 8, with kit delay cells in place of the two lines
* The period is about 1.4 ns at tt, so that cycle 1 leaves refmux time to turn to j.
xmux ckref j sel_ref s vdd 0 refmux
xflop s b osc_clr_n a vdd 0 srflop
xdiv a div_pre_n 0 0 sel_ref ld clr first count3 count2 count1 count0 vdd 0 divider
xd1 b1 a vdd 0 sg13g2_dlygate4sd3_1
xd2 b2 b1 vdd 0 sg13g2_dlygate4sd1_1
xd3 b b2 vdd 0 sg13g2_buf_2
xd4 j1 b vdd 0 sg13g2_dlygate4sd3_1
xd5 j2 j1 vdd 0 sg13g2_dlygate4sd1_1
xd6 j j2 vdd 0 sg13g2_buf_2

* loads: controller on no_ref, bbpd on sel_ref and clr, codereg on ld
xlf lf no_ref vddb 0 sg13g2_inv_1
xls ls sel_ref vddb 0 sg13g2_inv_2
xlc lc clr vddb 0 sg13g2_inv_1
xll ll ld vddb 0 sg13g2_inv_2

* srflop's pulse generators need trtol=1 once the step may grow to 100 ps in the stops
.option trtol=1
.tran 10p 960n 0 100p uic

.control
set num_threads=1
run
let vh = @vdd[dc]/2

* flag times from the last edge before each stop
meas tran t_stop1 when v(ckref)=vh rise=4
meas tran t_flag1 when v(no_ref)=vh rise=1 td=85n
meas tran t_back1 when v(ckref)=vh rise=5
meas tran t_stop2 when v(ckref)=vh rise=7
meas tran t_flag2 when v(no_ref)=vh rise=1 td=445n
meas tran t_back2 when v(ckref)=vh rise=8
let flag1 = (t_flag1 - t_stop1)*1e9
let flag2 = (t_flag2 - t_stop2)*1e9
let flag_ns = flag1
let flag_min_ns = flag2
if flag2 gt flag1
  let flag_ns = flag2
  let flag_min_ns = flag1
end

* the flag ends with the first edge back
meas tran t_clear1 when v(no_ref)=vh fall=1 td=395n
meas tran t_clear2 when v(no_ref)=vh fall=1 td=775n
let clear_ps = (t_clear1 - t_back1)*1e12
if (t_clear2 - t_back2)*1e12 gt clear_ps
  let clear_ps = (t_clear2 - t_back2)*1e12
end

* the recharge must end the timeout inside its pulse, or the divider hold comes back
meas tran t_out1 when v(xdet.timeout)=vh fall=1 td=395n
meas tran t_pulse1 when v(xdet.pulse_n)=vh rise=1 td=399n
meas tran t_out2 when v(xdet.timeout)=vh fall=1 td=775n
meas tran t_pulse2 when v(xdet.pulse_n)=vh rise=1 td=779n
let recharge_margin_ns = (t_pulse1 - t_out1)*1e9
if (t_pulse2 - t_out2)*1e9 lt recharge_margin_ns
  let recharge_margin_ns = (t_pulse2 - t_out2)*1e9
end

* the divider is let go before a reaches its clock, and srflop before the edge
meas tran t_pre1 when v(div_pre_n)=vh rise=1 td=399n
meas tran t_ck1 when v(xdiv.ck)=vh rise=1 td=399n
meas tran t_pre2 when v(div_pre_n)=vh rise=1 td=779n
meas tran t_ck2 when v(xdiv.ck)=vh rise=1 td=779n
let divider_margin_ps = (t_ck1 - t_pre1)*1e12
if (t_ck2 - t_pre2)*1e12 lt divider_margin_ps
  let divider_margin_ps = (t_ck2 - t_pre2)*1e12
end
meas tran t_clr2 when v(osc_clr_n)=vh rise=1 td=760n
let srflop_margin_ns = (t_back2 - t_clr2)*1e9

* delay from the reference edge to a, after a stop and in normal running
meas tran t_a1 when v(a)=vh rise=1 td=399n
meas tran t_a2 when v(a)=vh rise=1 td=779n
meas tran t_ref6 when v(ckref)=vh rise=6
meas tran t_a6 when v(a)=vh rise=1 td=419n
let release_delay_ps = (t_a1 - t_back1)*1e12
if (t_a2 - t_back2)*1e12 gt release_delay_ps
  let release_delay_ps = (t_a2 - t_back2)*1e12
end
let normal_delay_ps = (t_a6 - t_ref6)*1e12

* state before the first edge and at the end of each stop: a low, sel_ref high
meas tran a_up find v(a) at=18n
meas tran sel_up find v(sel_ref) at=18n
meas tran a_stop1 find v(a) at=398n
meas tran sel_stop1 find v(sel_ref) at=398n
meas tran a_stop2 find v(a) at=760n
meas tran sel_stop2 find v(sel_ref) at=760n
let state_errors = (a_up gt 0.2*vh) + (sel_up lt 1.8*vh) + (a_stop1 gt 0.2*vh) + (sel_stop1 lt 1.8*vh)
let state_errors = state_errors + (a_stop2 gt 0.2*vh) + (sel_stop2 lt 1.8*vh)

echo "flag_ns = $&flag_ns"
echo "flag_min_ns = $&flag_min_ns"
echo "clear_ps = $&clear_ps"
echo "recharge_margin_ns = $&recharge_margin_ns"
echo "divider_margin_ps = $&divider_margin_ps"
echo "srflop_margin_ns = $&srflop_margin_ns"
echo "release_delay_ps = $&release_delay_ps"
echo "normal_delay_ps = $&normal_delay_ps"
echo "state_errors = $&state_errors"

* whole runs: eight rising edges of a after each reference edge, none while stopped
linearize v(a) v(no_ref)
let vh = @vdd[dc]/2
let dt = 10e-12
let nt = length(v(a))
let high = v(a) gt vh
let rises = (high[1,nt-1] - high[0,nt-2]) gt 0.5
compose starts values 20 40 60 80 400 420 440 780 800 840 880 920
compose stops values 40 60 80 399 420 440 760 800 840 880 920 958
let run_errors = 0
let k = 0
while k < 12
  let i1 = floor(starts[k]*1e-9/dt)
  let i2 = floor(stops[k]*1e-9/dt)
  let count = mean(rises[i1,i2])*(i2 - i1 + 1)
  if abs(count - 8) gt 0.5
    let run_errors = run_errors + 1
    let start = starts[k]
    echo "run from $&start ns: $&count edges of a"
  end
  let k = k + 1
end

* no flag while the reference runs, at 50 MHz or at 25 MHz
let flagged = v(no_ref) gt vh
let false_flags = 0
compose from values 21 401 781
compose to values 85 445 958
let k = 0
while k < 3
  let i1 = floor(from[k]*1e-9/dt)
  let i2 = floor(to[k]*1e-9/dt)
  let false_flags = false_flags + (vecmax(flagged[i1,i2]) gt 0.5)
  let k = k + 1
end

echo "run_errors = $&run_errors"
echo "false_flags = $&false_flags"
.endc

.end

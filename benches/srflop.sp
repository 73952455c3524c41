srflop testbench

vdd vdd 0 {vdd}

* stimulus
* rst_n low from power-up, released at 2 ns, asserted again at 6 ns while a is high
* and held through a rising s
vs s_src 0 pwl(0 0 3n 0 3.03n {vdd} 3.8n {vdd} 3.83n 0 5n 0 5.03n {vdd} 5.6n {vdd} 5.63n 0
+ 6.3n 0 6.33n {vdd} 6.6n {vdd} 6.63n 0)
vr r_src 0 pwl(0 0 4.5n 0 4.53n {vdd} 5.3n {vdd} 5.33n 0)
vrst rst_src 0 pwl(0 0 2n 0 2.03n {vdd} 6n {vdd} 6.03n 0 7n 0 7.03n {vdd})
xbrst rst_n rst_src vdd 0 sg13g2_buf_2

* flop starting with a high
* loads on a: line input, divider, bbpd, output buffer and wire
xbs s s_src vdd 0 sg13g2_buf_2
xbr r r_src vdd 0 sg13g2_buf_2
xhi s r rst_n a_hi vdd 0 srflop
xlhi1 lhi1 a_hi vdd 0 sg13g2_inv_4
xlhi2 lhi2 a_hi vdd 0 sg13g2_inv_2
xlhi3 lhi3 a_hi vdd 0 sg13g2_inv_1
xcbhi a_hi ck_hi vdd 0 clkbuf
xckhi1 ckl_hi1 ck_hi vdd 0 sg13g2_inv_16
xckhi2 ckl_hi2 ck_hi vdd 0 sg13g2_inv_16
xckhi3 ckl_hi3 ck_hi vdd 0 sg13g2_inv_4
xwhi a_hi 0 cparasitic c={kwire*10f}

* flop starting with a low
xbs2 s2 s_src vdd 0 sg13g2_buf_2
xbr2 r2 r_src vdd 0 sg13g2_buf_2
xlo s2 r2 rst_n a_lo vdd 0 srflop
xllo1 llo1 a_lo vdd 0 sg13g2_inv_4
xllo2 llo2 a_lo vdd 0 sg13g2_inv_2
xllo3 llo3 a_lo vdd 0 sg13g2_inv_1
xcblo a_lo ck_lo vdd 0 clkbuf
xcklo1 ckl_lo1 ck_lo vdd 0 sg13g2_inv_16
xcklo2 ckl_lo2 ck_lo vdd 0 sg13g2_inv_16
xcklo3 ckl_lo3 ck_lo vdd 0 sg13g2_inv_4
xwlo a_lo 0 cparasitic c={kwire*10f}

* overlap sweep: a is set at 3 ns, then r rises at 6 ns and s rises at the offset below
vro ro_src 0 pwl(0 0 6n 0 6.03n {vdd} 7n {vdd} 7.03n 0)
vrsto rsto_src 0 pwl(0 0 2n 0 2.03n {vdd})
xbrsto rsto_n rsto_src vdd 0 sg13g2_buf_2
* offset -40 ps
vso1 so1_src 0 pwl(0 0 3n 0 3.03n {vdd} 3.8n {vdd} 3.83n 0 5960p 0 5990p {vdd} 7n {vdd} 7.03n 0)
xbso1 so1 so1_src vdd 0 sg13g2_buf_2
xbro1 ro1 ro_src vdd 0 sg13g2_buf_2
xo1 so1 ro1 rsto_n ao1 vdd 0 srflop
xlo1a lo1a ao1 vdd 0 sg13g2_inv_4
xlo1b lo1b ao1 vdd 0 sg13g2_inv_2
xlo1c lo1c ao1 vdd 0 sg13g2_inv_1
xlo1d lo1d ao1 vdd 0 sg13g2_inv_1
xwo1 ao1 0 cparasitic c={kwire*10f}
* offset 20 ps
vso2 so2_src 0 pwl(0 0 3n 0 3.03n {vdd} 3.8n {vdd} 3.83n 0 6020p 0 6050p {vdd} 7n {vdd} 7.03n 0)
xbso2 so2 so2_src vdd 0 sg13g2_buf_2
xbro2 ro2 ro_src vdd 0 sg13g2_buf_2
xo2 so2 ro2 rsto_n ao2 vdd 0 srflop
xlo2a lo2a ao2 vdd 0 sg13g2_inv_4
xlo2b lo2b ao2 vdd 0 sg13g2_inv_2
xlo2c lo2c ao2 vdd 0 sg13g2_inv_1
xlo2d lo2d ao2 vdd 0 sg13g2_inv_1
xwo2 ao2 0 cparasitic c={kwire*10f}
* offset 60 ps
vso3 so3_src 0 pwl(0 0 3n 0 3.03n {vdd} 3.8n {vdd} 3.83n 0 6060p 0 6090p {vdd} 7n {vdd} 7.03n 0)
xbso3 so3 so3_src vdd 0 sg13g2_buf_2
xbro3 ro3 ro_src vdd 0 sg13g2_buf_2
xo3 so3 ro3 rsto_n ao3 vdd 0 srflop
xlo3a lo3a ao3 vdd 0 sg13g2_inv_4
xlo3b lo3b ao3 vdd 0 sg13g2_inv_2
xlo3c lo3c ao3 vdd 0 sg13g2_inv_1
xlo3d lo3d ao3 vdd 0 sg13g2_inv_1
xwo3 ao3 0 cparasitic c={kwire*10f}
* offset 100 ps
vso4 so4_src 0 pwl(0 0 3n 0 3.03n {vdd} 3.8n {vdd} 3.83n 0 6100p 0 6130p {vdd} 7n {vdd} 7.03n 0)
xbso4 so4 so4_src vdd 0 sg13g2_buf_2
xbro4 ro4 ro_src vdd 0 sg13g2_buf_2
xo4 so4 ro4 rsto_n ao4 vdd 0 srflop
xlo4a lo4a ao4 vdd 0 sg13g2_inv_4
xlo4b lo4b ao4 vdd 0 sg13g2_inv_2
xlo4c lo4c ao4 vdd 0 sg13g2_inv_1
xlo4d lo4d ao4 vdd 0 sg13g2_inv_1
xwo4 ao4 0 cparasitic c={kwire*10f}
* offset 140 ps
vso5 so5_src 0 pwl(0 0 3n 0 3.03n {vdd} 3.8n {vdd} 3.83n 0 6140p 0 6170p {vdd} 7n {vdd} 7.03n 0)
xbso5 so5 so5_src vdd 0 sg13g2_buf_2
xbro5 ro5 ro_src vdd 0 sg13g2_buf_2
xo5 so5 ro5 rsto_n ao5 vdd 0 srflop
xlo5a lo5a ao5 vdd 0 sg13g2_inv_4
xlo5b lo5b ao5 vdd 0 sg13g2_inv_2
xlo5c lo5c ao5 vdd 0 sg13g2_inv_1
xlo5d lo5d ao5 vdd 0 sg13g2_inv_1
xwo5 ao5 0 cparasitic c={kwire*10f}
* offset 180 ps
vso6 so6_src 0 pwl(0 0 3n 0 3.03n {vdd} 3.8n {vdd} 3.83n 0 6180p 0 6210p {vdd} 7n {vdd} 7.03n 0)
xbso6 so6 so6_src vdd 0 sg13g2_buf_2
xbro6 ro6 ro_src vdd 0 sg13g2_buf_2
xo6 so6 ro6 rsto_n ao6 vdd 0 srflop
xlo6a lo6a ao6 vdd 0 sg13g2_inv_4
xlo6b lo6b ao6 vdd 0 sg13g2_inv_2
xlo6c lo6c ao6 vdd 0 sg13g2_inv_1
xlo6d lo6d ao6 vdd 0 sg13g2_inv_1
xwo6 ao6 0 cparasitic c={kwire*10f}
* offset 220 ps
vso7 so7_src 0 pwl(0 0 3n 0 3.03n {vdd} 3.8n {vdd} 3.83n 0 6220p 0 6250p {vdd} 7n {vdd} 7.03n 0)
xbso7 so7 so7_src vdd 0 sg13g2_buf_2
xbro7 ro7 ro_src vdd 0 sg13g2_buf_2
xo7 so7 ro7 rsto_n ao7 vdd 0 srflop
xlo7a lo7a ao7 vdd 0 sg13g2_inv_4
xlo7b lo7b ao7 vdd 0 sg13g2_inv_2
xlo7c lo7c ao7 vdd 0 sg13g2_inv_1
xlo7d lo7d ao7 vdd 0 sg13g2_inv_1
xwo7 ao7 0 cparasitic c={kwire*10f}
* offset 260 ps
vso8 so8_src 0 pwl(0 0 3n 0 3.03n {vdd} 3.8n {vdd} 3.83n 0 6260p 0 6290p {vdd} 7n {vdd} 7.03n 0)
xbso8 so8 so8_src vdd 0 sg13g2_buf_2
xbro8 ro8 ro_src vdd 0 sg13g2_buf_2
xo8 so8 ro8 rsto_n ao8 vdd 0 srflop
xlo8a lo8a ao8 vdd 0 sg13g2_inv_4
xlo8b lo8b ao8 vdd 0 sg13g2_inv_2
xlo8c lo8c ao8 vdd 0 sg13g2_inv_1
xlo8d lo8d ao8 vdd 0 sg13g2_inv_1
xwo8 ao8 0 cparasitic c={kwire*10f}

.ic v(xhi.q)=0 v(xlo.q)={vdd}

.tran 5p 8n

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* clear while rst_n is low, from power-up and while running
meas tran clear_time when v(a_hi)=$&half fall=1
meas tran hi_late max v(a_hi) from=0.5n to=2.9n
meas tran lo_late max v(a_lo) from=0 to=2.9n
meas tran clear_run trig v(rst_n) val=$&half fall=1 td=5.5n targ v(a_hi) val=$&half fall=1 td=5.9n
meas tran cleared when v(a_hi)=$&half fall=1 td=5.9n
let held_from = cleared + 60p
meas tran held_run max v(a_hi) from=$&held_from to=7n

* plain set and reset
meas tran set_pulse trig v(s) val=$&half rise=1 td=2.5n targ v(xhi.sdb) val=$&half fall=1 td=2.5n
meas tran reset_pulse trig v(xhi.rpb) val=$&half fall=1 td=4n targ v(xhi.rpb) val=$&half rise=1 td=4n
meas tran set_delay trig v(s) val=$&half rise=1 td=2.5n targ v(a_hi) val=$&half rise=1 td=2.5n
meas tran reset_delay trig v(r) val=$&half rise=1 td=4n targ v(a_hi) val=$&half fall=1 td=4n
meas tran set_delay_lo trig v(s2) val=$&half rise=1 td=2.5n targ v(a_lo) val=$&half rise=1 td=2.5n
meas tran reset_delay_lo trig v(r2) val=$&half rise=1 td=4n targ v(a_lo) val=$&half fall=1 td=4n
meas tran a_rise trig v(a_hi) val=$&low rise=1 td=2.5n targ v(a_hi) val=$&high rise=1 td=2.5n
meas tran a_fall trig v(a_hi) val=$&high fall=1 td=4n targ v(a_hi) val=$&low fall=1 td=4n

* overlap sweep
* A flop that sets again must stay low for at least its own reset pulse. A flop that
* stays low must show no bump on a, and every flop must end the event on a rail.
let reset_count = 0
let min_margin = 1
let worst_bump = 0
let worst_end = 0
let slowest = 0
meas tran pfall when v(xo1.rpb)=$&half fall=1 td=5.9n
meas tran prise when v(xo1.rpb)=$&half rise=1 td=5.9n
meas tran afall when v(ao1)=$&half fall=1 td=5.9n
meas tran aend find v(ao1) at=7n
let worst_end = max(worst_end, min(aend, v(vdd)[0] - aend))
if aend > half
  meas tran arise when v(ao1)=$&half rise=1 td=5.9n
  meas tran aslow trig v(ao1) val=$&low rise=1 td=5.9n targ v(ao1) val=$&high rise=1 td=5.9n
  let reset_count = reset_count + 1
  let min_margin = min(min_margin, (arise - afall) - (prise - pfall))
  let slowest = max(slowest, aslow)
else
  let tstart = afall + 60p
  meas tran bump max v(ao1) from=$&tstart to=7n
  let worst_bump = max(worst_bump, bump)
end

meas tran pfall when v(xo2.rpb)=$&half fall=1 td=5.9n
meas tran prise when v(xo2.rpb)=$&half rise=1 td=5.9n
meas tran afall when v(ao2)=$&half fall=1 td=5.9n
meas tran aend find v(ao2) at=7n
let worst_end = max(worst_end, min(aend, v(vdd)[0] - aend))
if aend > half
  meas tran arise when v(ao2)=$&half rise=1 td=5.9n
  meas tran aslow trig v(ao2) val=$&low rise=1 td=5.9n targ v(ao2) val=$&high rise=1 td=5.9n
  let reset_count = reset_count + 1
  let min_margin = min(min_margin, (arise - afall) - (prise - pfall))
  let slowest = max(slowest, aslow)
else
  let tstart = afall + 60p
  meas tran bump max v(ao2) from=$&tstart to=7n
  let worst_bump = max(worst_bump, bump)
end

meas tran pfall when v(xo3.rpb)=$&half fall=1 td=5.9n
meas tran prise when v(xo3.rpb)=$&half rise=1 td=5.9n
meas tran afall when v(ao3)=$&half fall=1 td=5.9n
meas tran aend find v(ao3) at=7n
let worst_end = max(worst_end, min(aend, v(vdd)[0] - aend))
if aend > half
  meas tran arise when v(ao3)=$&half rise=1 td=5.9n
  meas tran aslow trig v(ao3) val=$&low rise=1 td=5.9n targ v(ao3) val=$&high rise=1 td=5.9n
  let reset_count = reset_count + 1
  let min_margin = min(min_margin, (arise - afall) - (prise - pfall))
  let slowest = max(slowest, aslow)
else
  let tstart = afall + 60p
  meas tran bump max v(ao3) from=$&tstart to=7n
  let worst_bump = max(worst_bump, bump)
end

meas tran pfall when v(xo4.rpb)=$&half fall=1 td=5.9n
meas tran prise when v(xo4.rpb)=$&half rise=1 td=5.9n
meas tran afall when v(ao4)=$&half fall=1 td=5.9n
meas tran aend find v(ao4) at=7n
let worst_end = max(worst_end, min(aend, v(vdd)[0] - aend))
if aend > half
  meas tran arise when v(ao4)=$&half rise=1 td=5.9n
  meas tran aslow trig v(ao4) val=$&low rise=1 td=5.9n targ v(ao4) val=$&high rise=1 td=5.9n
  let reset_count = reset_count + 1
  let min_margin = min(min_margin, (arise - afall) - (prise - pfall))
  let slowest = max(slowest, aslow)
else
  let tstart = afall + 60p
  meas tran bump max v(ao4) from=$&tstart to=7n
  let worst_bump = max(worst_bump, bump)
end

meas tran pfall when v(xo5.rpb)=$&half fall=1 td=5.9n
meas tran prise when v(xo5.rpb)=$&half rise=1 td=5.9n
meas tran afall when v(ao5)=$&half fall=1 td=5.9n
meas tran aend find v(ao5) at=7n
let worst_end = max(worst_end, min(aend, v(vdd)[0] - aend))
if aend > half
  meas tran arise when v(ao5)=$&half rise=1 td=5.9n
  meas tran aslow trig v(ao5) val=$&low rise=1 td=5.9n targ v(ao5) val=$&high rise=1 td=5.9n
  let reset_count = reset_count + 1
  let min_margin = min(min_margin, (arise - afall) - (prise - pfall))
  let slowest = max(slowest, aslow)
else
  let tstart = afall + 60p
  meas tran bump max v(ao5) from=$&tstart to=7n
  let worst_bump = max(worst_bump, bump)
end

meas tran pfall when v(xo6.rpb)=$&half fall=1 td=5.9n
meas tran prise when v(xo6.rpb)=$&half rise=1 td=5.9n
meas tran afall when v(ao6)=$&half fall=1 td=5.9n
meas tran aend find v(ao6) at=7n
let worst_end = max(worst_end, min(aend, v(vdd)[0] - aend))
if aend > half
  meas tran arise when v(ao6)=$&half rise=1 td=5.9n
  meas tran aslow trig v(ao6) val=$&low rise=1 td=5.9n targ v(ao6) val=$&high rise=1 td=5.9n
  let reset_count = reset_count + 1
  let min_margin = min(min_margin, (arise - afall) - (prise - pfall))
  let slowest = max(slowest, aslow)
else
  let tstart = afall + 60p
  meas tran bump max v(ao6) from=$&tstart to=7n
  let worst_bump = max(worst_bump, bump)
end

meas tran pfall when v(xo7.rpb)=$&half fall=1 td=5.9n
meas tran prise when v(xo7.rpb)=$&half rise=1 td=5.9n
meas tran afall when v(ao7)=$&half fall=1 td=5.9n
meas tran aend find v(ao7) at=7n
let worst_end = max(worst_end, min(aend, v(vdd)[0] - aend))
if aend > half
  meas tran arise when v(ao7)=$&half rise=1 td=5.9n
  meas tran aslow trig v(ao7) val=$&low rise=1 td=5.9n targ v(ao7) val=$&high rise=1 td=5.9n
  let reset_count = reset_count + 1
  let min_margin = min(min_margin, (arise - afall) - (prise - pfall))
  let slowest = max(slowest, aslow)
else
  let tstart = afall + 60p
  meas tran bump max v(ao7) from=$&tstart to=7n
  let worst_bump = max(worst_bump, bump)
end

meas tran pfall when v(xo8.rpb)=$&half fall=1 td=5.9n
meas tran prise when v(xo8.rpb)=$&half rise=1 td=5.9n
meas tran afall when v(ao8)=$&half fall=1 td=5.9n
meas tran aend find v(ao8) at=7n
let worst_end = max(worst_end, min(aend, v(vdd)[0] - aend))
if aend > half
  meas tran arise when v(ao8)=$&half rise=1 td=5.9n
  meas tran aslow trig v(ao8) val=$&low rise=1 td=5.9n targ v(ao8) val=$&high rise=1 td=5.9n
  let reset_count = reset_count + 1
  let min_margin = min(min_margin, (arise - afall) - (prise - pfall))
  let slowest = max(slowest, aslow)
else
  let tstart = afall + 60p
  meas tran bump max v(ao8) from=$&tstart to=7n
  let worst_bump = max(worst_bump, bump)
end

let clear_ps = clear_time*1e12
let clear_high_mv = 1e3*max(max(hi_late, lo_late), held_run)
let clear_run_ps = clear_run*1e12
let set_pulse_ps = set_pulse*1e12
let reset_pulse_ps = reset_pulse*1e12
let set_delay_ps = set_delay*1e12
let reset_delay_ps = reset_delay*1e12
let state_skew_ps = 1e12*max(abs(set_delay-set_delay_lo), abs(reset_delay-reset_delay_lo))
let a_rise_ps = a_rise*1e12
let a_fall_ps = a_fall*1e12
let overlap_sets = reset_count
let overlap_margin_ps = min_margin*1e12
let overlap_bump_mv = worst_bump*1e3
let overlap_end_mv = worst_end*1e3
let overlap_slowest_rise_ps = slowest*1e12
echo "clear_ps = $&clear_ps"
echo "clear_high_mv = $&clear_high_mv"
echo "clear_run_ps = $&clear_run_ps"
echo "set_pulse_ps = $&set_pulse_ps"
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "set_delay_ps = $&set_delay_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "state_skew_ps = $&state_skew_ps"
echo "a_rise_ps = $&a_rise_ps"
echo "a_fall_ps = $&a_fall_ps"
echo "overlap_sets = $&overlap_sets"
echo "overlap_margin_ps = $&overlap_margin_ps"
echo "overlap_bump_mv = $&overlap_bump_mv"
echo "overlap_end_mv = $&overlap_end_mv"
echo "overlap_slowest_rise_ps = $&overlap_slowest_rise_ps"
.endc
.end

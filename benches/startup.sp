startup: supply from zero with srflop forced either way, controller reset let go while ckref is low, then the first reference edge

.include circuit/dline.spice
.include circuit/osc.spice
.include circuit/core.spice

* srflop's latch node at power-up, vdd (a low) in the first run and 0 (a high) in the second
.param q_start = {vdd}
.ic v(xcore.xosc.xflop.q)={q_start} v(xcore.xosc.xflop.qk)={vdd-q_start}

vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0

* one reference edge while the controller is still in reset, then the counted edge at 16 ns
vck ck_src 0 pwl(0 0 4n 0 4.05n {vdd} 9n {vdd} 9.05n 0 16n 0 16.05n {vdd} 26n {vdd} 26.05n 0)
xbck ckref ck_src vdd vss sg13g2_buf_4

* controller held in reset from power-up and let go at 12 ns; code band 0, C = 0, m = 8, n = 0
vrst rst_src 0 pwl(0 0 12n 0 12.05n {vdd})
xbr1 osc_rst_n rst_src vdd vss sg13g2_buf_1
xbr2 div_preset_n rst_src vdd vss sg13g2_buf_1
xcore ckref vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ osc_rst_n div_preset_n early overrun no_ref clk_ctl ckout a j sel_ref vdd vss core

* loads: clock tree on ckout, controller on its inputs
xload ckout vss cap_cmim w=8.1u l=8.1u
xle le early vdd vss sg13g2_inv_1
xlo lo overrun vdd vss sg13g2_inv_1
xln ln no_ref vdd vss sg13g2_inv_1
xlc lc clk_ctl vdd vss sg13g2_inv_2

* srflop's pulse generators need trtol=1 once the step grows in the quiet stretches
.option trtol=1
.tran 10p 60n 0 50p uic

.control
set num_threads=1
set errors = 0
set first = 0
let k = 0
while k < 2
  if k eq 1
    alterparam q_start = 0
    reset
  end
  run
  let vh = 0.5*v(vdd)[length(v(vdd)) - 1]
  meas tran a_ramp max v(a) from=0 to=2n
  meas tran a_wait find v(a) at=15.5n
  meas tran sel_wait find v(sel_ref) at=15.5n
  meas tran t_ref when v(ckref)=vh rise=2
  meas tran t_a when v(a)=vh rise=1 td=15.9n
  meas tran t_sel when v(sel_ref)=vh rise=1 td=16.5n
  meas tran a_end find v(a) at=59n
  meas tran sel_end find v(sel_ref) at=59n
  let bad = (a_wait gt 0.2*vh) + (sel_wait lt 1.8*vh) + (a_end gt 0.2*vh) + (sel_end lt 1.8*vh)
  let delay = (t_a - t_ref)*1e12
  set bad = "$&bad"
  set delay = "$&delay"
  set tsel = "$&t_sel"
  set half = "$&vh"
  echo "state $&k: a peaks at $&a_ramp V in the ramp, first edge $&delay ps after the reference"

  * eight rises of a from the counted edge, the last one before sel_ref rises, and none after
  linearize v(a)
  let dt = 10e-12
  let high = v(a) gt $half
  let nt = length(high)
  let rises = (high[1,nt-1] - high[0,nt-2]) gt 0.5
  let i1 = floor(15.9e-9/dt)
  let i2 = floor($tsel/dt)
  let whole = mean(rises[i1,i2])*(i2 - i1 + 1)
  let after = mean(rises[i2,nt-2])*(nt - 1 - i2)
  let sum = $errors + $bad + (abs(whole - 8) gt 0.5) + (after gt 0.5)
  echo "state $&k: $&whole edges of a in the first run, $&after after it"
  set errors = "$&sum"
  let worst = $first
  if $delay gt worst
    let worst = $delay
  end
  set first = "$&worst"
  let k = k + 1
end
echo "startup_errors = $errors"
echo "first_edge_ps = $first"
.endc

.end

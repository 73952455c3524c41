startup_bypass: bypass passes one cycle a reference edge, and its release just after an edge leaves no dead oscillator

.include circuit/dline.spice
.include circuit/osc.spice
.include circuit/core.spice

vdd vdd 0 {vdd}
vss vss 0 0

* reference from 20 ns, 15 ns a period to keep the run short; a run at band 0, C = 0 takes 10 to 13 ns
vck ck_src 0 pulse(0 {vdd} 20n 50p 50p 7.45n 15n)
xbck ckref ck_src vdd vss sg13g2_buf_4

* Controller: reset for the first 8 ns, then bypass. Bypass is let go 150, 400 and 900 ps after the
* reference edges at 35, 65 and 95 ns, and taken again at 63.5 and 93.5 ns while ckref is low, after
* the whole run that follows each release.
* Code band 0, C = 0, m = 8, n = 0.
vrst rst_src 0 pwl(0 0 8n 0 8.05n {vdd})
vbyp byp_src 0 pwl(0 0 35.15n 0 35.2n {vdd} 63.5n {vdd} 63.55n 0 65.4n 0 65.45n {vdd} 93.5n {vdd} 93.55n 0
+ 95.9n 0 95.95n {vdd})
xbr osc_rst_n rst_src vdd vss sg13g2_buf_1
xbb div_preset_n byp_src vdd vss sg13g2_buf_1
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
.tran 10p 125n 0 50p uic

.control
set num_threads=1
run
linearize v(a)
let vh = @vdd[dc]/2
let dt = 10e-12
let high = v(a) gt vh
let nt = length(high)
let rises = (high[1,nt-1] - high[0,nt-2]) gt 0.5

* Rises of a in each reference period from 20 ns: one in bypass (period 0) and in the period of each
* release (1, 3 and 5), whose edge bypass still passes, then a whole run of eight (2, 4 and 6).
let bypass_errors = 0
let release_errors = 0
let p = 0
while p < 7
  let i1 = floor((20e-9 + p*15e-9)/dt)
  let i2 = floor((35e-9 + p*15e-9)/dt) - 1
  let count = mean(rises[i1,i2])*(i2 - i1 + 1)
  let odd = p - 2*floor(p/2)
  if odd
    let bypass_errors = bypass_errors + (abs(count - 1) gt 0.5)
  else
    if p eq 0
      let bypass_errors = bypass_errors + (abs(count - 1) gt 0.5)
    else
      let release_errors = release_errors + (abs(count - 8) gt 0.5)
    end
  end
  echo "period $&p: $&count rises of a"
  let p = p + 1
end
echo "bypass_errors = $&bypass_errors"
echo "release_errors = $&release_errors"
.endc

.end

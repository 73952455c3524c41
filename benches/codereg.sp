codereg bench: load enable, outputs together, setup and hold

vdd vdd 0 {vdd}

* clock, the line output in use
vclk sclk 0 pwl(
+ 0p 0 980p 0 1020p {vdd} 1980p {vdd} 2020p 0 2980p 0
+ 3020p {vdd} 3980p {vdd} 4020p 0 4980p 0 5020p {vdd} 5980p {vdd}
+ 6020p 0 6980p 0 7020p {vdd} 7980p {vdd} 8020p 0 8980p 0
+ 9020p {vdd} 9980p {vdd} 10020p 0 10980p 0 11020p {vdd} 11980p {vdd}
+ 12020p 0 12980p 0 13020p {vdd} 13980p {vdd} 14020p 0 14980p 0
+ 15020p {vdd} 15980p {vdd} 16020p 0 16980p 0 17020p {vdd} 17980p {vdd}
+ 18020p 0 18980p 0 19020p {vdd} 19980p {vdd} 20020p 0)
xbclk clk sclk vdd 0 sg13g2_buf_4

* load enable and code
vld sld 0 pwl(
+ 0p {vdd} 9980p {vdd} 10020p 0 11980p 0 12020p {vdd})
xbld ld sld vdd 0 sg13g2_buf_1
vd_band1 sd_band1 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 7980p 0
+ 8020p {vdd} 9980p {vdd} 10020p 0 16914p 0 16954p {vdd} 18914p {vdd}
+ 18954p 0)
xbd_band1 d_band1 sd_band1 vdd 0 sg13g2_buf_1
vd_band0 sd_band0 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 5980p 0
+ 6020p {vdd} 7980p {vdd} 8020p 0 9980p 0 10020p {vdd} 13980p {vdd}
+ 14020p 0 16926p 0 16966p {vdd} 18926p {vdd} 18966p 0)
xbd_band0 d_band0 sd_band0 vdd 0 sg13g2_buf_1
vd_selg4 sd_selg4 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 7980p 0
+ 8020p {vdd} 9980p {vdd} 10020p 0 16938p 0 16978p {vdd} 18938p {vdd}
+ 18978p 0)
xbd_selg4 d_selg4 sd_selg4 vdd 0 sg13g2_buf_1
vd_selg3 sd_selg3 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 5980p 0
+ 6020p {vdd} 7980p {vdd} 8020p 0 9980p 0 10020p {vdd} 13980p {vdd}
+ 14020p 0 16950p 0 16990p {vdd} 18950p {vdd} 18990p 0)
xbd_selg3 d_selg3 sd_selg3 vdd 0 sg13g2_buf_1
vd_selg2 sd_selg2 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 7980p 0
+ 8020p {vdd} 9980p {vdd} 10020p 0 16962p 0 17002p {vdd} 18962p {vdd}
+ 19002p 0)
xbd_selg2 d_selg2 sd_selg2 vdd 0 sg13g2_buf_1
vd_selg1 sd_selg1 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 5980p 0
+ 6020p {vdd} 7980p {vdd} 8020p 0 9980p 0 10020p {vdd} 13980p {vdd}
+ 14020p 0 16974p 0 17014p {vdd} 18974p {vdd} 19014p 0)
xbd_selg1 d_selg1 sd_selg1 vdd 0 sg13g2_buf_1
vd_selg0 sd_selg0 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 7980p 0
+ 8020p {vdd} 9980p {vdd} 10020p 0 16986p 0 17026p {vdd} 18986p {vdd}
+ 19026p 0)
xbd_selg0 d_selg0 sd_selg0 vdd 0 sg13g2_buf_1
vd_seln3 sd_seln3 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 5980p 0
+ 6020p {vdd} 7980p {vdd} 8020p 0 9980p 0 10020p {vdd} 13980p {vdd}
+ 14020p 0 16998p 0 17038p {vdd} 18998p {vdd} 19038p 0)
xbd_seln3 d_seln3 sd_seln3 vdd 0 sg13g2_buf_1
vd_seln2 sd_seln2 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 7980p 0
+ 8020p {vdd} 9980p {vdd} 10020p 0 17010p 0 17050p {vdd} 19010p {vdd}
+ 19050p 0)
xbd_seln2 d_seln2 sd_seln2 vdd 0 sg13g2_buf_1
vd_seln1 sd_seln1 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 5980p 0
+ 6020p {vdd} 7980p {vdd} 8020p 0 9980p 0 10020p {vdd} 13980p {vdd}
+ 14020p 0 17022p 0 17062p {vdd} 19022p {vdd} 19062p 0)
xbd_seln1 d_seln1 sd_seln1 vdd 0 sg13g2_buf_1
vd_seln0 sd_seln0 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 7980p 0
+ 8020p {vdd} 9980p {vdd} 10020p 0 17034p 0 17074p {vdd} 19034p {vdd}
+ 19074p 0)
xbd_seln0 d_seln0 sd_seln0 vdd 0 sg13g2_buf_1
vd_eps sd_eps 0 pwl(
+ 0p 0 1980p 0 2020p {vdd} 3980p {vdd} 4020p 0 5980p 0
+ 6020p {vdd} 7980p {vdd} 8020p 0 9980p 0 10020p {vdd} 13980p {vdd}
+ 14020p 0 17046p 0 17086p {vdd} 19046p {vdd} 19086p 0)
xbd_eps d_eps sd_eps vdd 0 sg13g2_buf_1

xdut clk ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps vdd 0 codereg

* next stages: the interpolator decoder, and coarse inputs as kit inverters
xbe ein shi vdd 0 sg13g2_buf_1
xbo oin shi vdd 0 sg13g2_buf_1
vhi shi 0 {vdd}
xinterp ein oin selg0 seln3 seln2 seln1 seln0 eps iout vdd 0 interp
xiload nc_i iout vdd 0 sg13g2_inv_4
xl_band1 nc_band1 band1 vdd 0 sg13g2_inv_2
xl_band0 nc_band0 band0 vdd 0 sg13g2_inv_2
xl_selg4 nc_selg4 selg4 vdd 0 sg13g2_inv_2
xl_selg3 nc_selg3 selg3 vdd 0 sg13g2_inv_2
xl_selg2 nc_selg2 selg2 vdd 0 sg13g2_inv_2
xl_selg1 nc_selg1 selg1 vdd 0 sg13g2_inv_2
xl_selg0 nc_selg0 selg0 vdd 0 sg13g2_inv_2
xw_band1 band1 0 cparasitic c={kwire*5f}
xw_band0 band0 0 cparasitic c={kwire*5f}
xw_selg4 selg4 0 cparasitic c={kwire*5f}
xw_selg3 selg3 0 cparasitic c={kwire*5f}
xw_selg2 selg2 0 cparasitic c={kwire*5f}
xw_selg1 selg1 0 cparasitic c={kwire*5f}
xw_selg0 selg0 0 cparasitic c={kwire*5f}
xw_seln3 seln3 0 cparasitic c={kwire*5f}
xw_seln2 seln2 0 cparasitic c={kwire*5f}
xw_seln1 seln1 0 cparasitic c={kwire*5f}
xw_seln0 seln0 0 cparasitic c={kwire*5f}
xw_eps eps 0 cparasitic c={kwire*5f}

.tran 5p 21500p

.control
set num_threads=1
run
let vh = v(vdd)[0] / 2

* clock to output and spread: every bit rises, every bit falls, then half of each
let spread = 0
let cq = vector(3)
let k = 0
foreach at 2900p 4900p 8900p
  meas tran tclk when v(clk)=$&vh rise=1 td=$at
  let first = 1
  let last = 0
  foreach b band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps
    meas tran tq when v($b)=$&vh cross=1 td=$at
    let first = min(first, tq)
    let last = max(last, tq)
  end
  let cq[k] = (last - tclk) * 1e12
  let spread = max(spread, (last - first) * 1e12)
  let k = k + 1
end
let cq_rise = cq[0]
let cq_fall = cq[1]
echo clk_to_q_rise_ps = $&cq_rise
echo clk_to_q_fall_ps = $&cq_fall
echo output_spread_ps = $&spread

* ld low: eps moves, the rest hold
let held = 1
let i = 0
foreach b band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps
  meas tran before find v($b) at=10800p
  meas tran after find v($b) at=11500p
  let moved = abs(after - before) gt vh
  if i < 11
    let held = held * (1 - moved)
  else
    let eps_moved = moved
  end
  let i = i + 1
end
echo ld_low_holds = $&held
echo eps_loads_every_edge = $&eps_moved

* capture against the data edge at the pin: the latest edge still taken, the earliest one ignored
let new_rise = -1000
let new_fall = -1000
let old_rise = 1000
let old_fall = 1000
meas tran clk_rise when v(clk)=$&vh rise=1 td=16800p
meas tran clk_fall when v(clk)=$&vh rise=1 td=18800p
foreach b band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps
  meas tran data_rise when v(d_$b)=$&vh rise=1 td=16800p
  meas tran data_fall when v(d_$b)=$&vh fall=1 td=18800p
  meas tran capture_rise find v($b) at=17800p
  meas tran capture_fall find v($b) at=19800p
  let offset_rise = (data_rise - clk_rise) * 1e12
  let offset_fall = (data_fall - clk_fall) * 1e12
  if capture_rise gt vh
    let new_rise = max(new_rise, offset_rise)
  else
    let old_rise = min(old_rise, offset_rise)
  end
  if capture_fall lt vh
    let new_fall = max(new_fall, offset_fall)
  else
    let old_fall = min(old_fall, offset_fall)
  end
end
let setup = max(-new_rise, -new_fall)
let hold = max(old_rise, old_fall)
echo setup_ps = $&setup
echo hold_ps = $&hold
.endc

.end

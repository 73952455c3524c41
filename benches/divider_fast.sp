divider counts, ld, clr and sel_ref at a near the fastest oscillator

vdd vdd 0 {vdd}

* a runs at 1.2 times the oscillator's expected top frequency at the corner, picked by the supply
.param fa = {vdd > 1.23 ? 2.4e9 : (vdd < 1.17 ? 1.0e9 : 1.5e9)}
.param tp = {1/fa}
.param t0 = 1n
vtp tp_value 0 {tp}
rtp tp_value 0 1k
va asrc 0 pulse(0 {vdd} {t0} 30p 30p {tp/2-30p} {tp})
xba a asrc vdd 0 sg13g2_buf_2

* preset from power-up, then around m = 8 -> 10 -> 12; n stays put inside a block
vp pre_src 0 pwl(0 0 {t0+2.75*tp} 0 {t0+2.75*tp+30p} {vdd} {t0+27.5*tp} {vdd} {t0+27.5*tp+30p} 0
+ {t0+30.75*tp} 0 {t0+30.75*tp+30p} {vdd} {t0+61.5*tp} {vdd} {t0+61.5*tp+30p} 0 {t0+64.75*tp} 0
+ {t0+64.75*tp+30p} {vdd})
vm1 m1_src 0 pwl(0 0 {t0+62*tp} 0 {t0+62*tp+30p} {vdd})
vm0 m0_src 0 pwl(0 0 {t0+28*tp} 0 {t0+28*tp+30p} {vdd} {t0+62*tp} {vdd} {t0+62*tp+30p} 0)
vn3 n3_src 0 pwl(0 0 {t0+62*tp} 0 {t0+62*tp+30p} {vdd})
vn2 n2_src 0 pwl(0 0 {t0+28*tp} 0 {t0+28*tp+30p} {vdd} {t0+62*tp} {vdd} {t0+62*tp+30p} 0)
vn1 n1_src 0 pwl(0 0 {t0+28*tp} 0 {t0+28*tp+30p} {vdd} {t0+62*tp} {vdd} {t0+62*tp+30p} 0)
vn0 n0_src 0 pwl(0 0 {t0+28*tp} 0 {t0+28*tp+30p} {vdd})
vx x_src 0 0
xbp preset_n pre_src vdd 0 sg13g2_buf_1
xbm1 msel1 m1_src vdd 0 sg13g2_buf_1
xbm0 msel0 m0_src vdd 0 sg13g2_buf_1
xbn3 n3 n3_src vdd 0 sg13g2_buf_1
xbn2 n2 n2_src vdd 0 sg13g2_buf_1
xbn1 n1 n1_src vdd 0 sg13g2_buf_1
xbn0 n0 n0_src vdd 0 sg13g2_buf_1
xbx eps12 x_src vdd 0 sg13g2_buf_1

xdiv a preset_n msel1 msel0 sel_ref ld clr first count3 count2 count1 count0 vdd 0 divider
xeps a first ld count3 count2 count1 count0 n3 n2 n1 n0 eps12 msel1 msel0 eps vdd 0 epsilon

xls1 ls1 sel_ref vdd 0 sg13g2_inv_1
xls2 ls2 sel_ref vdd 0 sg13g2_inv_1
xws sel_ref 0 cparasitic c={kwire*6f}
xll1 ll1 ld vdd 0 sg13g2_inv_1
xll2 ll2 ld vdd 0 sg13g2_inv_1
xlc lc clr vdd 0 sg13g2_inv_1
xle le eps vdd 0 sg13g2_inv_1

.tran {tp/100} {t0+104*tp} 0 {tp/40}

.control
set num_threads=1
run
linearize v(a) v(sel_ref) v(ld) v(clr)
let tp = @vtp[dc]
let t0 = 1e-9
let vsup = @vdd[dc]
let vh = vsup/2
let dt = tp/100
let test_mhz = 1e-6/tp

* blocks start at source edges 3, 31 and 65 with m = 8, 10 and 12, three runs each
compose bstart values 3 31 65
compose bm values 8 10 12

* each output's delay from the source edge, taken on the first run as the first crossing
* after that edge; the outputs are then sampled half a cycle after their own delay
let ramp = 101 - vector(101)
let ia = floor((t0 + 3*tp)/dt)
let da = (101 - vecmax((v(a)[ia,ia+100] gt vh)*ramp))*dt
let dself = (101 - vecmax((v(sel_ref)[ia,ia+100] lt vh)*ramp))*dt
let ia = floor((t0 + 10*tp)/dt)
let dselr = (101 - vecmax((v(sel_ref)[ia,ia+100] gt vh)*ramp))*dt
let ia = floor((t0 + 4*tp)/dt)
let dldr = (101 - vecmax((v(ld)[ia,ia+100] gt vh)*ramp))*dt
let ia = floor((t0 + 5*tp)/dt)
let dldf = (101 - vecmax((v(ld)[ia,ia+100] lt vh)*ramp))*dt
let dclr = (101 - vecmax((v(clr)[ia,ia+100] gt vh)*ramp))*dt

* every cycle of every run; an output later than the run end is read at the end, which counts as an error
let nt = length(v(a))
let flag_errors = 0
let run_errors = 0
compose cycles values 0 0 0
compose ld_cycle values 0 0 0
compose clr_cycle values 0 0 0
let b = 0
while b < 3
  let m = bm[b]
  let last_sel = bstart[b] - 1
  let r = 0
  while r < 3
    let k = 1
    while k <= m
      let i = bstart[b] + r*m + k - 1
      let te = t0 + i*tp
      let is = floor((te + dselr + tp/2)/dt)
      let sv = v(sel_ref)[is*(is lt nt) + (nt-1)*(is ge nt)] gt vh
      let is = floor((te + dldr + tp/2)/dt)
      let lv = v(ld)[is*(is lt nt) + (nt-1)*(is ge nt)] gt vh
      let is = floor((te + dclr + tp/2)/dt)
      let cv = v(clr)[is*(is lt nt) + (nt-1)*(is ge nt)] gt vh
      let flag_errors = flag_errors + (sv ne (k eq m)) + (lv ne (k eq 2)) + (cv ne (k eq 3))
      if sv
        if (i - last_sel) ne m
          let run_errors = run_errors + 1
        end
        if r eq 0
          let cycles[b] = i - last_sel
        end
        let last_sel = i
      end
      if lv * (r eq 0)
        let ld_cycle[b] = k
      end
      if cv * (r eq 0)
        let clr_cycle[b] = k
      end
      let k = k + 1
    end
    let r = r + 1
  end
  let b = b + 1
end

* crossings of a quarter supply that never reach half
let i1 = floor((t0 + 3*tp)/dt)
let i2 = floor((t0 + 100*tp)/dt) - 1
let lq = v(ld)[i1,i2] gt vsup/4
let lh = v(ld)[i1,i2] gt vh
let cq = v(clr)[i1,i2] gt vsup/4
let ch = v(clr)[i1,i2] gt vh
let sq = v(sel_ref)[i1,i2] gt 3*vsup/4
let sh = v(sel_ref)[i1,i2] gt vh
let nn = length(lq)
let glitches = mean((lq[1,nn-1] - lq[0,nn-2]) gt 0.5)*(nn-1) - mean((lh[1,nn-1] - lh[0,nn-2]) gt 0.5)*(nn-1)
let glitches = glitches + mean((cq[1,nn-1] - cq[0,nn-2]) gt 0.5)*(nn-1) - mean((ch[1,nn-1] - ch[0,nn-2]) gt 0.5)*(nn-1)
let glitches = glitches + mean((sq[0,nn-2] - sq[1,nn-1]) gt 0.5)*(nn-1) - mean((sh[0,nn-2] - sh[1,nn-1]) gt 0.5)*(nn-1)

let c8 = cycles[0]
let c10 = cycles[1]
let c12 = cycles[2]
let l8 = ld_cycle[0]
let l10 = ld_cycle[1]
let l12 = ld_cycle[2]
let k8 = clr_cycle[0]
let k10 = clr_cycle[1]
let k12 = clr_cycle[2]
let sel_rise_ps = (dselr - da)*1e12
let sel_fall_ps = (dself - da)*1e12
let ld_rise_ps = (dldr - da)*1e12
let ld_fall_ps = (dldf - da)*1e12
let clr_rise_ps = (dclr - da)*1e12
echo "test_mhz = $&test_mhz"
echo "cycles_m8 = $&c8"
echo "cycles_m10 = $&c10"
echo "cycles_m12 = $&c12"
echo "ld_cycle_m8 = $&l8"
echo "ld_cycle_m10 = $&l10"
echo "ld_cycle_m12 = $&l12"
echo "clr_cycle_m8 = $&k8"
echo "clr_cycle_m10 = $&k10"
echo "clr_cycle_m12 = $&k12"
echo "run_errors = $&run_errors"
echo "flag_errors = $&flag_errors"
echo "glitches = $&glitches"
echo "sel_rise_ps = $&sel_rise_ps"
echo "sel_fall_ps = $&sel_fall_ps"
echo "ld_rise_ps = $&ld_rise_ps"
echo "ld_fall_ps = $&ld_fall_ps"
echo "clr_rise_ps = $&clr_rise_ps"
.endc

.end

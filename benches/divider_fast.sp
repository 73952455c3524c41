divider and epsilon with a at 3.6 GHz

vdd vdd 0 {vdd}

va asrc 0 pulse(0 {vdd} 1n 30p 30p 109p 277.78p)
xba a asrc vdd 0 sg13g2_buf_2

* preset from power-up, then around m = 8 -> 10 -> 12; n stays put inside a block
vp pre_src 0 pwl(0 0 1.764n 0 1.794n {vdd} 8.639n {vdd} 8.669n 0 9.542n 0 9.572n {vdd}
+ 18.084n {vdd} 18.114n 0 18.986n 0 19.016n {vdd})
vm1 m1_src 0 pwl(0 0 18.222n 0 18.252n {vdd})
vm0 m0_src 0 pwl(0 0 8.778n 0 8.808n {vdd} 18.222n {vdd} 18.252n 0)
vn3 n3_src 0 pwl(0 0 18.222n 0 18.252n {vdd})
vn2 n2_src 0 pwl(0 0 8.778n 0 8.808n {vdd} 18.222n {vdd} 18.252n 0)
vn1 n1_src 0 pwl(0 0 8.778n 0 8.808n {vdd} 18.222n {vdd} 18.252n 0)
vn0 n0_src 0 pwl(0 0 8.778n 0 8.808n {vdd})
xbp preset_n pre_src vdd 0 sg13g2_buf_1
xbm1 msel1 m1_src vdd 0 sg13g2_buf_1
xbm0 msel0 m0_src vdd 0 sg13g2_buf_1
xbn3 n3 n3_src vdd 0 sg13g2_buf_1
xbn2 n2 n2_src vdd 0 sg13g2_buf_1
xbn1 n1 n1_src vdd 0 sg13g2_buf_1
xbn0 n0 n0_src vdd 0 sg13g2_buf_1

xdiv a preset_n msel1 msel0 sel_ref ld clr first count3 count2 count1 count0 vdd 0 divider
xeps a sel_ref first count3 count2 count1 count0 n3 n2 n1 n0 eps vdd 0 epsilon

xls1 ls1 sel_ref vdd 0 sg13g2_inv_1
xls2 ls2 sel_ref vdd 0 sg13g2_inv_1
xll1 ll1 ld vdd 0 sg13g2_inv_1
xll2 ll2 ld vdd 0 sg13g2_inv_1
xlc lc clr vdd 0 sg13g2_inv_1
xle le eps vdd 0 sg13g2_inv_1

.tran 5p 30n

.control
set num_threads=1
run
linearize v(a) v(sel_ref) v(ld) v(clr) v(first) v(eps)
let vsup = @vdd[dc]
let vh = vsup/2
let dt = 5e-12
let tper = 277.78e-12
let t0 = 1e-9

* blocks start at source edges 3, 31 and 65 with m = 8 (n = 0), 10 (n = 7),
* 12 (n = 9), three runs each
compose bstart values 3 31 65
compose bm values 8 10 12
compose bn values 0 7 9

* each output's delay from the source edge, taken on the first run as the first
* crossing after that edge; the outputs are then sampled half a cycle after their
* own delay, because at this rate sel_ref settles only after the next edge of a
let ramp = 121 - vector(121)
let ia = floor((t0 + 3*tper)/dt)
let da = (121 - vecmax((v(a)[ia,ia+120] gt vh)*ramp))*dt
let dself = (121 - vecmax((v(sel_ref)[ia,ia+120] lt vh)*ramp))*dt
let ia = floor((t0 + 10*tper)/dt)
let dselr = (121 - vecmax((v(sel_ref)[ia,ia+120] gt vh)*ramp))*dt
let dsel = (dself + dselr)/2
let ia = floor((t0 + 4*tper)/dt)
let dld = (121 - vecmax((v(ld)[ia,ia+120] gt vh)*ramp))*dt
let ia = floor((t0 + 5*tper)/dt)
let dclr = (121 - vecmax((v(clr)[ia,ia+120] gt vh)*ramp))*dt

* an output later than the run end is read at the end, which counts as an error
let nt = length(v(a))
let flag_errors = 0
let run_errors = 0
let eps_errors_n0 = 0
let eps_errors = 0
compose cycles values 0 0 0
compose ld_cycle values 0 0 0
compose clr_cycle values 0 0 0
let b = 0
while b < 3
  let m = bm[b]
  let n = bn[b]
  let last_sel = bstart[b] - 1
  let r = 0
  while r < 3
    let k = 1
    while k <= m
      let i = bstart[b] + r*m + k - 1
      let te = t0 + i*tper
      let is = floor((te + dsel + tper/2)/dt)
      let sv = v(sel_ref)[is*(is lt nt) + (nt-1)*(is ge nt)] gt vh
      let is = floor((te + dld + tper/2)/dt)
      let lv = v(ld)[is*(is lt nt) + (nt-1)*(is ge nt)] gt vh
      let is = floor((te + dclr + tper/2)/dt)
      let cv = v(clr)[is*(is lt nt) + (nt-1)*(is ge nt)] gt vh
      let ev = v(eps)[floor((te + da + tper/2)/dt)] gt vh
      let ee = (k ge (m - n)) * (k le (m - 1))
      let flag_errors = flag_errors + (sv ne (k eq m)) + (lv ne (k eq 2)) + (cv ne (k eq 3))
      if n eq 0
        let eps_errors_n0 = eps_errors_n0 + (ev ne ee)
      else
        let eps_errors = eps_errors + (ev ne ee)
      end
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
let i1 = floor(2e-9/dt)
let i2 = floor((t0 + 100*tper)/dt)
let lq = v(ld)[i1,i2] gt vsup/4
let lh = v(ld)[i1,i2] gt vh
let cq = v(clr)[i1,i2] gt vsup/4
let ch = v(clr)[i1,i2] gt vh
let epq = v(eps)[i1,i2] gt vsup/4
let eph = v(eps)[i1,i2] gt vh
let sq = v(sel_ref)[i1,i2] gt 3*vsup/4
let sh = v(sel_ref)[i1,i2] gt vh
let nn = length(lq)
let glitches = mean((lq[1,nn-1] - lq[0,nn-2]) gt 0.5)*(nn-1) - mean((lh[1,nn-1] - lh[0,nn-2]) gt 0.5)*(nn-1)
let glitches = glitches + mean((cq[1,nn-1] - cq[0,nn-2]) gt 0.5)*(nn-1) - mean((ch[1,nn-1] - ch[0,nn-2]) gt 0.5)*(nn-1)
let glitches = glitches + mean((epq[1,nn-1] - epq[0,nn-2]) gt 0.5)*(nn-1) - mean((eph[1,nn-1] - eph[0,nn-2]) gt 0.5)*(nn-1)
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
let sel_ps = (dselr - da)*1e12
let ld_ps = (dld - da)*1e12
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
echo "eps_errors_n0 = $&eps_errors_n0"
echo "eps_errors = $&eps_errors"
echo "glitches = $&glitches"
echo "sel_delay_ps = $&sel_ps"
echo "ld_delay_ps = $&ld_ps"
.endc

.end

divider and epsilon at 600 MHz with n and eps12 moving as the controller moves them, at 20 MHz and across a 1 us stop of a

vdd vdd 0 {vdd}

* run A uses the 600 MHz clock and the first preset pattern. Run B sets pick high
* and uses the slow train (20 MHz with a 1.025 us gap) and a 1.2 us preset.
vslow pick 0 0
va1 fast 0 pulse(0 {vdd} 4n 40p 40p 793p 1.6667n)
vb1 slow1 0 pulse(0 {vdd} 1210n 40p 40p 25n 50n 13)
vb2 slow slow1 pulse(0 {vdd} 2860n 40p 40p 25n 50n 8)
xmx araw fast slow pick vdd 0 sg13g2_mux2_1
xba a araw vdd 0 sg13g2_buf_2

* preset: low from power-up, then three times around the changes of msel
vpa pre_a 0 pwl(0 0 8.583n 0 8.613n {vdd} 90.003n {vdd} 90.033n 0 93.585n 0 93.615n {vdd}
+ 145.003n {vdd} 145.033n 0 147.753n 0 147.783n {vdd} 210.004n {vdd} 210.034n 0
+ 213.588n 0 213.618n {vdd})
vpb pre_b 0 pwl(0 0 1200n 0 1200.03n {vdd})
xmp pre_src pre_a pre_b pick vdd 0 sg13g2_mux2_1

* m = 8, 10, 12, then msel = 3, then back to 8 for run B
vm1 m1_src 0 pwl(0 0 146.003n 0 146.033n {vdd} 265n {vdd} 265.03n 0)
vm0 m0_src 0 pwl(0 0 91.002n 0 91.032n {vdd} 146.003n {vdd} 146.033n 0 211.004n 0 211.034n {vdd}
+ 265n {vdd} 265.03n 0)

* n and the eps12 of the next run move 0.75 to 1.05 ns into the first cycle of each run, as the
* controller sets them, high bit first, so codes in between appear for up to 300 ps
vn3 n3_src 0 pwl(0 0 94.752n 0 94.782n {vdd} 111.419n {vdd} 111.449n 0 149.753n 0 149.783n {vdd}
+ 169.753n {vdd} 169.783n 0 189.754n 0 189.784n {vdd} 234.755n {vdd} 234.785n 0)
vn2 n2_src 0 pwl(0 0 9.85n 0 9.88n {vdd} 23.184n {vdd} 23.214n 0 36.517n 0 36.547n {vdd}
+ 49.851n {vdd} 49.881n 0 63.185n 0 63.215n {vdd} 76.518n {vdd} 76.548n 0 128.186n 0 128.216n {vdd}
+ 149.853n {vdd} 149.883n 0 234.855n 0 234.885n {vdd} 268.1n {vdd} 268.13n 0)
vn1 n1_src 0 pwl(0 0 9.95n 0 9.98n {vdd} 23.284n {vdd} 23.314n 0 63.285n 0 63.315n {vdd}
+ 94.952n {vdd} 94.982n 0 128.286n 0 128.316n {vdd} 169.953n {vdd} 169.983n 0 214.954n 0 214.984n {vdd}
+ 234.955n {vdd} 234.985n 0 268.2n 0 268.23n {vdd})
vn0 n0_src 0 pwl(0 0 36.717n 0 36.747n {vdd} 63.385n {vdd} 63.415n 0 76.718n 0 76.748n {vdd}
+ 95.052n {vdd} 95.082n 0 128.386n 0 128.416n {vdd} 150.053n {vdd} 150.083n 0 170.053n 0 170.083n {vdd}
+ 215.054n {vdd} 215.084n 0 268.3n 0 268.33n {vdd})
vx x_src 0 pwl(0 0 9.9n 0 9.93n {vdd} 23.234n {vdd} 23.264n 0 36.567n 0 36.597n {vdd}
+ 63.235n {vdd} 63.265n 0 76.568n 0 76.598n {vdd} 94.902n {vdd} 94.932n 0 111.569n 0 111.599n {vdd}
+ 169.903n {vdd} 169.933n 0 189.904n 0 189.934n {vdd} 234.905n {vdd} 234.935n 0)

xbp preset_n pre_src vdd 0 sg13g2_buf_1
xbm1 msel1 m1_src vdd 0 sg13g2_buf_1
xbm0 msel0 m0_src vdd 0 sg13g2_buf_1
xbn3 n3 n3_src vdd 0 sg13g2_buf_1
xbn2 n2 n2_src vdd 0 sg13g2_buf_1
xbn1 n1 n1_src vdd 0 sg13g2_buf_1
xbn0 n0 n0_src vdd 0 sg13g2_buf_1
xbx eps12 x_src vdd 0 sg13g2_buf_1

* device under test
xdiv a preset_n msel1 msel0 sel_ref ld clr first count3 count2 count1 count0 vdd 0 divider
xeps a first ld count3 count2 count1 count0 n3 n2 n1 n0 eps12 msel1 msel0 eps vdd 0 epsilon

* loads: refmux and bbpd on sel_ref, codereg on ld and eps, bbpd on clr
xls1 ls1 sel_ref vdd 0 sg13g2_inv_1
xls2 ls2 sel_ref vdd 0 sg13g2_inv_1
xll1 ll1 ld vdd 0 sg13g2_inv_1
xll2 ll2 ld vdd 0 sg13g2_inv_1
xlc lc clr vdd 0 sg13g2_inv_1
xle le eps vdd 0 sg13g2_inv_1

.tran 5p 254.1n

.control
set num_threads=1

* run A: 600 MHz. Edge i of the source starts at t0 + i*tper. Blocks of runs start at edges
* 3, 54, 87 and 126, each after a preset, with m, n and eps12 of every run as listed. Run r takes
* eps12 in cycles 1 and 2 from run r-1, also across a preset.
run
linearize v(a) v(sel_ref) v(ld) v(clr) v(eps)
let vsup = @vdd[dc]
let vh = vsup/2
let dt = 5e-12
let tper = 1.6667e-9
let t0 = 4e-9
compose bstart values 3 54 87 126
compose bm values 8 10 12 12
compose bruns values 6 3 3 2
compose nlist values 6 0 5 1 6 3 8 0 7 10 1 9 10 4
compose xlist values 1 0 1 1 0 1 0 1 1 1 0 1 1 0

* delays from the middle of a to the outputs, each taken on the first run as the
* first crossing after the source edge
let ramp = 201 - vector(201)
let i0 = floor((t0 + 3*tper)/dt)
let da = (201 - vecmax((v(a)[i0,i0+200] gt vh)*ramp))*dt
let i0 = floor((t0 + 10*tper)/dt)
let sel_rise = (201 - vecmax((v(sel_ref)[i0,i0+200] gt vh)*ramp))*dt - da
let i0 = floor((t0 + 11*tper)/dt)
let sel_fall = (201 - vecmax((v(sel_ref)[i0,i0+200] lt vh)*ramp))*dt - da
let i0 = floor((t0 + 4*tper)/dt)
let ld_rise = (201 - vecmax((v(ld)[i0,i0+200] gt vh)*ramp))*dt - da
let i0 = floor((t0 + 5*tper)/dt)
let ld_fall = (201 - vecmax((v(ld)[i0,i0+200] lt vh)*ramp))*dt - da
let clr_rise = (201 - vecmax((v(clr)[i0,i0+200] gt vh)*ramp))*dt - da

* every cycle of every run, sampled just before the next source edge; eps also
* 60 ps after the middle of its own edge on a, where it must still hold the last value
let flag_errors = 0
let eps_errors = 0
let eps_early = 0
let eps_delay = 0
let run_errors = 0
compose cycles values 0 0 0 0
compose ld_cycle values 0 0 0 0
compose clr_cycle values 0 0 0 0
let nr = 0
let eprev = -1
let e12 = -1
let b = 0
while b < 4
  let m = bm[b]
  let last_sel = bstart[b] - 1
  let r = 0
  while r < bruns[b]
    let n = nlist[nr]
    let x = xlist[nr]
    let k = 1
    while k <= m
      let i = bstart[b] + r*m + k - 1
      let ia = floor((t0 + i*tper + da)/dt + 0.5)
      let is = floor((t0 + (i+1)*tper - 10e-12)/dt + 0.5)
      let ie = floor((t0 + i*tper + da + 60e-12)/dt + 0.5)
      let sv = v(sel_ref)[is] gt vh
      let lv = v(ld)[is] gt vh
      let cv = v(clr)[is] gt vh
      let ev = v(eps)[is] gt vh
      let ev60 = v(eps)[ie] gt vh
      let ee = (k ge (m - n))
      if k eq 1
        let ee = e12
      end
      if k eq m
        let ee = x
      end
      let flag_errors = flag_errors + (sv ne (k eq m)) + (lv ne (k eq 2)) + (cv ne (k eq 3))
      if ee ge 0
        let eps_errors = eps_errors + (ev ne ee)
        if eprev ge 0
          let eps_early = eps_early + (ev60 ne eprev)
          if ee ne eprev
            let w = v(eps)[ia,ia+100]
            let below = (1 - mean(w gt vh))*101
            let td = below*dt
            if ee eq 0
              let td = (101 - below)*dt
            end
            if td gt eps_delay
              let eps_delay = td
            end
          end
        end
      end
      let eprev = ee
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
    let e12 = x
    let nr = nr + 1
    let r = r + 1
  end
  let eprev = -1
  let b = b + 1
end

* extra pulses: crossings of a quarter supply that never reach half, and whole
* pulses beyond the expected ones (ld 14, clr 14, sel_ref rising 17)
let nt = length(v(ld))
let i1 = floor(2e-9/dt)
let lq = v(ld)[i1,nt-1] gt vsup/4
let lh = v(ld)[i1,nt-1] gt vh
let cq = v(clr)[i1,nt-1] gt vsup/4
let ch = v(clr)[i1,nt-1] gt vh
let epq = v(eps)[i1,nt-1] gt vsup/4
let eph = v(eps)[i1,nt-1] gt vh
let sq = v(sel_ref)[i1,nt-1] gt 3*vsup/4
let sh = v(sel_ref)[i1,nt-1] gt vh
let nn = length(lq)
let lqr = mean((lq[1,nn-1] - lq[0,nn-2]) gt 0.5)*(nn-1)
let lhr = mean((lh[1,nn-1] - lh[0,nn-2]) gt 0.5)*(nn-1)
let cqr = mean((cq[1,nn-1] - cq[0,nn-2]) gt 0.5)*(nn-1)
let chr = mean((ch[1,nn-1] - ch[0,nn-2]) gt 0.5)*(nn-1)
let eqr = mean((epq[1,nn-1] - epq[0,nn-2]) gt 0.5)*(nn-1)
let ehr = mean((eph[1,nn-1] - eph[0,nn-2]) gt 0.5)*(nn-1)
let sqf = mean((sq[0,nn-2] - sq[1,nn-1]) gt 0.5)*(nn-1)
let shr = mean((sh[1,nn-1] - sh[0,nn-2]) gt 0.5)*(nn-1)
let shf = mean((sh[0,nn-2] - sh[1,nn-1]) gt 0.5)*(nn-1)
let glitches = (lqr - lhr) + (cqr - chr) + (eqr - ehr) + (sqf - shf)
let extra_pulses = abs(lhr - 14) + abs(chr - 14) + abs(shr - 17)

let c8 = cycles[0]
let c10 = cycles[1]
let c12 = cycles[2]
let c12s = cycles[3]
let l8 = ld_cycle[0]
let l10 = ld_cycle[1]
let l12 = ld_cycle[2]
let k8 = clr_cycle[0]
let k10 = clr_cycle[1]
let k12 = clr_cycle[2]
let dps = eps_delay*1e12
let sr = sel_rise*1e12
let sf = sel_fall*1e12
let lr = ld_rise*1e12
let lf = ld_fall*1e12
let cr = clr_rise*1e12
echo "cycles_m8 = $&c8"
echo "cycles_m10 = $&c10"
echo "cycles_m12 = $&c12"
echo "cycles_msel3 = $&c12s"
echo "ld_cycle_m8 = $&l8"
echo "ld_cycle_m10 = $&l10"
echo "ld_cycle_m12 = $&l12"
echo "clr_cycle_m8 = $&k8"
echo "clr_cycle_m10 = $&k10"
echo "clr_cycle_m12 = $&k12"
echo "run_errors = $&run_errors"
echo "flag_errors = $&flag_errors"
echo "eps_errors = $&eps_errors"
echo "eps_early = $&eps_early"
echo "eps_delay_ps = $&dps"
echo "sel_rise_ps = $&sr"
echo "sel_fall_ps = $&sf"
echo "ld_rise_ps = $&lr"
echo "ld_fall_ps = $&lf"
echo "clr_delay_ps = $&cr"
echo "glitches = $&glitches"
echo "extra_pulses = $&extra_pulses"

* run B: preset with a stopped for 1.2 us, then 20 MHz with m = 8 and n = 3.
* Edges at 1210 ns + 50 ns steps; a then stays low from 1835 ns to 2860 ns in
* cycle 5 of the second run. Nothing here is timing, so the step may grow to
* 200 ps.
let vs = @vdd[dc]
alter vslow dc = $&vs
tran 10p 3.27u 0 200p
linearize v(a) v(sel_ref) v(ld) v(clr) v(eps)
let vh = @vdd[dc]/2
let dt = 10e-12
let slow_errors = 0
let hold_errors = 0
let j = 0
while j < 20
  let k = j - 8*floor(j/8) + 1
  let tnext = 1210e-9 + (j+1)*50e-9
  if j ge 12
    let tnext = 2860e-9 + (j-12)*50e-9
  end
  let is = floor((tnext - 1e-9)/dt + 0.5)
  let sv = v(sel_ref)[is] gt vh
  let lv = v(ld)[is] gt vh
  let cv = v(clr)[is] gt vh
  let ev = v(eps)[is] gt vh
  let bad = (sv ne (k eq 8)) + (lv ne (k eq 2)) + (cv ne (k eq 3)) + (ev ne ((k ge 5)*(k le 7)))
  if j lt 12
    let slow_errors = slow_errors + bad
  else
    let hold_errors = hold_errors + bad
  end
  let j = j + 1
end
echo "slow_errors = $&slow_errors"
echo "hold_errors = $&hold_errors"
.endc

.end

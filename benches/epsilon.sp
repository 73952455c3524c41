epsilon: eps against the count for every m, every n and both eps12, at a near the fastest oscillator

vdd vdd 0 {vdd}

* a runs at 1.2 times the oscillator's expected top frequency at the corner, picked by the supply
.param fa = {vdd > 1.23 ? 2.4e9 : (vdd < 1.17 ? 1.0e9 : 1.5e9)}
.param tp = {1/fa}
.param t0 = 1n
vtp tp_value 0 {tp}
rtp tp_value 0 1k
va a_src 0 pulse(0 {vdd} {t0} 30p 30p {tp/2-30p} {tp})
xba a a_src vdd 0 sg13g2_buf_2

* Blocks of runs start at edges 4 (m = 8), 127 (m = 10) and 320 (m = 12), each after a preset.
* Run r of a block holds n = (r-1) mod (m-1) and eps12 = (r-1) div (m-1) in its cycles 1 and 2.
* n and the eps12 of the run after next change a quarter period into cycle m-1 of the run before.
vp pre_src 0 pwl(0 0 {t0+3.75*tp} 0 {t0+3.75*tp+30p} {vdd} {t0+124.5*tp} {vdd} {t0+124.5*tp+30p} 0
+ {t0+126.75*tp} 0 {t0+126.75*tp+30p} {vdd} {t0+317.5*tp} {vdd} {t0+317.5*tp+30p} 0
+ {t0+319.75*tp} 0 {t0+319.75*tp+30p} {vdd})
vm1 m1_src 0 pwl(0 0 {t0+318.25*tp} 0 {t0+318.25*tp+30p} {vdd})
vm0 m0_src 0 pwl(0 0 {t0+125.25*tp} 0 {t0+125.25*tp+30p} {vdd} {t0+318.25*tp} {vdd} {t0+318.25*tp+30p} 0)
vn3 n3_src 0 pwl(0 0 {t0+215.25*tp} 0 {t0+215.25*tp+30p} {vdd} {t0+225.25*tp} {vdd} {t0+225.25*tp+30p} 0
+ {t0+305.25*tp} 0 {t0+305.25*tp+30p} {vdd} {t0+318.25*tp} {vdd} {t0+318.25*tp+30p} 0
+ {t0+426.25*tp} 0 {t0+426.25*tp+30p} {vdd} {t0+462.25*tp} {vdd} {t0+462.25*tp+30p} 0
+ {t0+558.25*tp} 0 {t0+558.25*tp+30p} {vdd})
vn2 n2_src 0 pwl(0 0 {t0+42.25*tp} 0 {t0+42.25*tp+30p} {vdd} {t0+66.25*tp} {vdd} {t0+66.25*tp+30p} 0
+ {t0+98.25*tp} 0 {t0+98.25*tp+30p} {vdd} {t0+125.25*tp} {vdd} {t0+125.25*tp+30p} 0
+ {t0+175.25*tp} 0 {t0+175.25*tp+30p} {vdd} {t0+215.25*tp} {vdd} {t0+215.25*tp+30p} 0
+ {t0+265.25*tp} 0 {t0+265.25*tp+30p} {vdd} {t0+305.25*tp} {vdd} {t0+305.25*tp+30p} 0
+ {t0+378.25*tp} 0 {t0+378.25*tp+30p} {vdd} {t0+426.25*tp} {vdd} {t0+426.25*tp+30p} 0
+ {t0+510.25*tp} 0 {t0+510.25*tp+30p} {vdd} {t0+558.25*tp} {vdd} {t0+558.25*tp+30p} 0)
vn1 n1_src 0 pwl(0 0 {t0+26.25*tp} 0 {t0+26.25*tp+30p} {vdd} {t0+42.25*tp} {vdd} {t0+42.25*tp+30p} 0
+ {t0+58.25*tp} 0 {t0+58.25*tp+30p} {vdd} {t0+66.25*tp} {vdd} {t0+66.25*tp+30p} 0
+ {t0+82.25*tp} 0 {t0+82.25*tp+30p} {vdd} {t0+98.25*tp} {vdd} {t0+98.25*tp+30p} 0
+ {t0+114.25*tp} 0 {t0+114.25*tp+30p} {vdd} {t0+125.25*tp} {vdd} {t0+125.25*tp+30p} 0
+ {t0+155.25*tp} 0 {t0+155.25*tp+30p} {vdd} {t0+175.25*tp} {vdd} {t0+175.25*tp+30p} 0
+ {t0+195.25*tp} 0 {t0+195.25*tp+30p} {vdd} {t0+215.25*tp} {vdd} {t0+215.25*tp+30p} 0
+ {t0+245.25*tp} 0 {t0+245.25*tp+30p} {vdd} {t0+265.25*tp} {vdd} {t0+265.25*tp+30p} 0
+ {t0+285.25*tp} 0 {t0+285.25*tp+30p} {vdd} {t0+305.25*tp} {vdd} {t0+305.25*tp+30p} 0
+ {t0+354.25*tp} 0 {t0+354.25*tp+30p} {vdd} {t0+378.25*tp} {vdd} {t0+378.25*tp+30p} 0
+ {t0+402.25*tp} 0 {t0+402.25*tp+30p} {vdd} {t0+426.25*tp} {vdd} {t0+426.25*tp+30p} 0
+ {t0+450.25*tp} 0 {t0+450.25*tp+30p} {vdd} {t0+462.25*tp} {vdd} {t0+462.25*tp+30p} 0
+ {t0+486.25*tp} 0 {t0+486.25*tp+30p} {vdd} {t0+510.25*tp} {vdd} {t0+510.25*tp+30p} 0
+ {t0+534.25*tp} 0 {t0+534.25*tp+30p} {vdd} {t0+558.25*tp} {vdd} {t0+558.25*tp+30p} 0
+ {t0+582.25*tp} 0 {t0+582.25*tp+30p} {vdd})
vn0 n0_src 0 pwl(0 0 {t0+18.25*tp} 0 {t0+18.25*tp+30p} {vdd} {t0+26.25*tp} {vdd} {t0+26.25*tp+30p} 0
+ {t0+34.25*tp} 0 {t0+34.25*tp+30p} {vdd} {t0+42.25*tp} {vdd} {t0+42.25*tp+30p} 0
+ {t0+50.25*tp} 0 {t0+50.25*tp+30p} {vdd} {t0+58.25*tp} {vdd} {t0+58.25*tp+30p} 0
+ {t0+74.25*tp} 0 {t0+74.25*tp+30p} {vdd} {t0+82.25*tp} {vdd} {t0+82.25*tp+30p} 0
+ {t0+90.25*tp} 0 {t0+90.25*tp+30p} {vdd} {t0+98.25*tp} {vdd} {t0+98.25*tp+30p} 0
+ {t0+106.25*tp} 0 {t0+106.25*tp+30p} {vdd} {t0+114.25*tp} {vdd} {t0+114.25*tp+30p} 0
+ {t0+145.25*tp} 0 {t0+145.25*tp+30p} {vdd} {t0+155.25*tp} {vdd} {t0+155.25*tp+30p} 0
+ {t0+165.25*tp} 0 {t0+165.25*tp+30p} {vdd} {t0+175.25*tp} {vdd} {t0+175.25*tp+30p} 0
+ {t0+185.25*tp} 0 {t0+185.25*tp+30p} {vdd} {t0+195.25*tp} {vdd} {t0+195.25*tp+30p} 0
+ {t0+205.25*tp} 0 {t0+205.25*tp+30p} {vdd} {t0+215.25*tp} {vdd} {t0+215.25*tp+30p} 0
+ {t0+235.25*tp} 0 {t0+235.25*tp+30p} {vdd} {t0+245.25*tp} {vdd} {t0+245.25*tp+30p} 0
+ {t0+255.25*tp} 0 {t0+255.25*tp+30p} {vdd} {t0+265.25*tp} {vdd} {t0+265.25*tp+30p} 0
+ {t0+275.25*tp} 0 {t0+275.25*tp+30p} {vdd} {t0+285.25*tp} {vdd} {t0+285.25*tp+30p} 0
+ {t0+295.25*tp} 0 {t0+295.25*tp+30p} {vdd} {t0+305.25*tp} {vdd} {t0+305.25*tp+30p} 0
+ {t0+342.25*tp} 0 {t0+342.25*tp+30p} {vdd} {t0+354.25*tp} {vdd} {t0+354.25*tp+30p} 0
+ {t0+366.25*tp} 0 {t0+366.25*tp+30p} {vdd} {t0+378.25*tp} {vdd} {t0+378.25*tp+30p} 0
+ {t0+390.25*tp} 0 {t0+390.25*tp+30p} {vdd} {t0+402.25*tp} {vdd} {t0+402.25*tp+30p} 0
+ {t0+414.25*tp} 0 {t0+414.25*tp+30p} {vdd} {t0+426.25*tp} {vdd} {t0+426.25*tp+30p} 0
+ {t0+438.25*tp} 0 {t0+438.25*tp+30p} {vdd} {t0+450.25*tp} {vdd} {t0+450.25*tp+30p} 0
+ {t0+474.25*tp} 0 {t0+474.25*tp+30p} {vdd} {t0+486.25*tp} {vdd} {t0+486.25*tp+30p} 0
+ {t0+498.25*tp} 0 {t0+498.25*tp+30p} {vdd} {t0+510.25*tp} {vdd} {t0+510.25*tp+30p} 0
+ {t0+522.25*tp} 0 {t0+522.25*tp+30p} {vdd} {t0+534.25*tp} {vdd} {t0+534.25*tp+30p} 0
+ {t0+546.25*tp} 0 {t0+546.25*tp+30p} {vdd} {t0+558.25*tp} {vdd} {t0+558.25*tp+30p} 0
+ {t0+570.25*tp} 0 {t0+570.25*tp+30p} {vdd} {t0+582.25*tp} {vdd} {t0+582.25*tp+30p} 0)
vx x_src 0 pwl(0 0 {t0+58.25*tp} 0 {t0+58.25*tp+30p} {vdd} {t0+114.25*tp} {vdd} {t0+114.25*tp+30p} 0
+ {t0+215.25*tp} 0 {t0+215.25*tp+30p} {vdd} {t0+305.25*tp} {vdd} {t0+305.25*tp+30p} 0
+ {t0+450.25*tp} 0 {t0+450.25*tp+30p} {vdd} {t0+582.25*tp} {vdd} {t0+582.25*tp+30p} 0)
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

* loads: refmux and bbpd on sel_ref, both line registers on ld and eps, bbpd on clr
xls1 ls1 sel_ref vdd 0 sg13g2_inv_1
xls2 ls2 sel_ref vdd 0 sg13g2_inv_1
xws sel_ref 0 cparasitic c={kwire*6f}
xll1 ll1 ld vdd 0 sg13g2_inv_1
xll2 ll2 ld vdd 0 sg13g2_inv_1
xlc lc clr vdd 0 sg13g2_inv_1
xle1 le1 eps vdd 0 sg13g2_inv_1
xle2 le2 eps vdd 0 sg13g2_inv_1

.tran {tp/100} {t0+600*tp} 0 {tp/40}

.control
set num_threads=1
run
linearize v(a) v(eps)
let tp = @vtp[dc]
let t0 = 1e-9
let vh = @vdd[dc]/2
let test_mhz = 1e-6/tp
let dt = tp/100
let nt = length(v(a))

* delay of a from its source edge
let ramp = 101 - vector(101)
let i0 = floor((t0 + 4*tp)/dt)
let da = (101 - vecmax((v(a)[i0,i0+100] gt vh)*ramp))*dt

* Every cycle k of every run: eps must show the value for cycle k+1 half a period after a rises, and
* still the old one 60 ps after a rises. Where it changes, its delay from a is kept.
compose bstart values 4 127 320
compose bm values 8 10 12
let hold_steps = floor(60e-12/dt + 0.5)
let eps_errors = 0
let eps_early = 0
let cycles = 0
let eps_settle = 0
let eps_hold = tp
let b = 0
while b < 3
  let m = bm[b]
  let runs = 2*m - 1
  let eprev = -1
  let r = 0
  while r < runs
    let j = r - 1
    let n = j - (m - 1)*floor(j/(m - 1))
    let e12 = floor(j/(m - 1))
    let e12_next = floor(r/(m - 1))
    if r eq 0
      let n = 0
      let e12 = -1
    end
    if r eq runs - 1
      let e12_next = 0
    end
    let k = 1
    while k <= m
      let i = bstart[b] + r*m + k - 1
      let ia = floor((t0 + i*tp + da)/dt + 0.5)
      let expect = (k ge (m - n))
      if k eq 1
        let expect = e12
      end
      if k eq m
        let expect = e12_next
      end
      if expect ge 0
        let cycles = cycles + 1
        let eps_errors = eps_errors + ((v(eps)[ia + 50] gt vh) ne expect)
        if eprev ge 0
          let eps_early = eps_early + ((v(eps)[ia + hold_steps] gt vh) ne eprev)
          if expect ne eprev
            let w = v(eps)[ia, ia + 100]
            let td = (1 - mean(w gt vh))*101*dt
            if expect eq 0
              let td = 101*dt - td
            end
            if td gt eps_settle
              let eps_settle = td
            end
            if td lt eps_hold
              let eps_hold = td
            end
          end
        end
      end
      let eprev = expect
      let k = k + 1
    end
    let r = r + 1
  end
  let b = b + 1
end

* crossings of a quarter supply that never reach half
let i1 = floor((t0 + 4*tp)/dt)
let i2 = nt - 2
let epq = v(eps)[i1,i2] gt vh/2
let eph = v(eps)[i1,i2] gt vh
let nn = length(epq)
let glitches = mean((epq[1,nn-1] - epq[0,nn-2]) gt 0.5)*(nn-1) - mean((eph[1,nn-1] - eph[0,nn-2]) gt 0.5)*(nn-1)

let eps_settle_ps = eps_settle*1e12
let eps_hold_ps = eps_hold*1e12
let half_period_ps = tp*5e11
echo "test_mhz = $&test_mhz"
echo "cycles = $&cycles"
echo "eps_errors = $&eps_errors"
echo "eps_early = $&eps_early"
echo "eps_settle_ps = $&eps_settle_ps"
echo "half_period_ps = $&half_period_ps"
echo "eps_hold_ps = $&eps_hold_ps"
echo "glitches = $&glitches"
.endc

.end

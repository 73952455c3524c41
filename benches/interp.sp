interp bench: steps over every weight on real coarse taps, and the carry through eps and through selg

vdd vdd 0 {vdd}

* 40 input pulses, the first 2 to settle, one code each; the code changes while the input is low and the window clamp is on
vin sin 0 pwl(
+ 0 0 500p 0 530p {vdd} 1200p {vdd} 1230p 0 2000p 0 2030p {vdd} 2700p {vdd} 2730p 0 3500p 0
+ 3530p {vdd} 4200p {vdd} 4230p 0 5000p 0 5030p {vdd} 5700p {vdd} 5730p 0 6500p 0 6530p {vdd}
+ 7200p {vdd} 7230p 0 8000p 0 8030p {vdd} 8700p {vdd} 8730p 0 9500p 0 9530p {vdd} 10200p {vdd}
+ 10230p 0 11000p 0 11030p {vdd} 11700p {vdd} 11730p 0 12500p 0 12530p {vdd} 13200p {vdd} 13230p 0
+ 14000p 0 14030p {vdd} 14700p {vdd} 14730p 0 15500p 0 15530p {vdd} 16200p {vdd} 16230p 0 17000p 0
+ 17030p {vdd} 17700p {vdd} 17730p 0 18500p 0 18530p {vdd} 19200p {vdd} 19230p 0 20000p 0
+ 20030p {vdd} 20700p {vdd} 20730p 0 21500p 0 21530p {vdd} 22200p {vdd} 22230p 0 23000p 0
+ 23030p {vdd} 23700p {vdd} 23730p 0 24500p 0 24530p {vdd} 25200p {vdd} 25230p 0 26000p 0
+ 26030p {vdd} 26700p {vdd} 26730p 0 27500p 0 27530p {vdd} 28200p {vdd} 28230p 0 29000p 0
+ 29030p {vdd} 29700p {vdd} 29730p 0 30500p 0 30530p {vdd} 31200p {vdd} 31230p 0 32000p 0
+ 32030p {vdd} 32700p {vdd} 32730p 0 33500p 0 33530p {vdd} 34200p {vdd} 34230p 0 35000p 0
+ 35030p {vdd} 35700p {vdd} 35730p 0 36500p 0 36530p {vdd} 37200p {vdd} 37230p 0 38000p 0
+ 38030p {vdd} 38700p {vdd} 38730p 0 39500p 0 39530p {vdd} 40200p {vdd} 40230p 0 41000p 0
+ 41030p {vdd} 41700p {vdd} 41730p 0 42500p 0 42530p {vdd} 43200p {vdd} 43230p 0 44000p 0
+ 44030p {vdd} 44700p {vdd} 44730p 0 45500p 0 45530p {vdd} 46200p {vdd} 46230p 0 47000p 0
+ 47030p {vdd} 47700p {vdd} 47730p 0 48500p 0 48530p {vdd} 49200p {vdd} 49230p 0 50000p 0
+ 50030p {vdd} 50700p {vdd} 50730p 0 51500p 0 51530p {vdd} 52200p {vdd} 52230p 0 53000p 0
+ 53030p {vdd} 53700p {vdd} 53730p 0 54500p 0 54530p {vdd} 55200p {vdd} 55230p 0 56000p 0
+ 56030p {vdd} 56700p {vdd} 56730p 0 57500p 0 57530p {vdd} 58200p {vdd} 58230p 0 59000p 0
+ 59030p {vdd} 59700p {vdd} 59730p 0)
xdin1 in1 sin vdd 0 sg13g2_buf_4
xdin2 inb in1 vdd 0 sg13g2_inv_4 $ like the flop output, about 35 fF of drive
xdin3 in inb vdd 0 sg13g2_inv_8

vwin swin 0 pwl(
+ 0 0 1350p 0 1380p {vdd} 1750p {vdd} 1780p 0 2850p 0 2880p {vdd} 3250p {vdd} 3280p 0 4350p 0
+ 4380p {vdd} 4750p {vdd} 4780p 0 5850p 0 5880p {vdd} 6250p {vdd} 6280p 0 7350p 0 7380p {vdd}
+ 7750p {vdd} 7780p 0 8850p 0 8880p {vdd} 9250p {vdd} 9280p 0 10350p 0 10380p {vdd} 10750p {vdd}
+ 10780p 0 11850p 0 11880p {vdd} 12250p {vdd} 12280p 0 13350p 0 13380p {vdd} 13750p {vdd} 13780p 0
+ 14850p 0 14880p {vdd} 15250p {vdd} 15280p 0 16350p 0 16380p {vdd} 16750p {vdd} 16780p 0 17850p 0
+ 17880p {vdd} 18250p {vdd} 18280p 0 19350p 0 19380p {vdd} 19750p {vdd} 19780p 0 20850p 0
+ 20880p {vdd} 21250p {vdd} 21280p 0 22350p 0 22380p {vdd} 22750p {vdd} 22780p 0 23850p 0
+ 23880p {vdd} 24250p {vdd} 24280p 0 25350p 0 25380p {vdd} 25750p {vdd} 25780p 0 26850p 0
+ 26880p {vdd} 27250p {vdd} 27280p 0 28350p 0 28380p {vdd} 28750p {vdd} 28780p 0 29850p 0
+ 29880p {vdd} 30250p {vdd} 30280p 0 31350p 0 31380p {vdd} 31750p {vdd} 31780p 0 32850p 0
+ 32880p {vdd} 33250p {vdd} 33280p 0 34350p 0 34380p {vdd} 34750p {vdd} 34780p 0 35850p 0
+ 35880p {vdd} 36250p {vdd} 36280p 0 37350p 0 37380p {vdd} 37750p {vdd} 37780p 0 38850p 0
+ 38880p {vdd} 39250p {vdd} 39280p 0 40350p 0 40380p {vdd} 40750p {vdd} 40780p 0 41850p 0
+ 41880p {vdd} 42250p {vdd} 42280p 0 43350p 0 43380p {vdd} 43750p {vdd} 43780p 0 44850p 0
+ 44880p {vdd} 45250p {vdd} 45280p 0 46350p 0 46380p {vdd} 46750p {vdd} 46780p 0 47850p 0
+ 47880p {vdd} 48250p {vdd} 48280p 0 49350p 0 49380p {vdd} 49750p {vdd} 49780p 0 50850p 0
+ 50880p {vdd} 51250p {vdd} 51280p 0 52350p 0 52380p {vdd} 52750p {vdd} 52780p 0 53850p 0
+ 53880p {vdd} 54250p {vdd} 54280p 0 55350p 0 55380p {vdd} 55750p {vdd} 55780p 0 56850p 0
+ 56880p {vdd} 57250p {vdd} 57280p 0 58350p 0 58380p {vdd} 58750p {vdd} 58780p 0 59850p 0
+ 59880p {vdd} 60250p {vdd} 60280p 0)
xbwin win swin vdd 0 sg13g2_buf_1

* code lines, selg 4, 5 and 6: row 0, column 2 then 3, parity from selg0
vpar spar 0 pwl(
+ 0 0 30000p 0 30030p {vdd} 58500p {vdd} 58530p 0)
xbpar par spar vdd 0 sg13g2_buf_1
vnpar snpar 0 pwl(
+ 0 {vdd} 30000p {vdd} 30030p 0 58500p 0 58530p {vdd})
xbnpar npar snpar vdd 0 sg13g2_buf_1
vcol3 scol3 0 pwl(
+ 0 0 58500p 0 58530p {vdd})
xbcol3 col3 scol3 vdd 0 sg13g2_buf_1
vcol2 scol2 0 pwl(
+ 0 {vdd} 58500p {vdd} 58530p 0)
xbcol2 col2 scol2 vdd 0 sg13g2_buf_1
vcol1 scol1 0 0
xbcol1 col1 scol1 vdd 0 sg13g2_buf_1
vcol0 scol0 0 0
xbcol0 col0 scol0 vdd 0 sg13g2_buf_1
vrow0 srow0 0 {vdd}
xbrow0 row0 srow0 vdd 0 sg13g2_buf_1
vrow1 srow1 0 0
xbrow1 row1 srow1 vdd 0 sg13g2_buf_1
vrow2 srow2 0 0
xbrow2 row2 srow2 vdd 0 sg13g2_buf_1
vrow3 srow3 0 0
xbrow3 row3 srow3 vdd 0 sg13g2_buf_1
vz0 sz0 0 pwl(
+ 0 0 4500p 0 4530p {vdd} 6000p {vdd} 6030p 0 7500p 0 7530p {vdd} 9000p {vdd} 9030p 0 10500p 0
+ 10530p {vdd} 12000p {vdd} 12030p 0 13500p 0 13530p {vdd} 15000p {vdd} 15030p 0 16500p 0
+ 16530p {vdd} 18000p {vdd} 18030p 0 19500p 0 19530p {vdd} 21000p {vdd} 21030p 0 22500p 0
+ 22530p {vdd} 24000p {vdd} 24030p 0 25500p 0 25530p {vdd} 33000p {vdd} 33030p 0 34500p 0
+ 34530p {vdd} 36000p {vdd} 36030p 0 37500p 0 37530p {vdd} 39000p {vdd} 39030p 0 40500p 0
+ 40530p {vdd} 42000p {vdd} 42030p 0 43500p 0 43530p {vdd} 45000p {vdd} 45030p 0 46500p 0
+ 46530p {vdd} 48000p {vdd} 48030p 0 49500p 0 49530p {vdd} 51000p {vdd} 51030p 0 52500p 0
+ 52530p {vdd} 54000p {vdd} 54030p 0)
xbz0 z0 sz0 vdd 0 sg13g2_buf_1
vnz0 snz0 0 pwl(
+ 0 {vdd} 4500p {vdd} 4530p 0 6000p 0 6030p {vdd} 7500p {vdd} 7530p 0 9000p 0 9030p {vdd}
+ 10500p {vdd} 10530p 0 12000p 0 12030p {vdd} 13500p {vdd} 13530p 0 15000p 0 15030p {vdd}
+ 16500p {vdd} 16530p 0 18000p 0 18030p {vdd} 19500p {vdd} 19530p 0 21000p 0 21030p {vdd}
+ 22500p {vdd} 22530p 0 24000p 0 24030p {vdd} 25500p {vdd} 25530p 0 33000p 0 33030p {vdd}
+ 34500p {vdd} 34530p 0 36000p 0 36030p {vdd} 37500p {vdd} 37530p 0 39000p 0 39030p {vdd}
+ 40500p {vdd} 40530p 0 42000p 0 42030p {vdd} 43500p {vdd} 43530p 0 45000p 0 45030p {vdd}
+ 46500p {vdd} 46530p 0 48000p 0 48030p {vdd} 49500p {vdd} 49530p 0 51000p 0 51030p {vdd}
+ 52500p {vdd} 52530p 0 54000p 0 54030p {vdd})
xbnz0 nz0 snz0 vdd 0 sg13g2_buf_1
vz1 sz1 0 pwl(
+ 0 0 6000p 0 6030p {vdd} 9000p {vdd} 9030p 0 12000p 0 12030p {vdd} 15000p {vdd} 15030p 0 18000p 0
+ 18030p {vdd} 21000p {vdd} 21030p 0 24000p 0 24030p {vdd} 34500p {vdd} 34530p 0 37500p 0
+ 37530p {vdd} 40500p {vdd} 40530p 0 43500p 0 43530p {vdd} 46500p {vdd} 46530p 0 49500p 0
+ 49530p {vdd} 52500p {vdd} 52530p 0)
xbz1 z1 sz1 vdd 0 sg13g2_buf_1
vnz1 snz1 0 pwl(
+ 0 {vdd} 6000p {vdd} 6030p 0 9000p 0 9030p {vdd} 12000p {vdd} 12030p 0 15000p 0 15030p {vdd}
+ 18000p {vdd} 18030p 0 21000p 0 21030p {vdd} 24000p {vdd} 24030p 0 34500p 0 34530p {vdd}
+ 37500p {vdd} 37530p 0 40500p 0 40530p {vdd} 43500p {vdd} 43530p 0 46500p 0 46530p {vdd}
+ 49500p {vdd} 49530p 0 52500p 0 52530p {vdd})
xbnz1 nz1 snz1 vdd 0 sg13g2_buf_1
vz2 sz2 0 pwl(
+ 0 0 9000p 0 9030p {vdd} 15000p {vdd} 15030p 0 21000p 0 21030p {vdd} 37500p {vdd} 37530p 0 43500p 0
+ 43530p {vdd} 49500p {vdd} 49530p 0)
xbz2 z2 sz2 vdd 0 sg13g2_buf_1
vnz2 snz2 0 pwl(
+ 0 {vdd} 9000p {vdd} 9030p 0 15000p 0 15030p {vdd} 21000p {vdd} 21030p 0 37500p 0 37530p {vdd}
+ 43500p {vdd} 43530p 0 49500p 0 49530p {vdd})
xbnz2 nz2 snz2 vdd 0 sg13g2_buf_1
vz3 sz3 0 pwl(
+ 0 0 15000p 0 15030p {vdd} 43500p {vdd} 43530p 0)
xbz3 z3 sz3 vdd 0 sg13g2_buf_1
vnz3 snz3 0 pwl(
+ 0 {vdd} 15000p {vdd} 15030p 0 43500p 0 43530p {vdd})
xbnz3 nz3 snz3 vdd 0 sg13g2_buf_1
vze sze 0 pwl(
+ 0 0 27000p 0 27030p {vdd} 28500p {vdd} 28530p 0 30000p 0 30030p {vdd} 55500p {vdd} 55530p 0
+ 57000p 0 57030p {vdd} 58500p {vdd} 58530p 0)
xbze ze sze vdd 0 sg13g2_buf_1
vnze snze 0 pwl(
+ 0 {vdd} 27000p {vdd} 27030p 0 28500p 0 28530p {vdd} 30000p {vdd} 30030p 0 55500p 0 55530p {vdd}
+ 57000p {vdd} 57030p 0 58500p 0 58530p {vdd})
xbnze nze snze vdd 0 sg13g2_buf_1

* band from the parameter band, 0 to 3
.param band=0
vband1 band1 0 {vdd*floor(band/2)}
vband0 band0 0 {vdd*(band-2*floor(band/2))}

* bias, real taps, the block under test, and the flop's reset input as its load
xbias vbp vbn vdd 0 ibias
xc in out band1 band0 row0 row1 row2 row3 col0 col1 col2 col3 par npar win e o lb1 lb2 lb3 rec vdd 0 vbp vbn coarse
xdut rec e o z3 z2 z1 z0 ze nz3 nz2 nz1 nz0 nze lb1 lb2 lb3 out vdd 0 interp
xwe e 0 cparasitic c={kwire*4f}
xwo o 0 cparasitic c={kwire*4f}
xwout out 0 cparasitic c={kwire*6f}
vset nset 0 0
vrst rst_n 0 {vdd}
xflop nset out rst_n nq vdd 0 srflop

.tran 5p 62000p

.control
set num_threads=1
run
let vh = v(vdd)[0] / 2
let d = vector(38)
let k = 0
while k < 38
  let r = k + 1 + 2
  meas tran tin when v(in)=$&vh rise=$&r
  meas tran tout when v(out)=$&vh rise=$&r
  let d[k] = (tout - tin) * 1e12
  let k = k + 1
end

* an extra or a lost edge shifts every later delay out of its own input period
let misplaced = 0
let k = 0
while k < 38
  if d[k] < 0
    let misplaced = misplaced + 1
  end
  if d[k] > 1400
    let misplaced = misplaced + 1
  end
  let k = k + 1
end
echo misplaced_edges = $&misplaced

* steps at even selg (early tap on e) and odd selg (early tap on o)
let worst = 0
let lsb_sum = 0
let st = d[1,16] - d[0,15]
let lsb = mean(st)
let dev = vecmax(abs(st - lsb)) / lsb
let smin = vecmin(st)
echo step_even_ps = $&lsb
echo step_min_even_ps = $&smin
echo dnl_even_lsb = $&dev
let ceps = d[16] - d[17]
let ccode = d[18] - d[17]
let cont = d[18] - d[16]
echo carry_eps_even_ps = $&ceps
echo carry_code_even_ps = $&ccode
echo continuity_even_ps = $&cont
if dev > worst
  let worst = dev
end
let st = d[20,35] - d[19,34]
let lsb = mean(st)
let dev = vecmax(abs(st - lsb)) / lsb
let smin = vecmin(st)
echo step_odd_ps = $&lsb
echo step_min_odd_ps = $&smin
echo dnl_odd_lsb = $&dev
let ceps = d[35] - d[36]
let ccode = d[37] - d[36]
let cont = d[37] - d[35]
echo carry_eps_odd_ps = $&ceps
echo carry_code_odd_ps = $&ccode
echo continuity_odd_ps = $&cont
if dev > worst
  let worst = dev
end
echo dnl_lsb = $&worst
let k = 0
while k < 38
  let dk = d[k]
  echo delay_$&k = $&dk
  let k = k + 1
end
.endc

.end

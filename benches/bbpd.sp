bbpd bench: decisions with J leading and lagging, overrun, reset, offset and arbiter settling

.param dj=-5p

vdd vdd 0 {vdd}

* reference, rising every 20 ns from 10 ns
vref ckref_src 0 pulse(0 {vdd} 10n 40p 40p 9.96n 20n)
vrst rst_src 0 pwl(0 0 2n 0 2.04n {vdd} 226n {vdd} 226.04n 0 228n 0 228.04n {vdd})

* loop signals, grouped by the reference edge that they lead up to
* dj moves the mth J edge of the first case, for the offset search.
vj j_src 0 pwl(
+ 0 0
* lead 5 ps
+ 5995p 0 6035p {vdd} 6995p {vdd} 7035p 0 7995p 0 8035p {vdd}
+ 8995p {vdd} 9035p 0 {10n+dj} 0 {10.04n+dj} {vdd} {11n+dj} {vdd} {11.04n+dj} 0
+ 12000p 0 12040p {vdd} 13000p {vdd} 13040p 0 14000p 0 14040p {vdd}
+ 15000p {vdd} 15040p 0
* lag 5 ps
+ 28005p 0 28045p {vdd} 29005p {vdd} 29045p 0 30005p 0 30045p {vdd}
+ 31005p {vdd} 31045p 0
* lead 2 ns
+ 46200p 0 46240p {vdd} 47100p {vdd} 47140p 0 48000p 0 48040p {vdd}
+ 48900p {vdd} 48940p 0 52000p 0 52040p {vdd} 53000p {vdd} 53040p 0
+ 54000p 0 54040p {vdd} 55000p {vdd} 55040p 0
* lag 2 ns
+ 68000p 0 68040p {vdd} 69000p {vdd} 69040p 0 72000p 0 72040p {vdd}
+ 73000p {vdd} 73040p 0
* lead 10 ns
+ 79000p 0 79040p {vdd} 79500p {vdd} 79540p 0 80000p 0 80040p {vdd}
+ 80500p {vdd} 80540p 0 92000p 0 92040p {vdd} 93000p {vdd} 93040p 0
+ 94000p 0 94040p {vdd} 95000p {vdd} 95040p 0
* lag 10 ns
+ 108000p 0 108040p {vdd} 109000p {vdd} 109040p 0 120000p 0 120040p {vdd}
+ 121000p {vdd} 121040p 0
* lead 19 ns
+ 130500p 0 130540p {vdd} 130750p {vdd} 130790p 0 131000p 0 131040p {vdd}
+ 131250p {vdd} 131290p 0 152000p 0 152040p {vdd} 153000p {vdd} 153040p 0
+ 154000p 0 154040p {vdd} 155000p {vdd} 155040p 0
* overrun, a high
+ 169600p 0 169640p {vdd} 170600p {vdd} 170640p 0
* lead 18.4 ns
+ 171600p 0 171640p {vdd} 172600p {vdd} 172640p 0 192000p 0 192040p {vdd}
+ 193000p {vdd} 193040p 0 194000p 0 194040p {vdd} 195000p {vdd} 195040p 0
* lag 5 ps, after clr
+ 208005p 0 208045p {vdd} 209005p {vdd} 209045p 0 210005p 0 210045p {vdd}
+ 211005p {vdd} 211045p 0
* lead 5 ns, cleared by rst_n
+ 221000p 0 221040p {vdd} 223000p {vdd} 223040p 0 225000p 0 225040p {vdd}
+ 227000p {vdd} 227040p 0 232000p 0 232040p {vdd} 233000p {vdd} 233040p 0
+ 234000p 0 234040p {vdd} 235000p {vdd} 235040p 0)
va a_src 0 pwl(
+ 0 0
* lead 5 ps
+ 6055p 0 6095p {vdd} 7055p {vdd} 7095p 0 8055p 0 8095p {vdd}
+ 9055p {vdd} 9095p 0 10060p 0 10100p {vdd} 11060p {vdd} 11100p 0
+ 12060p 0 12100p {vdd} 13060p {vdd} 13100p 0 14060p 0 14100p {vdd}
+ 15060p {vdd} 15100p 0
* lag 5 ps
+ 28065p 0 28105p {vdd} 29065p {vdd} 29105p 0 30060p 0 30100p {vdd}
+ 31060p {vdd} 31100p 0
* lead 2 ns
+ 46260p 0 46300p {vdd} 47160p {vdd} 47200p 0 50060p 0 50100p {vdd}
+ 51060p {vdd} 51100p 0 52060p 0 52100p {vdd} 53060p {vdd} 53100p 0
+ 54060p 0 54100p {vdd} 55060p {vdd} 55100p 0
* lag 2 ns
+ 68060p 0 68100p {vdd} 69060p {vdd} 69100p 0 70060p 0 70100p {vdd}
+ 71060p {vdd} 71100p 0
* lead 10 ns
+ 79060p 0 79100p {vdd} 79560p {vdd} 79600p 0 90060p 0 90100p {vdd}
+ 91060p {vdd} 91100p 0 92060p 0 92100p {vdd} 93060p {vdd} 93100p 0
+ 94060p 0 94100p {vdd} 95060p {vdd} 95100p 0
* lag 10 ns
+ 108060p 0 108100p {vdd} 109060p {vdd} 109100p 0 110060p 0 110100p {vdd}
+ 111060p {vdd} 111100p 0
* lead 19 ns
+ 130560p 0 130600p {vdd} 130810p {vdd} 130850p 0 150060p 0 150100p {vdd}
+ 151060p {vdd} 151100p 0 152060p 0 152100p {vdd} 153060p {vdd} 153100p 0
+ 154060p 0 154100p {vdd} 155060p {vdd} 155100p 0
* overrun, a high
+ 169660p 0 169700p {vdd} 170660p {vdd} 170700p 0
* lead 18.4 ns
+ 190060p 0 190100p {vdd} 191060p {vdd} 191100p 0 192060p 0 192100p {vdd}
+ 193060p {vdd} 193100p 0 194060p 0 194100p {vdd} 195060p {vdd} 195100p 0
* lag 5 ps, after clr
+ 208065p 0 208105p {vdd} 209065p {vdd} 209105p 0 210060p 0 210100p {vdd}
+ 211060p {vdd} 211100p 0
* lead 5 ns, cleared by rst_n
+ 221060p 0 221100p {vdd} 223060p {vdd} 223100p 0 230060p 0 230100p {vdd}
+ 231060p {vdd} 231100p 0 232060p 0 232100p {vdd} 233060p {vdd} 233100p 0
+ 234060p 0 234100p {vdd} 235060p {vdd} 235100p 0)
vsel sel_ref_src 0 pwl(
+ 0 0
* lead 5 ps
+ 8095p 0 8135p {vdd} 10200p {vdd} 10240p 0
* lag 5 ps
+ 28105p 0 28145p {vdd} 30200p {vdd} 30240p 0
* lead 2 ns
+ 46300p 0 46340p {vdd} 50200p {vdd} 50240p 0
* lag 2 ns
+ 68100p 0 68140p {vdd} 70200p {vdd} 70240p 0
* lead 10 ns
+ 79100p 0 79140p {vdd} 90200p {vdd} 90240p 0
* lag 10 ns
+ 108100p 0 108140p {vdd} 110200p {vdd} 110240p 0
* lead 19 ns
+ 130600p 0 130640p {vdd} 150200p {vdd} 150240p 0
* overrun, a high
+ 169700p 0 169740p {vdd}
* lead 18.4 ns
+ 190200p {vdd} 190240p 0
* lag 5 ps, after clr
+ 208105p 0 208145p {vdd} 210200p {vdd} 210240p 0
* lead 5 ns, cleared by rst_n
+ 221100p 0 221140p {vdd} 230200p {vdd} 230240p 0)
vclr clr_src 0 pwl(
+ 0 0
* lead 5 ps
+ 14080p 0 14120p {vdd} 16080p {vdd} 16120p 0
* lag 5 ps
+ 34080p 0 34120p {vdd} 36080p {vdd} 36120p 0
* lead 2 ns
+ 54080p 0 54120p {vdd} 56080p {vdd} 56120p 0
* lag 2 ns
+ 74080p 0 74120p {vdd} 76080p {vdd} 76120p 0
* lead 10 ns
+ 94080p 0 94120p {vdd} 96080p {vdd} 96120p 0
* lag 10 ns
+ 114080p 0 114120p {vdd} 116080p {vdd} 116120p 0
* lead 19 ns
+ 154080p 0 154120p {vdd} 156080p {vdd} 156120p 0
* lead 18.4 ns
+ 194080p 0 194120p {vdd} 196080p {vdd} 196120p 0
* lag 5 ps, after clr
+ 214080p 0 214120p {vdd} 216080p {vdd} 216120p 0
* lead 5 ns, cleared by rst_n
+ 234080p 0 234120p {vdd} 236080p {vdd} 236120p 0)

* sources through kit buffers
xbref ckref ckref_src vdd 0 sg13g2_buf_2
xbj j j_src vdd 0 sg13g2_buf_2
xba a a_src vdd 0 sg13g2_buf_1
xbsel sel_ref sel_ref_src vdd 0 sg13g2_buf_1
xbclr clr clr_src vdd 0 sg13g2_buf_1
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
xwref ckref 0 cparasitic c={kwire*8f}
xwj j 0 cparasitic c={kwire*8f}
xwa a 0 cparasitic c={kwire*8f}
xwsel sel_ref 0 cparasitic c={kwire*4f}
xwclr clr 0 cparasitic c={kwire*4f}

xdut ckref j a sel_ref clr rst_n early overrun clk_ctl vdd 0 bbpd

* controller inputs
xlearly early_in early vdd 0 sg13g2_buf_1
xloverrun overrun_in overrun vdd 0 sg13g2_buf_1
xlclk clk_ctl_in clk_ctl vdd 0 sg13g2_buf_1
xwclk clk_ctl 0 cparasitic c={kwire*8f}
xwearly early 0 cparasitic c={kwire*4f}
xwoverrun overrun 0 cparasitic c={kwire*4f}

.tran 5p 250.5n

.control
set num_threads=1

* decisions, sampled 1 ns after each reference edge
run
let half = v(vdd)[0]/2
set halfv = "$&half"
meas tran t_ref when v(ckref)=$halfv rise=1 > /dev/null
meas tran t_ctl when v(clk_ctl)=$halfv rise=1 > /dev/null
meas tran t_ctl2 when v(clk_ctl)=$halfv rise=1 td=25n > /dev/null
meas tran t_fall when v(early)=$halfv fall=1 td=25n > /dev/null
meas tran t_ctl3 when v(clk_ctl)=$halfv rise=1 td=45n > /dev/null
meas tran t_rise when v(early)=$halfv rise=1 td=45n > /dev/null
meas tran t_ctl7 when v(clk_ctl)=$halfv rise=1 td=125n > /dev/null
meas tran t_orise when v(overrun)=$halfv rise=1 td=125n > /dev/null
meas tran t_ctl8 when v(clk_ctl)=$halfv rise=1 td=145n > /dev/null
meas tran t_ofall when v(overrun)=$halfv fall=1 td=145n > /dev/null
let clk_ctl_delay_ps = (t_ctl - t_ref)*1e12
let early_clk_to_q_ps = max(t_fall - t_ctl2, t_rise - t_ctl3)*1e12
let overrun_clk_to_q_ps = max(t_orise - t_ctl7, t_ofall - t_ctl8)*1e12
echo "clk_ctl_delay_ps = $&clk_ctl_delay_ps"
echo "early_clk_to_q_ps = $&early_clk_to_q_ps"
echo "overrun_clk_to_q_ps = $&overrun_clk_to_q_ps"

linearize v(early) v(overrun) v(vdd)
let half = v(vdd)[0]/2
let sample = 11n + 20n*vector(12)
compose want_early values 1 0 1 0 1 0 0 1 0 1 0 0
compose want_overrun values 0 0 0 0 0 0 1 0 1 0 0 0
let wrong_decisions = 0
let wrong_overruns = 0
let lost_holds = 0
let k = 0
foreach name lead_5ps lag_5ps lead_2ns lag_2ns lead_10ns lag_10ns overrun_sel_ref lead_19ns overrun_a lead_18ns lag_5ps_after_clr reset
  let index = floor(sample[k]/5p + 0.5)
  let index_end = floor((sample[k] + 19n)/5p + 0.5)
  let early_now = v(early)[index] gt half
  let overrun_now = v(overrun)[index] gt half
  let early_end = v(early)[index_end] gt half
  let overrun_end = v(overrun)[index_end] gt half
  echo "early_$name = $&early_now"
  if early_now ne want_early[k]
    let wrong_decisions = wrong_decisions + 1
  end
  if overrun_now ne want_overrun[k]
    let wrong_overruns = wrong_overruns + 1
  end
  if (early_end ne early_now) or (overrun_end ne overrun_now)
    let lost_holds = lost_holds + 1
  end
  let k = k + 1
end
let overrun_sel_ref_low = v(overrun)[floor(sample[6]/5p + 0.5)] gt half
let overrun_a_high = v(overrun)[floor(sample[8]/5p + 0.5)] gt half
echo "overrun_sel_ref_low = $&overrun_sel_ref_low"
echo "overrun_a_high = $&overrun_a_high"
echo "wrong_decisions = $&wrong_decisions"
echo "wrong_overruns = $&wrong_overruns"
echo "lost_holds = $&lost_holds"

* offset: bisect the mth J edge of the first case against its reference edge
set early_side = -40e-12
set late_side = 40e-12
repeat 13
  let middle = ($early_side + $late_side)/2
  set middle_value = "$&middle"
  alterparam dj = $middle_value
  reset
  tran 5p 11.2n
  meas tran level find v(early) at=11.1n > /dev/null
  if level gt $halfv
    set early_side = $middle_value
  else
    set late_side = $middle_value
  end
end

* pin skew on both sides of the decision point
let side = 0
repeat 2
  if side eq 0
    let skew = $early_side
  else
    let skew = $late_side
  end
  set skew_value = "$&skew"
  set side_value = "$&side"
  alterparam dj = $skew_value
  reset
  tran 5p 11.2n
  meas tran t_j when v(j)=$halfv rise=3 > /dev/null
  meas tran t_r when v(ckref)=$halfv rise=1 > /dev/null
  let pin_skew = (t_j - t_r)*1e12
  set skew_$side_value = "$&pin_skew"
  let side = $side_value + 1
end
let offset_ps = ($skew_0 + $skew_1)/2
echo "offset_ps = $&offset_ps"

* arbiter settling: from the later flag until either grant is below a quarter of the supply,
* with the J edge 5 ps and 1 ps either side of the decision point
let quarter = $halfv/2
set quarter_value = "$&quarter"
set case_value = 0
foreach distance -5e-12 5e-12 -1e-12 1e-12
  let shifted = ($early_side + $late_side)/2 + $distance
  set shifted_value = "$&shifted"
  alterparam dj = $shifted_value
  reset
  tran 5p 11.6n
  let grant_low = (v(xdut.grant_j_n) lt v(xdut.grant_ref_n))*v(xdut.grant_j_n) + (v(xdut.grant_j_n) ge v(xdut.grant_ref_n))*v(xdut.grant_ref_n)
  meas tran t_fj when v(xdut.flag_j)=$halfv rise=1 td=9n > /dev/null
  meas tran t_fr when v(xdut.flag_ref)=$halfv rise=1 td=9n > /dev/null
  meas tran t_win when grant_low=$quarter_value fall=1 td=9n > /dev/null
  let settle = (t_win - max(t_fj, t_fr))*1e12
  set settle_$case_value = "$&settle"
  let case = $case_value + 1
  set case_value = "$&case"
end
let arbiter_settle_ps = max($settle_0, $settle_1)
let arbiter_settle_1ps_ps = max($settle_2, $settle_3)
echo "arbiter_settle_ps = $&arbiter_settle_ps"
echo "arbiter_settle_1ps_ps = $&arbiter_settle_1ps_ps"
.endc
.end

ibias: start from zero supply in 100 ps, bias voltages and settling, loaded by two lines' tap chains

vdd vdd 0 pwl(0 0 0.1n {vdd})
xb vbp vbn vdd 0 ibias

* load: the coarse cells of both lines, idle with band 0 and selg 0, so the bias sees every rail's gate
xline1 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd e1 o1 lb11 lb21 lb31 rec1 vdd 0 vbp vbn coarse
xline2 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd e2 o2 lb12 lb22 lb32 rec2 vdd 0 vbp vbn coarse
xwvbp vbp 0 cparasitic c={kwire*10f}
xwvbn vbn 0 cparasitic c={kwire*10f}

.tran 10p 40n uic
.control
set num_threads=1
run
meas tran vbn_final find v(vbn) at=39n
meas tran vbp_final find v(vbp) at=39n
meas tran supply find v(vdd) at=39n
meas tran t_up when v(vbn)=0.45 rise=1
let vbn_off = abs(v(vbn) - vbn_final)
let vbp_off = abs(v(vbp) - vbp_final)
meas tran vbn_settle_s when vbn_off=2m fall=last
meas tran vbp_settle_s when vbp_off=2m fall=last
let vbp_drop = supply - vbp_final
let settle_ns = 1e9 * max(vbn_settle_s, vbp_settle_s)
let started = (vbn_final gt 0.4) * (vbp_drop gt 0.4) * (settle_ns lt 30)
print vbn_final vbp_final settle_ns started
.endc
.end

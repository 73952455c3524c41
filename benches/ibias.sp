ibias: start from zero supply in 100 ps, bias voltages and start-up time
vdd vdd 0 pwl(0 0 0.1n {vdd})
xb vbp vbn vdd 0 ibias

* the starving devices of two lines as load: a header and a footer each
xlp1 hp vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20
xlp2 hp2 vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20
xln1 hn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
xln2 hn2 vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
vhp hp 0 0.6
vhp2 hp2 0 0.6
vhn hn 0 0.6
vhn2 hn2 0 0.6

.tran 10p 20n uic
.control
set num_threads=1
run
meas tran vbn_final find v(vbn) at=19n
meas tran t_up when v(vbn)=0.45 rise=1
meas tran vbp_final find v(vbp) at=19n
meas tran supply find v(vdd) at=19n
let vbp_drop = supply - vbp_final
let started = (vbn_final gt 0.4) * (vbp_drop gt 0.4)
print vbp_drop started
.endc
.end

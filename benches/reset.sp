reset: srflop and divider held by reset through refdet, then the first reference edge starts cycle 1
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* reset held from power-up, a set edge during reset, release at 3 ns, a set edge at 4 ns
vrst rst_src 0 pwl(0 0 3n 0 3.03n {vdd})
vs s_src 0 pwl(0 0 1n 0 1.03n {vdd} 2n {vdd} 2.03n 0 4n 0 4.03n {vdd} 5.5n {vdd} 5.53n 0)
vr r_src 0 pwl(0 0 4.8n 0 4.83n {vdd} 6n {vdd} 6.03n 0)
xbrst rst_n rst_src vddb 0 sg13g2_buf_1
xbs s s_src vddb 0 sg13g2_buf_1
xbr r r_src vddb 0 sg13g2_buf_1

* The set source stands for the reference as well, as refmux passes it while sel_ref is high.
xdet s rst_n rst_n no_ref osc_clr_n div_pre_n vdd 0 refdet
xflop s r osc_clr_n a vdd 0 srflop
xdiv a div_pre_n 0 vdd sel_ref ld clr first count3 count2 count1 count0 vdd 0 divider
xeps a first ld count3 count2 count1 count0 0 0 0 0 0 0 vdd eps vdd 0 epsilon

* loads: delay line input, clock buffer and phase comparator stand in as kit gates
xla la a vddb 0 sg13g2_inv_4
xlsel lsel sel_ref vddb 0 sg13g2_inv_2
xlf lf no_ref vddb 0 sg13g2_inv_1

.tran 5p 7n
.control
set num_threads=1
run
meas tran a_reset find v(a) at=2.5n
meas tran sel_reset find v(sel_ref) at=2.5n
meas tran a_run find v(a) at=4.5n
meas tran sel_run find v(sel_ref) at=5.5n
let supply = v(vdd)[0]
let reset_errors = (a_reset gt 0.1*supply) + (sel_reset lt 0.9*supply) + (a_run lt 0.9*supply) + (sel_run gt 0.1*supply)
print reset_errors
.endc
.end

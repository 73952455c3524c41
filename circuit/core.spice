* lavmul core: the oscillator with its divider, epsilon selector, phase comparator and reference detector

.subckt core ckref band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 n3 n2 n1 n0 eps12 msel1 msel0
+ osc_rst_n div_preset_n early overrun no_ref clk_ctl ckout a j sel_ref vdd vss
xdet ckref osc_rst_n div_preset_n no_ref osc_clr_n div_pre_n vdd vss refdet
xosc ckref sel_ref osc_clr_n ld band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps a b j ckout
+ vdd vss osc
xdiv a div_pre_n msel1 msel0 sel_ref ld clr first count3 count2 count1 count0 vdd vss divider
xeps a first ld count3 count2 count1 count0 n3 n2 n1 n0 eps12 msel1 msel0 eps vdd vss epsilon
xpd ckref j a sel_ref clr osc_rst_n early overrun clk_ctl vdd vss bbpd

* estimated wire loads of the count bus and the divider outputs
xwsel sel_ref vss cparasitic c={kwire*6f}
xwld ld vss cparasitic c={kwire*4f}
xwclr clr vss cparasitic c={kwire*4f}
xweps eps vss cparasitic c={kwire*3f}
xwfirst first vss cparasitic c={kwire*2f}
xwc3 count3 vss cparasitic c={kwire*2f}
xwc2 count2 vss cparasitic c={kwire*2f}
xwc1 count1 vss cparasitic c={kwire*2f}
xwc0 count0 vss cparasitic c={kwire*2f}
xwclrn osc_clr_n vss cparasitic c={kwire*3f}
xwpre div_pre_n vss cparasitic c={kwire*4f}
.ends core

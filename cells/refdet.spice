* refdet: missing-reference detector on its own RC time base

.subckt refdet ckref osc_rst_n div_preset_n no_ref osc_clr_n div_pre_n vdd vss

* recharge pulse
* Each rising ckref opens a pulse of about 2 ns, set by an RC, that recharges the timing node.
xmpi1 ckref_b ckref vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light load on ckref
xmni1 ckref_b ckref vss vss sg13_lv_nmos w=0.3u l=0.13u $ light load on ckref
xrd ckref_b late_rc vss rppd w=0.5u l=48u $ about 25 kOhm, low temperature coefficient
xcd late_rc vss cap_cmim w=8u l=8u $ about 100 fF, sets the pulse with xrd
xmpi2 late late_rc vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ slow input, small
xmni2 late late_rc vss vss sg13_lv_nmos w=0.3u l=0.13u $ slow input, small
xmpi3 late_b late vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmni3 late_b late vss vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmpp1 pulse_n ckref vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ end of pulse is not timed
xmpp2 pulse_n late_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ end of pulse is not timed
xmnp1 pulse_n ckref np vss sg13_lv_nmos w=1.5u l=0.13u $ fast fall releases the divider
xmnp2 np late_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ fast fall releases the divider
xcw1 pulse_n vss cparasitic c={kwire*2f}

* timing node
* vt is pulled to vdd in every pulse and decays through xrt, so a stopped reference lets it fall below
* the trigger's low threshold after about 100 ns. It starts at 0 on power-up, so the holds are on until
* the first reference edge.
xmpc1 chg_b pulse_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the recharge switch
xmnc1 chg_b pulse_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the recharge switch
xmpc2 chg chg_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ recharge switch gate, about 12 fF
xmnc2 chg chg_b vss vss sg13_lv_nmos w=1u l=0.13u $ recharge switch gate, about 12 fF
xmpc3 vt chg vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ charges 1 pF past the upper threshold within the pulse at ss
xct vt vss cap_cmim w=26u l=26u $ 1 pF
xrt vt vss vss rppd w=0.5u l=176u $ about 92 kOhm

* trigger
* A Schmitt trigger, because vt crosses its threshold at a few mV a ns.
xmps1 sp vt vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ input pair, light
xmps2 timeout vt sp vdd sg13_lv_pmos w=0.5u l=0.13u $ input pair, light
xmns1 sn vt vss vss sg13_lv_nmos w=0.5u l=0.13u $ input pair, light
xmns2 timeout vt sn vss sg13_lv_nmos w=0.5u l=0.13u $ input pair, light
xmpsf sp timeout vss vdd sg13_lv_pmos w=0.3u l=0.13u $ hysteresis, lowers the falling threshold
xmnsf sn timeout vdd vss sg13_lv_nmos w=0.3u l=0.13u $ hysteresis, raises the rising threshold
xcw2 timeout vss cparasitic c={kwire*2f}

* controller requests
xmpr1 osc_req osc_rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static
xmnr1 osc_req osc_rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmpr2 div_req div_preset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static
xmnr2 div_req div_preset_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ static

* srflop hold: request or (timeout and late)
* srflop needs about 200 ps from rst_n to let a set through, longer than its set window, so its hold
* must end before the first edge back. It acts only while ckref has been high for about 2 ns, and it
* lets go 2 ns after ckref falls. A stop with ckref low leaves srflop to hold a low by itself.
xmpo1 po1 timeout vdd vdd sg13_lv_pmos w=1u l=0.13u $ two in series, loose timing
xmpo2 po1 late vdd vdd sg13_lv_pmos w=1u l=0.13u $ two in series, loose timing
xmpo3 osc_clr_n osc_req po1 vdd sg13_lv_pmos w=1u l=0.13u $ two in series, loose timing
xmno1 osc_clr_n timeout no1 vss sg13_lv_nmos w=0.5u l=0.13u $ two in series
xmno2 no1 late vss vss sg13_lv_nmos w=0.5u l=0.13u $ two in series
xmno3 osc_clr_n osc_req vss vss sg13_lv_nmos w=0.4u l=0.13u $ static
xcw3 osc_clr_n vss cparasitic c={kwire*3f}

* divider hold: request or (timeout and no pulse)
* The divider is dynamic while a is stopped, so its hold lasts to the first edge back. The pulse ends
* it two gates after ckref rises, well before a reaches the divider's clock.
xmpd1 pd1 timeout vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two in series into about 15 fF
xmpd2 pd1 pulse_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two in series into about 15 fF
xmpd3 div_pre_n div_req pd1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two in series into about 15 fF
xmnd1 div_pre_n timeout nd1 vss sg13_lv_nmos w=1u l=0.13u $ two in series
xmnd2 nd1 pulse_n vss vss sg13_lv_nmos w=1u l=0.13u $ two in series
xmnd3 div_pre_n div_req vss vss sg13_lv_nmos w=0.5u l=0.13u $ static
xcw4 div_pre_n vss cparasitic c={kwire*4f}

* flag to the controller
xmpf1 flag_b timeout vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmpf2 flag_b pulse_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmnf1 flag_b timeout nf vss sg13_lv_nmos w=0.5u l=0.13u $ two in series
xmnf2 nf pulse_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ two in series
xmpf3 no_ref flag_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ controller input and wire
xmnf3 no_ref flag_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ controller input and wire
xcw5 no_ref vss cparasitic c={kwire*4f}

.ends refdet

* codereg: static code register of one delay line

* master-slave flop, q follows d on the rising clock
* Both latches keep their state through a clocked keeper, so the code holds however long the line stops.
.subckt codereg_flop d q cp cn vdd vss
xn1 d cn mn vss sg13_lv_nmos w=0.5u l=0.13u $ master pass, open while the clock is low
xp1 d cp mn vdd sg13_lv_pmos w=1.2u l=0.13u $ master pass, wider for a rising mn
xn2 mq mn vss vss sg13_lv_nmos w=1u l=0.13u $ drives the slave pass and the output gate
xp2 mq mn vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives the slave pass and the output gate
xp3 mk1 mq vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ master keeper, weak
xp4 mn cn mk1 vdd sg13_lv_pmos w=0.15u l=0.13u $ master keeper, on while the clock is high
xn4 mn cp mk2 vss sg13_lv_nmos w=0.15u l=0.13u $ master keeper, on while the clock is high
xn3 mk2 mq vss vss sg13_lv_nmos w=0.15u l=0.13u $ master keeper, weak
xn5 mq cp sn vss sg13_lv_nmos w=0.7u l=0.13u $ slave pass, sets a falling sn
xp5 mq cn sn vdd sg13_lv_pmos w=1.6u l=0.13u $ slave pass, sets a rising sn
xn6 q sn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ output, strong so that unequal loads move it little
xp6 q sn vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=4 $ output, strong so that unequal loads move it little
xp7 sk1 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ slave keeper, weak
xp8 sn cp sk1 vdd sg13_lv_pmos w=0.15u l=0.13u $ slave keeper, on while the clock is low
xn8 sn cn sk2 vss sg13_lv_nmos w=0.15u l=0.13u $ slave keeper, on while the clock is low
xn7 sk2 q vss vss sg13_lv_nmos w=0.15u l=0.13u $ slave keeper, weak
.ends

* flop with load enable, q recirculates while ld is low
.subckt codereg_bit d q ld ldb cp cn vdd vss
xn1 d ld m vss sg13_lv_nmos w=0.5u l=0.13u $ new code, in series with the master pass
xp1 d ldb m vdd sg13_lv_pmos w=1.2u l=0.13u $ new code, wider for a rising m
xn2 q ldb m vss sg13_lv_nmos w=0.3u l=0.13u $ own output
xp2 q ld m vdd sg13_lv_pmos w=0.3u l=0.13u $ own output
xff m q cp cn vdd vss codereg_flop
.ends

.subckt codereg clk ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps vdd vss

* clock phases
* cp comes through an always-on pass gate and cn through an inverter, both from c2, so that the two
* edges arrive together and a rising output leaves at the same time as a falling one.
xnc1 c1 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ about 7 fF on the line output
xpc1 c1 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ about 7 fF on the line output
xnc2 c2 c1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ drives both phases
xpc2 c2 c1 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6 $ drives both phases
xnc3 c2 vdd cp vss sg13_lv_nmos w=6u l=0.13u ng=4 $ always on, delay of one inverter
xpc3 c2 vss cp vdd sg13_lv_pmos w=6u l=0.13u ng=4 $ always on, delay of one inverter
xnc4 cn c2 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 $ 12 flops on cn
xpc4 cn c2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 $ 12 flops on cn
xcw1 cp vss cparasitic c={kwire*6f}
xcw2 cn vss cparasitic c={kwire*6f}

* load enable
xnl1 ldb ld vss vss sg13_lv_nmos w=0.5u l=0.13u $ 11 pass gates
xpl1 ldb ld vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ 11 pass gates
xnl2 ldp ldb vss vss sg13_lv_nmos w=0.5u l=0.13u $ 11 pass gates
xpl2 ldp ldb vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ 11 pass gates
xcw3 ldb vss cparasitic c={kwire*5f}
xcw4 ldp vss cparasitic c={kwire*5f}

* loaded once a run
xband1 d_band1 band1 ldp ldb cp cn vdd vss codereg_bit
xband0 d_band0 band0 ldp ldb cp cn vdd vss codereg_bit
xselg4 d_selg4 selg4 ldp ldb cp cn vdd vss codereg_bit
xselg3 d_selg3 selg3 ldp ldb cp cn vdd vss codereg_bit
xselg2 d_selg2 selg2 ldp ldb cp cn vdd vss codereg_bit
xselg1 d_selg1 selg1 ldp ldb cp cn vdd vss codereg_bit
xselg0 d_selg0 selg0 ldp ldb cp cn vdd vss codereg_bit
xseln3 d_seln3 seln3 ldp ldb cp cn vdd vss codereg_bit
xseln2 d_seln2 seln2 ldp ldb cp cn vdd vss codereg_bit
xseln1 d_seln1 seln1 ldp ldb cp cn vdd vss codereg_bit
xseln0 d_seln0 seln0 ldp ldb cp cn vdd vss codereg_bit

* loaded every cycle
xeps d_eps eps cp cn vdd vss codereg_flop

.ends

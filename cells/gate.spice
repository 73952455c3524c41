* gate: matching delay between b and the second line

.subckt gate b bg vdd vss
* The long nmos gives a slow edge into the output stage, and that edge sets the
* delay. It tracks the flop across process and supply far better than a short
* channel does, at the cost of more temperature dependence.
xmp1 g1 b vdd vdd sg13_lv_pmos w=1u l=0.13u $ falling bg only
xmn1 g1 b vss vss sg13_lv_nmos w=0.95u l=0.5u $ sets the delay
xmp2 bg g1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ edge into the line like the flop gives a
xmn2 bg g1 vss vss sg13_lv_nmos w=1.1u l=0.13u $ edge into the line like the flop gives a
xcw1 bg vss cparasitic c={kwire*3f}
.ends gate

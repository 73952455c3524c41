* codedec: the controller's selg and seln decoded into select lines ahead of the line registers

* inverter
.subckt codedec_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, settles long before the load window
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos
.ends

* y = a and b, nand and inverter
.subckt codedec_and a b y vdd vss
xna m a k vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xnb k b vss vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xpa m a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ parallel pair, as the stack
xpb m b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xon y m vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives two latch inputs and the bus
xop y m vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ twice the nmos
.ends

* y = a xor s, pass-gate xnor and inverter
.subckt codedec_xor a na s ns y vdd vss
xan m na ns vss sg13_lv_nmos w=0.4u l=0.13u $ passes na while s is low
xap m na s vdd sg13_lv_pmos w=0.8u l=0.13u
xbn m a s vss sg13_lv_nmos w=0.4u l=0.13u $ passes a while s is high
xbp m a ns vdd sg13_lv_pmos w=0.8u l=0.13u
xon y m vss vss sg13_lv_nmos w=0.4u l=0.13u $ restores the level after the pass gates
xop y m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends

.subckt codedec selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 row0 row1 row2 row3 col0 col1 col2 col3
+ par z3 z2 z1 z0 vdd vss

* complements
xi4 selg4 nselg4 vdd vss codedec_inv
xi3 selg3 nselg3 vdd vss codedec_inv
xi2 selg2 nselg2 vdd vss codedec_inv
xi1 selg1 nselg1 vdd vss codedec_inv
xi0 selg0 nselg0 vdd vss codedec_inv
xin3 seln3 nseln3 vdd vss codedec_inv
xin2 seln2 nseln2 vdd vss codedec_inv
xin1 seln1 nseln1 vdd vss codedec_inv
xin0 seln0 nseln0 vdd vss codedec_inv

* rows from selg4 and selg3
xrow0 nselg4 nselg3 row0 vdd vss codedec_and
xrow1 nselg4 selg3 row1 vdd vss codedec_and
xrow2 selg4 nselg3 row2 vdd vss codedec_and
xrow3 selg4 selg3 row3 vdd vss codedec_and

* columns from selg2 and selg1
xcol0 nselg2 nselg1 col0 vdd vss codedec_and
xcol1 nselg2 selg1 col1 vdd vss codedec_and
xcol2 selg2 nselg1 col2 vdd vss codedec_and
xcol3 selg2 selg1 col3 vdd vss codedec_and

* parity, buffered like the other lines
xpar0 selg0 npar0 vdd vss codedec_inv
xpar1 npar0 par vdd vss codedec_inv

* interpolator enables, z = seln xor selg0
xz3 seln3 nseln3 selg0 nselg0 z3 vdd vss codedec_xor
xz2 seln2 nseln2 selg0 nselg0 z2 vdd vss codedec_xor
xz1 seln1 nseln1 selg0 nselg0 z1 vdd vss codedec_xor
xz0 seln0 nseln0 selg0 nselg0 z0 vdd vss codedec_xor

.ends

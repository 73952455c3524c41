* refmux: reference or loop edge to the flop's set input

.subckt refmux ckref j sel_ref s vdd vss

* branch enables
* During a switch the new branch is on before the old one turns off, so with both inputs
* high s never dips and no false rising edge reaches the flop. The reference branch must
* still turn off soon after a run starts, because s has to stay low for about one set
* pulse before the first J edge, which comes P0 minus the set path after A at band 0.
xmpsb selb sel_ref vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ fast rise
xmnsb selb sel_ref vss vss sg13_lv_nmos w=0.3u l=0.25u $ slow fall, longer than two fast stages
xmpsx selx sel_ref vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ sel falls one stage after selb rises
xmnsx selx sel_ref vss vss sg13_lv_nmos w=0.8u l=0.13u $ fast fall gives a fast rise of sel
xmpsl sel selx vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ fast rise
xmnsl sel selx vss vss sg13_lv_nmos w=0.6u l=0.13u $ 40 to 70 ps of overlap, no more

* reference branch
xmpr1 nr ckref vdd vdd sg13_lv_pmos w=1u l=0.13u $ falling s only
xmpr2 nr sel vdd vdd sg13_lv_pmos w=1u l=0.13u $ falling s only
xmnr1 nr ckref nrx vss sg13_lv_nmos w=2u l=0.13u $ data next to the node
xmnr2 nrx sel vss vss sg13_lv_nmos w=2u l=0.13u $ enable settles first

* loop branch, a copy of the reference branch
xmpj1 nj j vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as the reference branch
xmpj2 nj selb vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as the reference branch
xmnj1 nj j njx vss sg13_lv_nmos w=2u l=0.13u $ same as the reference branch
xmnj2 njx selb vss vss sg13_lv_nmos w=2u l=0.13u $ same as the reference branch

* extra input load
* The one on j matches the flop reset input and the gate on b, so that both delay
* lines drive equal loads and keep equal delays. ckref gets the same to keep the
* two paths equal.
xcj j vss cap_cmim w=2u l=2u
xcr ckref vss cap_cmim w=2u l=2u

* output
* The pull-down is split into two stacks of opposite order, so that both paths see
* the same node capacitance.
xmps1 s nr vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ rising s, drives the flop set stack
xmps2 s nj vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ rising s, drives the flop set stack
xmns1 s nr ns1 vss sg13_lv_nmos w=1.2u l=0.13u $ half of the pull-down
xmns2 ns1 nj vss vss sg13_lv_nmos w=1.2u l=0.13u $ half of the pull-down
xmns3 s nj ns2 vss sg13_lv_nmos w=1.2u l=0.13u $ mirror half
xmns4 ns2 nr vss vss sg13_lv_nmos w=1.2u l=0.13u $ mirror half
xcw1 s vss cparasitic c={kwire*2f}

.ends refmux

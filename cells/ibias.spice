* ibias: beta-multiplier current reference with start-up, biases the stage rails of both lines

.subckt ibias vbp vbn vdd vss

* core loop
xmn1 vbn vbn vss vss sg13_lv_nmos w=4.8u l=2u $ weak diode, so vbn sits near 0.9 V and the footers starve lightly
xmn2 vbp vbn src vss sg13_lv_nmos w=4.8u l=2u $ first of four in parallel, K = 4
xmn3 vbp vbn src vss sg13_lv_nmos w=4.8u l=2u $ second of four
xmn4 vbp vbn src vss sg13_lv_nmos w=4.8u l=2u $ third of four
xmn5 vbp vbn src vss sg13_lv_nmos w=4.8u l=2u $ fourth of four
xrs src vss vss rppd w=8u l=2.5u $ about 80 Ohm, sets the current with K
xmp1 vbn vbp vdd vdd sg13_lv_pmos w=16u l=1u $ mirror into the nmos diode
xmp2 vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u $ weak diode, so vbp sits near 0.16 V and the headers starve lightly

* start-up: pulls vbp down while vbn is still low, then lets go
xmps1 kick vss vdd vdd sg13_lv_pmos w=0.3u l=1u $ weak pull-up, loses to the nmos below once vbn is up
xmns1 kick vbn vss vss sg13_lv_nmos w=2u l=0.13u $ turns the kick off once vbn is up
xmns2 vbp kick vss vss sg13_lv_nmos w=8u l=0.13u $ kick, charges the gates of 66 rail headers in a few ns

* The gates of the rail headers and footers decouple the bias lines, so no capacitor is added here.
.ends ibias

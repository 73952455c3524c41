* gate: matching delay between b and the second line

.subckt gate b bg vdd vss
* Only the rising bg is timed. Its delay must equal twice the flop's reset delay less the refmux and set
* delays (about 57 ps at tt), so both stages are skewed towards the rising output. The older gate with a
* long nmos gave 119 ps and a duty of 47.6 %.
xmp1 g1 b vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ untimed rise of g1, keeps the bg pulse short
xmn1 g1 b vss vss sg13_lv_nmos w=2.6u l=0.13u $ low threshold, switches early on the slow b edge
xmp2 bg g1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ edge into the line as steep as the flop gives a
xmn2 bg g1 vss vss sg13_lv_nmos w=2u l=0.13u $ untimed fall
xcw1 bg vss cparasitic c={kwire*3f}
.ends gate

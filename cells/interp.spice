* interp: 16 + 16 unit phase interpolator in binary groups

.subckt interp rec e o z3 z2 z1 z0 ze nz3 nz2 nz1 nz0 nze lb1 lb2 lb3 out vdd vss

* Groups of 8, 4, 2, 1 and 1 (eps) units on each side. z = seln xor selg0 enables the o side, so the late
* tap gets seln + eps units and the early tap the rest, and a full code on one tap uses the same units
* before and after a selg carry. Units are nmos only: merge is charged by one pull-up that runs in the
* recovery phase (rec low), so a unit never fights another one on a timed edge.
* o side
xmo3 merge z3 no3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8 $ enable next to merge, no charge sharing
xno3 no3 o vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 $ unit 0.3u, merge slope spans a tap
xmo2 merge z2 no2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xno2 no2 o vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xmo1 merge z1 no1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xno1 no1 o vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xmo0 merge z0 no0 vss sg13_lv_nmos w=0.3u l=0.13u
xno0 no0 o vss vss sg13_lv_nmos w=0.3u l=0.13u
xmoe merge ze noe vss sg13_lv_nmos w=0.3u l=0.13u
xnoe noe o vss vss sg13_lv_nmos w=0.3u l=0.13u
* e side
xme3 merge nz3 ne3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8
xne3 ne3 e vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8
xme2 merge nz2 ne2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xne2 ne2 e vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xme1 merge nz1 ne1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xne1 ne1 e vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xme0 merge nz0 ne0 vss sg13_lv_nmos w=0.3u l=0.13u
xne0 ne0 e vss vss sg13_lv_nmos w=0.3u l=0.13u
xmee merge nze nee vss sg13_lv_nmos w=0.3u l=0.13u
xnee nee e vss vss sg13_lv_nmos w=0.3u l=0.13u

* merge pull-up and keeper
xpu merge rec vdd vdd sg13_lv_pmos w=5u l=0.13u $ recovery phase only, lifts merge once e and o fall
xkp merge vss vdd vdd sg13_lv_pmos w=0.15u l=1u $ keeper, equal on both sides of a carry
xwm merge vss cparasitic c={kwire*3f}

* output
xop out merge vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ timed rise into the flop or refmux
xon out merge vss vss sg13_lv_nmos w=1u l=0.13u $ small, threshold above mid-rail

.ends

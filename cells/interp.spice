* interp: 16 + 16 unit phase interpolator between the early and late coarse taps

* unit tristate inverter
* The enable pair sits at the output, so a disabled unit shows the merge node a fixed drain load and its
* data edge cannot share charge with it. The enable lines then see the merge swing through the gate
* overlap, so each is held by an inverter of the same size.
.subckt interp_unit a en enb y vdd vss
xp1 pu a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ data, sets the merge slope
xp2 y enb pu vdd sg13_lv_pmos w=0.3u l=0.13u $ enable, in series with xp1
xn2 y en nd vss sg13_lv_nmos w=0.15u l=0.5u $ enable, long so that enabled late units fight the early ones little
xn1 nd a vss vss sg13_lv_nmos w=0.15u l=0.13u $ data, falling merge is not timed
.ends

* one late and one early unit, exactly one enabled
.subckt interp_pair late early t tb y vdd vss
xlate late t tb y vdd vss interp_unit
xearly early tb t y vdd vss interp_unit
.ends

* decoder gates
.subckt interp_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ static decode, small
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ static decode, small
.ends

.subckt interp_nor2 a b y vdd vss
xpa pm a vdd vdd sg13_lv_pmos w=0.84u l=0.13u $ two in series
xpb y b pm vdd sg13_lv_pmos w=0.84u l=0.13u $ two in series
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ static decode, small
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static decode, small
.ends

.subckt interp_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ static decode, small
xpb y b vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ static decode, small
xna y a nm vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xnb nm b vss vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
.ends

.subckt interp_nor3 a b c y vdd vss
xpa p1 a vdd vdd sg13_lv_pmos w=1.26u l=0.13u $ three in series
xpb p2 b p1 vdd sg13_lv_pmos w=1.26u l=0.13u $ three in series
xpc y c p2 vdd sg13_lv_pmos w=1.26u l=0.13u $ three in series
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ static decode, small
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static decode, small
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u $ static decode, small
.ends

.subckt interp_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ static decode, small
xpb y b vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ static decode, small
xpc y c vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ static decode, small
xna y a n1 vss sg13_lv_nmos w=0.9u l=0.13u $ three in series
xnb n1 b n2 vss sg13_lv_nmos w=0.9u l=0.13u $ three in series
xnc n2 c vss vss sg13_lv_nmos w=0.9u l=0.13u $ three in series
.ends

* y = !(c | a&b)
.subckt interp_aoi21 a b c y vdd vss
xpa pm a vdd vdd sg13_lv_pmos w=0.84u l=0.13u $ two in series
xpb pm b vdd vdd sg13_lv_pmos w=0.84u l=0.13u $ two in series
xpc y c pm vdd sg13_lv_pmos w=0.84u l=0.13u $ two in series
xna y a nm vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xnb nm b vss vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u $ static decode, small
.ends

* y = !(c & (a|b))
.subckt interp_oai21 a b c y vdd vss
xpa pm a vdd vdd sg13_lv_pmos w=0.84u l=0.13u $ two in series
xpb y b pm vdd sg13_lv_pmos w=0.84u l=0.13u $ two in series
xpc y c vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ static decode, small
xna y a nm vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xnb y b nm vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xnc nm c vss vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
.ends

* inverting 2:1 select, y = !(s ? a1 : a0)
.subckt interp_mux a0 a1 s sb y vdd vss
xp0 p0 a0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ timed rising edge through two in series
xp0e y s p0 vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ enable, output side
xn0e y sb n0 vss sg13_lv_nmos w=0.5u l=0.13u $ falling edge is not timed
xn0 n0 a0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ falling edge is not timed
xp1 p1 a1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ timed rising edge through two in series
xp1e y sb p1 vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ enable, output side
xn1e y s n1 vss sg13_lv_nmos w=0.5u l=0.13u $ falling edge is not timed
xn1 n1 a1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ falling edge is not timed
.ends

* enable line hold
.subckt interp_hold a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds a static line high
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u $ holds a static line low against the merge swing
.ends

* select line hold
.subckt interp_selhold a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ holds two 3u enable gates high
xn y a vss vss sg13_lv_nmos w=1.5u l=0.13u $ holds two 3u enable gates low against the select output swing
.ends

* drive for the 16 unit inputs of one side
.subckt interp_drive a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u $ falling edge is not timed
xn y a vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ strong, the Miller load of enabled units must not bend the edge
.ends

.subckt interp e o selg0 seln3 seln2 seln1 seln0 eps out vdd vss

* sense crossbar
* Both selectors see e and o on matched inputs, so a parity change cannot move the shared tap.
xsela selg0 sela vdd vss interp_inv
xsel sela sel vdd vss interp_selhold
xselb sel selb vdd vss interp_selhold
xlate o e sel selb laten vdd vss interp_mux
xearly e o sel selb earlyn vdd vss interp_mux
xlated laten late vdd vss interp_drive
xearlyd earlyn early vdd vss interp_drive
xcw1 late vss cparasitic c={kwire*4f}
xcw2 early vss cparasitic c={kwire*4f}

* predecode, upper bits
xg2n seln3 g2n vdd vss interp_inv
xg2 g2n g2 vdd vss interp_hold
xg1n seln3 seln2 g1n vdd vss interp_nor2
xg1 g1n g1 vdd vss interp_inv
xg3n seln3 seln2 g3n vdd vss interp_nand2
xg3 g3n g3 vdd vss interp_inv

* predecode, lower bits plus eps
xl0n seln1 seln0 eps l0n vdd vss interp_nor3
xl0 l0n l0 vdd vss interp_inv
xl1n seln0 eps seln1 l1n vdd vss interp_aoi21
xl1 l1n l1 vdd vss interp_inv
xl2n seln0 eps seln1 l2n vdd vss interp_oai21
xl2 l2n l2 vdd vss interp_inv
xl3n seln1 seln0 eps l3n vdd vss interp_nand3
xl3 l3n l3 vdd vss interp_inv

* thermometer
* Unit i = 4a + b goes late when w > i, that is g(a+1) or (g(a) and l(b)), where g(k) is seln3..2 >= k
* and l(b) is seln1..0 + eps > b. The x lines are active low.

* units 0 to 3
xt0n g1 l0 x0 vdd vss interp_nor2
xt1n g1 l1 x1 vdd vss interp_nor2
xt2n g1 l2 x2 vdd vss interp_nor2
xt3n g1 l3 x3 vdd vss interp_nor2

* units 4 to 7
xt4n g1 l0 g2 x4 vdd vss interp_aoi21
xt5n g1 l1 g2 x5 vdd vss interp_aoi21
xt6n g1 l2 g2 x6 vdd vss interp_aoi21
xt7n g1 l3 g2 x7 vdd vss interp_aoi21

* units 8 to 11
xt8n g2 l0 g3 x8 vdd vss interp_aoi21
xt9n g2 l1 g3 x9 vdd vss interp_aoi21
xt10n g2 l2 g3 x10 vdd vss interp_aoi21
xt11n g2 l3 g3 x11 vdd vss interp_aoi21

* units 12 to 15
xt12n g3 l0 x12 vdd vss interp_nand2
xt13n g3 l1 x13 vdd vss interp_nand2
xt14n g3 l2 x14 vdd vss interp_nand2
xt15n g3 l3 x15 vdd vss interp_nand2

* enable lines, both polarities from matched inverters
xt0 x0 t0 vdd vss interp_hold
xtb0 t0 tb0 vdd vss interp_hold
xt1 x1 t1 vdd vss interp_hold
xtb1 t1 tb1 vdd vss interp_hold
xt2 x2 t2 vdd vss interp_hold
xtb2 t2 tb2 vdd vss interp_hold
xt3 x3 t3 vdd vss interp_hold
xtb3 t3 tb3 vdd vss interp_hold
xt4 x4 t4 vdd vss interp_hold
xtb4 t4 tb4 vdd vss interp_hold
xt5 x5 t5 vdd vss interp_hold
xtb5 t5 tb5 vdd vss interp_hold
xt6 x6 t6 vdd vss interp_hold
xtb6 t6 tb6 vdd vss interp_hold
xt7 x7 t7 vdd vss interp_hold
xtb7 t7 tb7 vdd vss interp_hold
xt8 x8 t8 vdd vss interp_hold
xtb8 t8 tb8 vdd vss interp_hold
xt9 x9 t9 vdd vss interp_hold
xtb9 t9 tb9 vdd vss interp_hold
xt10 x10 t10 vdd vss interp_hold
xtb10 t10 tb10 vdd vss interp_hold
xt11 x11 t11 vdd vss interp_hold
xtb11 t11 tb11 vdd vss interp_hold
xt12 x12 t12 vdd vss interp_hold
xtb12 t12 tb12 vdd vss interp_hold
xt13 x13 t13 vdd vss interp_hold
xtb13 t13 tb13 vdd vss interp_hold
xt14 x14 t14 vdd vss interp_hold
xtb14 t14 tb14 vdd vss interp_hold
xt15 x15 t15 vdd vss interp_hold
xtb15 t15 tb15 vdd vss interp_hold

* unit pairs on the merge node
xu0 late early t0 tb0 merge vdd vss interp_pair
xu1 late early t1 tb1 merge vdd vss interp_pair
xu2 late early t2 tb2 merge vdd vss interp_pair
xu3 late early t3 tb3 merge vdd vss interp_pair
xu4 late early t4 tb4 merge vdd vss interp_pair
xu5 late early t5 tb5 merge vdd vss interp_pair
xu6 late early t6 tb6 merge vdd vss interp_pair
xu7 late early t7 tb7 merge vdd vss interp_pair
xu8 late early t8 tb8 merge vdd vss interp_pair
xu9 late early t9 tb9 merge vdd vss interp_pair
xu10 late early t10 tb10 merge vdd vss interp_pair
xu11 late early t11 tb11 merge vdd vss interp_pair
xu12 late early t12 tb12 merge vdd vss interp_pair
xu13 late early t13 tb13 merge vdd vss interp_pair
xu14 late early t14 tb14 merge vdd vss interp_pair
xu15 late early t15 tb15 merge vdd vss interp_pair
xcw3 merge vss cparasitic c={kwire*4f}

* output stage
xpo1 m1 merge vdd vdd sg13_lv_pmos w=2.2u l=0.13u $ threshold near half supply
xno1 m1 merge vss vss sg13_lv_nmos w=1.2u l=0.13u $ timed falling edge into xpo2
xpo2 out m1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 $ 25 fF load, rising edge timed
xno2 out m1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 25 fF load
xcw4 out vss cparasitic c={kwire*2f}

.ends

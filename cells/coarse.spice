* Coarse taps of one delay line: crossed inverter pair chain, band loads, even and odd selectors

.subckt coarse_stage xin yin xff yff x y linea lineb vddc vssc vdd vss
xmxn x yin vssc vss sg13_lv_nmos w=0.5u l=0.13u $ sets t_tap with the feed-forward pair
xmxp x yin vddc vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos
xmyn y xin vssc vss sg13_lv_nmos w=0.5u l=0.13u $ same as x side
xmyp y xin vddc vdd sg13_lv_pmos w=1u l=0.13u $ same as x side
xfxn x yff vssc vss sg13_lv_nmos w=0.2u l=0.13u $ pulls the two chains together
xfxp x yff vddc vdd sg13_lv_pmos w=0.4u l=0.13u $ twice the nmos
xfyn y xff vssc vss sg13_lv_nmos w=0.2u l=0.13u $ same as x side
xfyp y xff vddc vdd sg13_lv_pmos w=0.4u l=0.13u $ same as x side
xcx linea x linea vss sg13_lv_nmos w=0.6u l=0.4u $ band load a
xcy lineb y lineb vss sg13_lv_nmos w=0.6u l=0.8u $ band load b
xcw1 x vss cparasitic c={kwire*0.4f}
xcw2 y vss cparasitic c={kwire*1.5f}
.ends

.subckt coarse_pick in en enb out vdd vss
xp1 p in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 out enb p vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
xn2 out en n vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xn1 n in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt coarse_pick2 in ena enab outa enb enbb outb vdd vss
xp1 p in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 outa enab p vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
xp3 outb enbb p vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
xn3 outb enb n vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xn2 outa ena n vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xn1 n in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt coarse_drive in en enb out vdd vss
xp1 p in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 out enb p vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xn2 out en n vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xn1 n in vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

.subckt coarse_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt coarse_drv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends

.subckt coarse_nor2 a b y vdd vss
xp1 m a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 y b m vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt coarse_aoi22 a1 a2 b1 b2 y vdd vss
xp1 m a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 m a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp3 y b1 m vdd sg13_lv_pmos w=0.6u l=0.13u
xp4 y b2 m vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 y a1 na vss sg13_lv_nmos w=0.3u l=0.13u
xn2 na a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xn3 y b1 nb vss sg13_lv_nmos w=0.3u l=0.13u
xn4 nb b2 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt coarse in band1 band0 selg4 selg3 selg2 selg1 selg0 vbp vbn e o vdd vss

* starving header and footer
xhp vddc vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20
xhn vssc vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=8
xdc vssc vddc vssc vss sg13_lv_nmos w=20u l=5u ng=4

* input splitter
xin1 in_b in vssc vss sg13_lv_nmos w=0.5u l=0.13u
xip1 in_b in vddc vdd sg13_lv_pmos w=1u l=0.13u
xin2 in_d in_b vssc vss sg13_lv_nmos w=0.5u l=0.13u
xip2 in_d in_b vddc vdd sg13_lv_pmos w=1u l=0.13u

* band lines
xla band0 linea vdd vss coarse_drv
xlb band1 lineb vdd vss coarse_drv
xcwa linea vss cparasitic c={kwire*12f}
xcwb lineb vss cparasitic c={kwire*12f}

* chain
xsm2 in_b in_d in_b in xm2 ym2 linea lineb vddc vssc vdd vss coarse_stage
xsm1 xm2 ym2 in_b in_d xm1 ym1 linea lineb vddc vssc vdd vss coarse_stage
xs0 xm1 ym1 xm2 ym2 x0 y0 linea lineb vddc vssc vdd vss coarse_stage
xs1 x0 y0 xm1 ym1 x1 y1 linea lineb vddc vssc vdd vss coarse_stage
xs2 x1 y1 x0 y0 x2 y2 linea lineb vddc vssc vdd vss coarse_stage
xs3 x2 y2 x1 y1 x3 y3 linea lineb vddc vssc vdd vss coarse_stage
xs4 x3 y3 x2 y2 x4 y4 linea lineb vddc vssc vdd vss coarse_stage
xs5 x4 y4 x3 y3 x5 y5 linea lineb vddc vssc vdd vss coarse_stage
xs6 x5 y5 x4 y4 x6 y6 linea lineb vddc vssc vdd vss coarse_stage
xs7 x6 y6 x5 y5 x7 y7 linea lineb vddc vssc vdd vss coarse_stage
xs8 x7 y7 x6 y6 x8 y8 linea lineb vddc vssc vdd vss coarse_stage
xs9 x8 y8 x7 y7 x9 y9 linea lineb vddc vssc vdd vss coarse_stage
xs10 x9 y9 x8 y8 x10 y10 linea lineb vddc vssc vdd vss coarse_stage
xs11 x10 y10 x9 y9 x11 y11 linea lineb vddc vssc vdd vss coarse_stage
xs12 x11 y11 x10 y10 x12 y12 linea lineb vddc vssc vdd vss coarse_stage
xs13 x12 y12 x11 y11 x13 y13 linea lineb vddc vssc vdd vss coarse_stage
xs14 x13 y13 x12 y12 x14 y14 linea lineb vddc vssc vdd vss coarse_stage
xs15 x14 y14 x13 y13 x15 y15 linea lineb vddc vssc vdd vss coarse_stage
xs16 x15 y15 x14 y14 x16 y16 linea lineb vddc vssc vdd vss coarse_stage
xs17 x16 y16 x15 y15 x17 y17 linea lineb vddc vssc vdd vss coarse_stage
xs18 x17 y17 x16 y16 x18 y18 linea lineb vddc vssc vdd vss coarse_stage
xs19 x18 y18 x17 y17 x19 y19 linea lineb vddc vssc vdd vss coarse_stage
xs20 x19 y19 x18 y18 x20 y20 linea lineb vddc vssc vdd vss coarse_stage
xs21 x20 y20 x19 y19 x21 y21 linea lineb vddc vssc vdd vss coarse_stage
xs22 x21 y21 x20 y20 x22 y22 linea lineb vddc vssc vdd vss coarse_stage
xs23 x22 y22 x21 y21 x23 y23 linea lineb vddc vssc vdd vss coarse_stage
xs24 x23 y23 x22 y22 x24 y24 linea lineb vddc vssc vdd vss coarse_stage
xs25 x24 y24 x23 y23 x25 y25 linea lineb vddc vssc vdd vss coarse_stage
xs26 x25 y25 x24 y24 x26 y26 linea lineb vddc vssc vdd vss coarse_stage
xs27 x26 y26 x25 y25 x27 y27 linea lineb vddc vssc vdd vss coarse_stage
xs28 x27 y27 x26 y26 x28 y28 linea lineb vddc vssc vdd vss coarse_stage
xs29 x28 y28 x27 y27 x29 y29 linea lineb vddc vssc vdd vss coarse_stage
xs30 x29 y29 x28 y28 x30 y30 linea lineb vddc vssc vdd vss coarse_stage
xs31 x30 y30 x29 y29 x31 y31 linea lineb vddc vssc vdd vss coarse_stage
xs32 x31 y31 x30 y30 x32 y32 linea lineb vddc vssc vdd vss coarse_stage
xs33 x32 y32 x31 y31 x33 y33 linea lineb vddc vssc vdd vss coarse_stage
xs34 x33 y33 x32 y32 x34 y34 linea lineb vddc vssc vdd vss coarse_stage

* lead-in and tail loads like a selector input
xdnm2 vss ym2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdpm2 vdd ym2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdnm1 vss ym1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdpm1 vdd ym1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdn33 vss y33 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp33 vdd y33 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* selg decode
xsi0 selg0 s0b vdd vss coarse_inv
xsi1 selg1 s1b vdd vss coarse_inv
xsi2 selg2 s2b vdd vss coarse_inv
xsi3 selg3 s3b vdd vss coarse_inv
xsi4 selg4 s4b vdd vss coarse_inv
xrow0 selg4 selg3 row0 vdd vss coarse_nor2
xrow0i row0 row0b vdd vss coarse_inv
xrow1 selg4 s3b row1 vdd vss coarse_nor2
xrow1i row1 row1b vdd vss coarse_inv
xrow2 s4b selg3 row2 vdd vss coarse_nor2
xrow2i row2 row2b vdd vss coarse_inv
xrow3 s4b s3b row3 vdd vss coarse_nor2
xrow3i row3 row3b vdd vss coarse_inv
xcol0 selg2 selg1 col0 vdd vss coarse_nor2
xcol0i col0 col0b vdd vss coarse_inv
xcol1 selg2 s1b col1 vdd vss coarse_nor2
xcol1i col1 col1b vdd vss coarse_inv
xcol2 s2b selg1 col2 vdd vss coarse_nor2
xcol2i col2 col2b vdd vss coarse_inv
xcol3 s2b s1b col3 vdd vss coarse_nor2
xcol3i col3 col3b vdd vss coarse_inv
xev0 col0b selg0 ev0 vdd vss coarse_nor2
xev0i ev0 ev0b vdd vss coarse_inv
xev1 col1 s0b col0 selg0 ev1b vdd vss coarse_aoi22
xev1i ev1b ev1 vdd vss coarse_inv
xev2 col2 s0b col1 selg0 ev2b vdd vss coarse_aoi22
xev2i ev2b ev2 vdd vss coarse_inv
xev3 col3 s0b col2 selg0 ev3b vdd vss coarse_aoi22
xev3i ev3b ev3 vdd vss coarse_inv
xev4 col3b s0b ev4 vdd vss coarse_nor2
xev4i ev4 ev4b vdd vss coarse_inv
xcwrow0 row0 vss cparasitic c={kwire*4f}
xcwrow0b row0b vss cparasitic c={kwire*4f}
xcwrow1 row1 vss cparasitic c={kwire*4f}
xcwrow1b row1b vss cparasitic c={kwire*4f}
xcwrow2 row2 vss cparasitic c={kwire*4f}
xcwrow2b row2b vss cparasitic c={kwire*4f}
xcwrow3 row3 vss cparasitic c={kwire*4f}
xcwrow3b row3b vss cparasitic c={kwire*4f}
xcwcol0 col0 vss cparasitic c={kwire*4f}
xcwcol0b col0b vss cparasitic c={kwire*4f}
xcwcol1 col1 vss cparasitic c={kwire*4f}
xcwcol1b col1b vss cparasitic c={kwire*4f}
xcwcol2 col2 vss cparasitic c={kwire*4f}
xcwcol2b col2b vss cparasitic c={kwire*4f}
xcwcol3 col3 vss cparasitic c={kwire*4f}
xcwcol3b col3b vss cparasitic c={kwire*4f}
xcwev0 ev0 vss cparasitic c={kwire*4f}
xcwev0b ev0b vss cparasitic c={kwire*4f}
xcwev1 ev1 vss cparasitic c={kwire*4f}
xcwev1b ev1b vss cparasitic c={kwire*4f}
xcwev2 ev2 vss cparasitic c={kwire*4f}
xcwev2b ev2b vss cparasitic c={kwire*4f}
xcwev3 ev3 vss cparasitic c={kwire*4f}
xcwev3b ev3b vss cparasitic c={kwire*4f}
xcwev4 ev4 vss cparasitic c={kwire*4f}
xcwev4b ev4b vss cparasitic c={kwire*4f}

* odd selector
xpo1 y1 col0 col0b go0 vdd vss coarse_pick
xpo3 y3 col1 col1b go0 vdd vss coarse_pick
xpo5 y5 col2 col2b go0 vdd vss coarse_pick
xpo7 y7 col3 col3b go0 vdd vss coarse_pick
xpo9 y9 col0 col0b go1 vdd vss coarse_pick
xpo11 y11 col1 col1b go1 vdd vss coarse_pick
xpo13 y13 col2 col2b go1 vdd vss coarse_pick
xpo15 y15 col3 col3b go1 vdd vss coarse_pick
xpo17 y17 col0 col0b go2 vdd vss coarse_pick
xpo19 y19 col1 col1b go2 vdd vss coarse_pick
xpo21 y21 col2 col2b go2 vdd vss coarse_pick
xpo23 y23 col3 col3b go2 vdd vss coarse_pick
xpo25 y25 col0 col0b go3 vdd vss coarse_pick
xpo27 y27 col1 col1b go3 vdd vss coarse_pick
xpo29 y29 col2 col2b go3 vdd vss coarse_pick
xpo31 y31 col3 col3b go3 vdd vss coarse_pick
xgdn0 go0 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
xgdp0 go0 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgdn1 go1 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
xgdp1 go1 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgdn2 go2 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
xgdp2 go2 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgdn3 go3 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
xgdp3 go3 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* even selector
xpe0 y0 ev0 ev0b ge0 vdd vss coarse_pick
xpe2 y2 ev1 ev1b ge0 vdd vss coarse_pick
xpe4 y4 ev2 ev2b ge0 vdd vss coarse_pick
xpe6 y6 ev3 ev3b ge0 vdd vss coarse_pick
xpe8 y8 ev4 ev4b ge0 ev0 ev0b ge1 vdd vss coarse_pick2
xpe10 y10 ev1 ev1b ge1 vdd vss coarse_pick
xpe12 y12 ev2 ev2b ge1 vdd vss coarse_pick
xpe14 y14 ev3 ev3b ge1 vdd vss coarse_pick
xpe16 y16 ev4 ev4b ge1 ev0 ev0b ge2 vdd vss coarse_pick2
xpe18 y18 ev1 ev1b ge2 vdd vss coarse_pick
xpe20 y20 ev2 ev2b ge2 vdd vss coarse_pick
xpe22 y22 ev3 ev3b ge2 vdd vss coarse_pick
xpe24 y24 ev4 ev4b ge2 ev0 ev0b ge3 vdd vss coarse_pick2
xpe26 y26 ev1 ev1b ge3 vdd vss coarse_pick
xpe28 y28 ev2 ev2b ge3 vdd vss coarse_pick
xpe30 y30 ev3 ev3b ge3 vdd vss coarse_pick
xpe32 y32 ev4 ev4b ge3 vdd vss coarse_pick

* level 2
xdo0 go0 row0 row0b bo vdd vss coarse_drive
xde0 ge0 row0 row0b be vdd vss coarse_drive
xcwgo0 go0 vss cparasitic c={kwire*1.5f}
xcwge0 ge0 vss cparasitic c={kwire*1.5f}
xdo1 go1 row1 row1b bo vdd vss coarse_drive
xde1 ge1 row1 row1b be vdd vss coarse_drive
xcwgo1 go1 vss cparasitic c={kwire*1.5f}
xcwge1 ge1 vss cparasitic c={kwire*1.5f}
xdo2 go2 row2 row2b bo vdd vss coarse_drive
xde2 ge2 row2 row2b be vdd vss coarse_drive
xcwgo2 go2 vss cparasitic c={kwire*1.5f}
xcwge2 ge2 vss cparasitic c={kwire*1.5f}
xdo3 go3 row3 row3b bo vdd vss coarse_drive
xde3 ge3 row3 row3b be vdd vss coarse_drive
xcwgo3 go3 vss cparasitic c={kwire*1.5f}
xcwge3 ge3 vss cparasitic c={kwire*1.5f}
* output inverters
xoen e be vss vss sg13_lv_nmos w=1u l=0.13u
xoep e be vdd vdd sg13_lv_pmos w=2u l=0.13u
xcwbe be vss cparasitic c={kwire*2f}
xoon o bo vss vss sg13_lv_nmos w=1u l=0.13u
xoop o bo vdd vdd sg13_lv_pmos w=2u l=0.13u
xcwbo bo vss cparasitic c={kwire*2f}
xcwe e vss cparasitic c={kwire*2f}
xcwo o vss cparasitic c={kwire*2f}
.ends

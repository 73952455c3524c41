* epsilon: eps for the last n cycles of a run, registered on a

.subckt epsilon a sel_ref first count3 count2 count1 count0 n3 n2 n1 n0 eps vdd vss

* operand polarity
xmpi0 count0_b count0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmni0 count0_b count0 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmpi1 count1_b count1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmni1 count1_b count1 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmpi2 n2_b n2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmni2 n2_b n2 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmpi3 n3_b n3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmni3 n3_b n3 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xcw1 n3 vss cparasitic c={kwire*2f}
xcw2 n2 vss cparasitic c={kwire*2f}
xcw3 n1 vss cparasitic c={kwire*2f}
xcw4 n0 vss cparasitic c={kwire*2f}

* low carry: carry2 = 1 when count[1:0] < n[1:0]
xmna1 carry2_b n1 na1 vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xmna2 na1 count1_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xmna3 carry2_b n1 na2 vss sg13_lv_nmos w=0.4u l=0.13u $ three in series
xmna4 carry2_b count1_b na2 vss sg13_lv_nmos w=0.4u l=0.13u $ three in series
xmna5 na2 n0 na3 vss sg13_lv_nmos w=0.4u l=0.13u $ three in series
xmna6 na3 count0_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ three in series
xmpa1 pa1 n1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpa2 pa1 count1_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpa3 pa2 n1 pa1 vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpa4 carry2_b count1_b pa2 vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpa5 carry2_b n0 pa1 vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xmpa6 carry2_b count0_b pa1 vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series

* whole compare: less = 1 when count < n. The count is m-k-2 in cycle k, so the
* flop below gives eps = 1 in cycles m-n to m-1.
xmnb1 less n3_b nb1 vss sg13_lv_nmos w=0.5u l=0.13u $ four in series
xmnb2 less count3 nb1 vss sg13_lv_nmos w=0.5u l=0.13u $ four in series
xmnb3 nb1 n3_b nb2 vss sg13_lv_nmos w=0.5u l=0.13u $ three in series
xmnb4 nb2 count3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ three in series
xmnb5 nb1 n2_b nb3 vss sg13_lv_nmos w=0.5u l=0.13u $ four in series
xmnb6 nb1 count2 nb3 vss sg13_lv_nmos w=0.5u l=0.13u $ four in series
xmnb7 nb3 n2_b nb4 vss sg13_lv_nmos w=0.5u l=0.13u $ four in series
xmnb8 nb4 count2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ four in series
xmnb9 nb3 carry2_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ three in series
xmpb1 pb1 n3_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xmpb2 less count3 pb1 vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xmpb3 pb2 n3_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpb4 pb2 count3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpb5 pb3 n2_b pb2 vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpb6 less count2 pb3 vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpb7 pb4 n2_b pb2 vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpb8 pb4 count2 pb2 vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series
xmpb9 less carry2_b pb4 vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series

* window: cycles 2 to m-1, so a moving n never reaches eps in cycles 1 and 2
xmpw1 pw first vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two in series
xmpw2 window sel_ref pw vdd sg13_lv_pmos w=0.6u l=0.13u $ two in series
xmnw1 window first vss vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmnw2 window sel_ref vss vss sg13_lv_nmos w=0.3u l=0.13u $ light

* eps flop, TSPC on a itself, so eps moves as early as it can after the edge
xmnx1 x less nx vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xmnx2 nx window vss vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xmpx1 px less vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmpx2 px window vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmpx3 x a px vdd sg13_lv_pmos w=0.5u l=0.13u $ clock next to x isolates the stack
xmpy y a vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ precharge, done within half a cycle
xmny1 y x ny vss sg13_lv_nmos w=0.6u l=0.13u $ y must fall before eps_b dips
xmny2 ny a vss vss sg13_lv_nmos w=0.6u l=0.13u $ y must fall before eps_b dips
xmpq eps_b y vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ sets clock-to-q of a falling eps
xmnq1 eps_b y nq vss sg13_lv_nmos w=0.5u l=0.13u $ weaker than the y stack, keeps the dip small
xmnq2 nq a vss vss sg13_lv_nmos w=0.5u l=0.13u $ weaker than the y stack, keeps the dip small
xmpk y eps_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, loses to the y stack
xmpo eps eps_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ codereg input and wire
xmno eps eps_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ codereg input and wire
xcw5 eps vss cparasitic c={kwire*3f}
xcw6 a vss cparasitic c={kwire*2f}

.ends epsilon

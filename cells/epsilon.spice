* epsilon: eps for the last n cycles of a run and, with eps12, for cycles 1 and 2 of the next

* The count is 2u + count0 with u = count3..count1, and it is m-k-2 in cycle k. The flop on a takes in
* cycle k the eps of cycle k+2. u moves late in the cycles where count0 rises, so its compares are only
* used in the other cycles: f0 directly, and f1 through a latch that shuts as count0 rises.

.subckt epsilon a first ld count3 count2 count1 count0 n3 n2 n1 n0 eps12 msel1 msel0 eps vdd vss

* operand polarity
xmpi0 count0_b count0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ four pass gates and a keeper
xmni0 count0_b count0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ four pass gates and a keeper
xmpi1 count1_b count1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmni1 count1_b count1 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmpi2 count2_b count2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmni2 count2_b count2 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmpi3 count3_b count3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmni3 count3_b count3 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmpi4 n1_b n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xmni4 n1_b n1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ static
xmpi5 n2_b n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xmni5 n2_b n2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ static
xmpi6 n3_b n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xmni6 n3_b n3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ static
xmpi7 first_b first vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two pass gates
xmni7 first_b first vss vss sg13_lv_nmos w=0.4u l=0.13u $ two pass gates
xmpi8 ld_b ld vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ one latch
xmni8 ld_b ld vss vss sg13_lv_nmos w=0.15u l=0.13u $ one latch
xcw1 n3 vss cparasitic c={kwire*2f}
xcw2 n2 vss cparasitic c={kwire*2f}
xcw3 n1 vss cparasitic c={kwire*2f}
xcw4 n0 vss cparasitic c={kwire*2f}
xcw5 eps12 vss cparasitic c={kwire*2f}

* eps12 latch, open in cycle 2
* The controller sets eps12 for the next run with this run's n, about 1 ns after the reference edge.
xmpl1 eps12 ld_b e12 vdd sg13_lv_pmos w=0.3u l=0.13u $ pass gate, loose timing
xmnl1 eps12 ld e12 vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, loose timing
xmpl2 e12_b e12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ seven gates of the compares
xmnl2 e12_b e12 vss vss sg13_lv_nmos w=0.3u l=0.13u $ seven gates of the compares
xmpl3 pl e12_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, weak
xmpl4 e12 ld pl vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, on while ld is low
xmnl4 e12 ld_b nl vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, on while ld is low
xmnl3 nl e12_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, weak

* nmax: n = m-2, so that cycle 3 gets eps
* n settles during cycle 1, which is too late for the compares, so cycle 1 decodes n and m directly.
* nmax = n3 (msel1_b + n2 + n1) + msel1_b msel0_b n2 n1, written with the inverted operands.
xmnm1 nmax n3_b nm1 vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmnm2 nmax msel1 nm2 vss sg13_lv_nmos w=0.3u l=0.13u $ static, three in series
xmnm3 nm2 n2_b nm3 vss sg13_lv_nmos w=0.3u l=0.13u $ static, three in series
xmnm4 nm3 n1_b nm1 vss sg13_lv_nmos w=0.3u l=0.13u $ static, three in series
xmnm5 nm1 msel1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmnm6 nm1 msel0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmnm7 nm1 n2_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmnm8 nm1 n1_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmpm1 pm1 n3_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xmpm2 nmax msel1 pm1 vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xmpm3 nmax n2_b pm1 vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xmpm4 nmax n1_b pm1 vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xmpm5 pm2 msel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static, four in series
xmpm6 pm3 msel0 pm2 vdd sg13_lv_pmos w=0.3u l=0.13u $ static, four in series
xmpm7 pm4 n2_b pm3 vdd sg13_lv_pmos w=0.3u l=0.13u $ static, four in series
xmpm8 nmax n1_b pm4 vdd sg13_lv_pmos w=0.3u l=0.13u $ static, four in series
xcw6 msel1 vss cparasitic c={kwire*2f}
xcw7 msel0 vss cparasitic c={kwire*2f}

* f0 = 2u < n, or eps12 when u = 7 (cycle m)
* The pull-up is wide because f0 has one cycle from u moving to the flop, through three pmos in series.
* The low carry is the mirror majority of count1_b, n1 and n0.
xmnc1 carry0_b count1_b nc1 vss sg13_lv_nmos w=0.3u l=0.13u $ majority, two cycles to settle
xmnc2 nc1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ majority, two cycles to settle
xmnc3 carry0_b n0 nc2 vss sg13_lv_nmos w=0.3u l=0.13u $ majority, two cycles to settle
xmnc4 nc2 count1_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ majority, two cycles to settle
xmnc5 nc2 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ majority, two cycles to settle
xmpc1 carry0_b count1_b pc1 vdd sg13_lv_pmos w=0.5u l=0.13u $ majority, two cycles to settle
xmpc2 pc1 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ majority, two cycles to settle
xmpc3 carry0_b n0 pc2 vdd sg13_lv_pmos w=0.5u l=0.13u $ majority, two cycles to settle
xmpc4 pc2 count1_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ majority, two cycles to settle
xmpc5 pc2 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ majority, two cycles to settle
xmna0 f0 count3_b na0 vss sg13_lv_nmos w=0.5u l=0.13u $ override, in series with the compare
xmna1 f0 count2_b na0 vss sg13_lv_nmos w=0.5u l=0.13u $ override, in series with the compare
xmna2 f0 e12_b na0 vss sg13_lv_nmos w=0.5u l=0.13u $ override, in series with the compare
xmna3 na0 n3_b na1 vss sg13_lv_nmos w=0.5u l=0.13u $ five in series
xmna4 na0 count3 na1 vss sg13_lv_nmos w=0.5u l=0.13u $ five in series
xmna5 na1 n3_b na2 vss sg13_lv_nmos w=0.5u l=0.13u $ four in series
xmna6 na2 count3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ four in series
xmna7 na1 n2_b na3 vss sg13_lv_nmos w=0.5u l=0.13u $ five in series
xmna8 na1 count2 na3 vss sg13_lv_nmos w=0.5u l=0.13u $ five in series
xmna9 na3 n2_b na4 vss sg13_lv_nmos w=0.5u l=0.13u $ five in series
xmna10 na4 count2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ five in series
xmna11 na3 carry0_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ four in series
xmpa1 pa1 n3_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series
xmpa2 f0 count3 pa1 vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series
xmpa3 pa2 n3_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ three in series
xmpa4 pa2 count3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ three in series
xmpa5 pa3 n2_b pa2 vdd sg13_lv_pmos w=1.5u l=0.13u $ three in series
xmpa6 f0 count2 pa3 vdd sg13_lv_pmos w=1.5u l=0.13u $ three in series
xmpa7 pa4 n2_b pa2 vdd sg13_lv_pmos w=1.5u l=0.13u $ three in series
xmpa8 pa4 count2 pa2 vdd sg13_lv_pmos w=1.5u l=0.13u $ three in series
xmpa9 f0 carry0_b pa4 vdd sg13_lv_pmos w=1.5u l=0.13u $ three in series
xmpa10 pa5 count3_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ override, three in series
xmpa11 pa6 count2_b pa5 vdd sg13_lv_pmos w=1.5u l=0.13u $ override, three in series
xmpa12 f0 e12_b pa6 vdd sg13_lv_pmos w=1.5u l=0.13u $ override, three in series

* f1 = 2u <= n, or eps12 when u = 0 (cycle m-2, for cycle m-1)
xmnd1 carry1_b count1_b vss vss sg13_lv_nmos w=0.2u l=0.13u $ low carry count1_b + n1, inverted
xmnd2 carry1_b n1 vss vss sg13_lv_nmos w=0.2u l=0.13u $ low carry count1_b + n1, inverted
xmpd1 pd0 count1_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ two in series
xmpd2 carry1_b n1 pd0 vdd sg13_lv_pmos w=0.4u l=0.13u $ two in series
xmnb1 f1 n3_b nb1 vss sg13_lv_nmos w=0.4u l=0.13u $ four in series
xmnb2 f1 count3 nb1 vss sg13_lv_nmos w=0.4u l=0.13u $ four in series
xmnb3 nb1 n3_b nb2 vss sg13_lv_nmos w=0.4u l=0.13u $ three in series
xmnb4 nb2 count3 vss vss sg13_lv_nmos w=0.4u l=0.13u $ three in series
xmnb5 nb1 n2_b nb3 vss sg13_lv_nmos w=0.4u l=0.13u $ four in series
xmnb6 nb1 count2 nb3 vss sg13_lv_nmos w=0.4u l=0.13u $ four in series
xmnb7 nb3 n2_b nb4 vss sg13_lv_nmos w=0.4u l=0.13u $ four in series
xmnb8 nb4 count2 vss vss sg13_lv_nmos w=0.4u l=0.13u $ four in series
xmnb9 nb3 carry1_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ three in series
xmnb10 f1 count3_b nb5 vss sg13_lv_nmos w=0.4u l=0.13u $ override, four in series
xmnb11 nb5 count2_b nb6 vss sg13_lv_nmos w=0.4u l=0.13u $ override, four in series
xmnb12 nb6 count1_b nb7 vss sg13_lv_nmos w=0.4u l=0.13u $ override, four in series
xmnb13 nb7 e12_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ override, four in series
xmpb0 pb0 count3_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ override, in series with the compare
xmpb1 pb0 count2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ override, in series with the compare
xmpb2 pb0 count1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ override, in series with the compare
xmpb3 pb0 e12_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ override, in series with the compare
xmpb4 pb1 n3_b pb0 vdd sg13_lv_pmos w=1.2u l=0.13u $ three in series
xmpb5 f1 count3 pb1 vdd sg13_lv_pmos w=1.2u l=0.13u $ three in series
xmpb6 pb2 n3_b pb0 vdd sg13_lv_pmos w=1.2u l=0.13u $ four in series
xmpb7 pb2 count3 pb0 vdd sg13_lv_pmos w=1.2u l=0.13u $ four in series
xmpb8 pb3 n2_b pb2 vdd sg13_lv_pmos w=1.2u l=0.13u $ four in series
xmpb9 f1 count2 pb3 vdd sg13_lv_pmos w=1.2u l=0.13u $ four in series
xmpb10 pb4 n2_b pb2 vdd sg13_lv_pmos w=1.2u l=0.13u $ four in series
xmpb11 pb4 count2 pb2 vdd sg13_lv_pmos w=1.2u l=0.13u $ four in series
xmpb12 f1 carry1_b pb4 vdd sg13_lv_pmos w=1.2u l=0.13u $ four in series

* f1 latch, open while count0 is low
* It shuts as count0 rises, one flop delay before u moves.
xmph1 f1 count0 h vdd sg13_lv_pmos w=0.4u l=0.13u $ pass gate
xmnh1 f1 count0_b h vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
xmph2 h_b h vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmnh2 h_b h vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmph3 ph h_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, weak
xmph4 h count0_b ph vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, on while count0 is high
xmnh4 h count0 nh vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, on while count0 is high
xmnh3 nh h_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, weak
xmph5 hq h_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the select
xmnh5 hq h_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ drives the select

* select: nmax in cycle 1, otherwise the latch while count0 is high and f0 while it is low
xmps1 hq count0_b sel vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xmns1 hq count0 sel vss sg13_lv_nmos w=0.4u l=0.13u $ pass gate
xmps2 f0 count0 sel vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xmns2 f0 count0_b sel vss sg13_lv_nmos w=0.4u l=0.13u $ pass gate
xmps3 nmax first_b d vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xmns3 nmax first d vss sg13_lv_nmos w=0.4u l=0.13u $ pass gate
xmps4 sel first d vdd sg13_lv_pmos w=0.6u l=0.13u $ pass gate
xmns4 sel first_b d vss sg13_lv_nmos w=0.4u l=0.13u $ pass gate

* eps flop, TSPC on a itself, so eps moves as early as it can after the edge
xmnx x d vss vss sg13_lv_nmos w=0.4u l=0.13u $ light
xmpx1 px d vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two in series
xmpx2 x a px vdd sg13_lv_pmos w=0.6u l=0.13u $ clock next to x isolates the stack
xmpy y a vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ precharge, done within half a cycle
xmny1 y x ny vss sg13_lv_nmos w=0.6u l=0.13u $ y must fall before eps_b dips
xmny2 ny a vss vss sg13_lv_nmos w=0.6u l=0.13u $ y must fall before eps_b dips
xmpq eps_b y vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ sets clock-to-q of a falling eps
xmnq1 eps_b y nq vss sg13_lv_nmos w=0.5u l=0.13u $ weaker than the y stack, keeps the dip small
xmnq2 nq a vss vss sg13_lv_nmos w=0.5u l=0.13u $ weaker than the y stack, keeps the dip small
xmpk y eps_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, loses to the y stack
xmpo eps eps_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ codereg input and wire
xmno eps eps_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ codereg input and wire
xcw8 eps vss cparasitic c={kwire*3f}
xcw9 a vss cparasitic c={kwire*2f}

.ends epsilon

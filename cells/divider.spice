* divider: TSPC divide-by-m counter (m = 8, 10, 12), run flags and count for epsilon

* TSPC back half: clocked n-stage and output stage. Node y floats high while ck is
* high, and the keeper holds it against the kick from qb falling.
.subckt divider_tail x ck y qb vdd vss
xmpy y ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ precharge, done within half a cycle
xmny1 y x ny vss sg13_lv_nmos w=0.6u l=0.13u $ y must fall before qb dips
xmny2 ny ck vss vss sg13_lv_nmos w=0.6u l=0.13u $ y must fall before qb dips
xmpq qb y vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ sets clock-to-q of a falling q
xmnq1 qb y nq vss sg13_lv_nmos w=0.45u l=0.13u $ weaker than the y stack, keeps the dip small
xmnq2 nq ck vss vss sg13_lv_nmos w=0.45u l=0.13u $ weaker than the y stack, keeps the dip small
xmpk y qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, loses to the y stack
.ends divider_tail

* same with a stronger output stage, for count0, which clocks the upper count
.subckt divider_tail_fast x ck y qb vdd vss
xmpy y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge, done within half a cycle
xmny1 y x ny vss sg13_lv_nmos w=1u l=0.13u $ y must fall before qb dips
xmny2 ny ck vss vss sg13_lv_nmos w=1u l=0.13u $ y must fall before qb dips
xmpq qb y vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ qb drives the large count0 inverter
xmnq1 qb y nq vss sg13_lv_nmos w=0.9u l=0.13u $ qb drives the large count0 inverter
xmnq2 nq ck vss vss sg13_lv_nmos w=0.9u l=0.13u $ qb drives the large count0 inverter
xmpk y qb vdd vdd sg13_lv_pmos w=0.2u l=0.13u $ keeper, loses to the y stack
.ends divider_tail_fast

.subckt divider a preset_n msel1 msel0 sel_ref ld clr first count3 count2 count1 count0 vdd vss

* preset and load select
xmppr pre preset_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ three clamps and the sel gate
xmnpr pre preset_n vss vss sg13_lv_nmos w=0.4u l=0.13u $ three clamps and the sel gate
xmpms msel1_b msel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xmnms msel1_b msel1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ static
xcw1 pre vss cparasitic c={kwire*3f}

* local clock, keeps the load on a small
xmpk1 ck_b a vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ about 4 fF on a, drives ck and the sel_ref flop
xmnk1 ck_b a vss vss sg13_lv_nmos w=0.8u l=0.13u $ about 4 fF on a, drives ck and the sel_ref flop
xmpk2 ck ck_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ four flops and wire, about 15 fF
xmnk2 ck ck_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ four flops and wire, about 15 fF
xcw2 ck vss cparasitic c={kwire*4f}

* count0 flop: toggles every cycle, held at 0 by preset
xmn0x1 x_count0 count0_b n0x vss sg13_lv_nmos w=0.5u l=0.13u $ two in series
xmn0x2 n0x preset_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ two in series
xmp0x1 p0x count0_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xmp0x2 p0x preset_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xmp0x3 x_count0 ck p0x vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xt0 x_count0 ck y_count0 count0_b vdd vss divider_tail_fast
xmp0q count0_b preset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static clamp, count0 = 0 with the clock stopped
xmp0o count0 count0_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ clock of three flops and epsilon
xmn0o count0 count0_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 $ clock of three flops and epsilon
xcw3 count0 vss cparasitic c={kwire*4f}

* The upper count (count3..count1) is clocked by count0 rising, where a down count
* borrows, so its logic has two cycles. It steps 7, load, load-1 .. 0, 7 and loads
* (m-3)/2 from 7: 2 for m = 8, 3 for m = 10, 4 for m = 12.

* count1 flop: 7 loads 1 for m = 10, otherwise toggles
xmn1x1 x_count1 count3 n1x1 vss sg13_lv_nmos w=0.3u l=0.13u $ load path, not timing critical
xmn1x2 n1x1 count2 n1x2 vss sg13_lv_nmos w=0.3u l=0.13u $ load path, not timing critical
xmn1x3 n1x2 msel0 n1x3 vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmn1x4 n1x3 msel1_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmn1x5 x_count1 count1_b n1x4 vss sg13_lv_nmos w=0.3u l=0.13u $ count path
xmn1x6 n1x4 count3_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ count path
xmn1x7 n1x4 count2_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ count path
xmp1x1 p1x1 count3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmp1x2 p1x1 count2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmp1x3 p1x1 msel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static
xmp1x4 p1x1 msel1_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static
xmp1x5 p1x2 count1_b p1x1 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp1x6 p1x3 count3_b p1x1 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp1x7 p1x2 count2_b p1x3 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp1x8 x_count1 count0 p1x2 vdd sg13_lv_pmos w=0.5u l=0.13u $ clock next to x isolates the stack
xt1 x_count1 count0 y_count1 count1_b vdd vss divider_tail
xmn1q count1_b pre vss vss sg13_lv_nmos w=0.3u l=0.13u $ static clamp, count1 = 1 during preset
xmp1o count1 count1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ count gates and epsilon
xmn1o count1 count1_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ count gates and epsilon
xcw4 count1 vss cparasitic c={kwire*3f}

* count2 flop: 7 loads 1 for m = 8 and 10
xmn2x1 x_count2 count3 n2x1 vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn2x2 n2x1 count2_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn2x3 n2x1 msel1_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmn2x4 x_count2 count3_b n2x2 vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn2x5 n2x2 count2 n2x3 vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn2x6 n2x3 count1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn2x7 n2x2 count2_b n2x4 vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn2x8 n2x4 count1_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmp2x1 p2x1 count3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmp2x2 p2x2 count2_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmp2x3 p2x1 msel1_b p2x2 vdd sg13_lv_pmos w=0.5u l=0.13u $ static
xmp2x4 p2x3 count3_b p2x1 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp2x5 p2x4 count2 p2x1 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp2x6 p2x4 count1 p2x1 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp2x7 p2x3 count2_b p2x4 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp2x8 p2x3 count1_b p2x4 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp2x9 x_count2 count0 p2x3 vdd sg13_lv_pmos w=0.5u l=0.13u $ clock next to x isolates the stack
xt2 x_count2 count0 y_count2 count2_b vdd vss divider_tail
xmn2q count2_b pre vss vss sg13_lv_nmos w=0.3u l=0.13u $ static clamp, count2 = 1 during preset
xmp2o count2 count2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ count gates and epsilon
xmn2o count2 count2_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ count gates and epsilon
xcw5 count2 vss cparasitic c={kwire*3f}

* count3 flop: 7 loads 1 for m = 12
xmn3x1 x_count3 count3 n3x1 vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn3x2 n3x1 count2 n3x2 vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn3x3 n3x2 msel1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmn3x4 n3x1 count2_b n3x3 vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn3x5 n3x3 count1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmn3x6 x_count3 count3_b n3x4 vss sg13_lv_nmos w=0.3u l=0.13u $ three in series
xmn3x7 n3x4 count2_b n3x5 vss sg13_lv_nmos w=0.3u l=0.13u $ three in series
xmn3x8 n3x5 count1_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ three in series
xmp3x1 p3x1 count3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmp3x2 p3x2 count2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmp3x3 p3x2 msel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static
xmp3x4 p3x1 count2_b p3x2 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp3x5 p3x1 count1 p3x2 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp3x6 p3x3 count3_b p3x1 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp3x7 p3x3 count2_b p3x1 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp3x8 p3x3 count1_b p3x1 vdd sg13_lv_pmos w=0.5u l=0.13u $ four in series
xmp3x9 x_count3 count0 p3x3 vdd sg13_lv_pmos w=0.5u l=0.13u $ clock next to x isolates the stack
xt3 x_count3 count0 y_count3 count3_b vdd vss divider_tail
xmn3q count3_b pre vss vss sg13_lv_nmos w=0.3u l=0.13u $ static clamp, count3 = 1 during preset
xmp3o count3 count3_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ count gates, sel gate, epsilon
xmn3o count3 count3_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ count gates, sel gate, epsilon
xcw6 count3 vss cparasitic c={kwire*3f}

* sel: the upper count is 7 in cycles m-1 and m, and count0 = 0 picks cycle m. The
* upper count only moves while count0 = 1, so this gate has no race. It feeds the first
* and ld flops only; sel_ref comes from its own flop below.
xmnsg1 sel_b count3 nsg1 vss sg13_lv_nmos w=0.6u l=0.13u $ three in series
xmnsg2 nsg1 count2 nsg2 vss sg13_lv_nmos w=0.6u l=0.13u $ three in series
xmnsg3 nsg2 count0_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ three in series
xmnsg4 sel_b pre vss vss sg13_lv_nmos w=0.4u l=0.13u $ preset
xmpsg1 psg count3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xmpsg2 psg count2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xmpsg3 psg count0_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xmpsg4 sel_b pre psg vdd sg13_lv_pmos w=0.8u l=0.13u $ two in series
xmpso sel sel_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ first flop only
xmnso sel sel_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ first flop only

* sel_ref flop
* refmux must turn within the cycle even at the fastest code, so sel_ref comes one flop after the local
* clock rather than through count0 and the gate. Its input is count0 and u = 0 from the cycle before
* (m-2), held in a latch that shuts as count0 rises and u moves to 7. The flop is static with a set and
* samples the preset on the same clock as count0, so both take or both skip the edge at which a preset
* is let go.
xmpz1 pz1 count3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ three in series, two cycles to settle
xmpz2 pz2 count2 pz1 vdd sg13_lv_pmos w=0.6u l=0.13u $ three in series, two cycles to settle
xmpz3 zero count1 pz2 vdd sg13_lv_pmos w=0.6u l=0.13u $ three in series, two cycles to settle
xmnz1 zero count3 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmnz2 zero count2 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmnz3 zero count1 vss vss sg13_lv_nmos w=0.2u l=0.13u $ light
xmpc0 count0_n count0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ latch clock, light
xmnc0 count0_n count0 vss vss sg13_lv_nmos w=0.2u l=0.13u $ latch clock, light
xmpzl1 zero count0 zl vdd sg13_lv_pmos w=0.3u l=0.13u $ pass gate, open while count0 is low
xmnzl1 zero count0_n zl vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate, open while count0 is low
xmpzl2 zl_b zl vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ light
xmnzl2 zl_b zl vss vss sg13_lv_nmos w=0.15u l=0.13u $ light
xmpzl3 pzl zl_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, weak
xmpzl4 zl count0_n pzl vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, on while count0 is high
xmnzl4 zl count0 nzl vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, on while count0 is high
xmnzl3 nzl zl_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, weak
xmpd1 next_b count0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmpd2 next_b zl vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ light
xmnd1 next_b count0 nd vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xmnd2 nd zl vss vss sg13_lv_nmos w=0.4u l=0.13u $ two in series

* master, open while ck is low; preset stores a one
* The slave opens on a itself (nmos) and on ck_b (pmos), ahead of ck, so sel_ref leaves early. The
* master still shuts on ck, and nothing at its input moves that soon after a.
xmpm1 next_b ck mst vdd sg13_lv_pmos w=0.4u l=0.13u $ pass gate
xmnm1 next_b ck_b mst vss sg13_lv_nmos w=0.4u l=0.13u $ pass gate
xmpm2 mst_b mst vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives the slave
xmpm3 mst_b preset_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ preset
xmnm2 mst_b mst nm vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, drives the slave
xmnm3 nm preset_n vss vss sg13_lv_nmos w=1.2u l=0.13u $ two in series, drives the slave
xmpm4 pm mst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper
xmpm5 mst ck_b pm vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, on while ck is high
xmnm5 mst ck nmk vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, on while ck is high
xmnm4 nmk mst_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper
* A preset let go just after an edge (bypass) must still hold sel_ref to the next edge, so the master
* stores it as soon as ck rises instead of waiting for its keeper.
xmnm6 mst pre nmp vss sg13_lv_nmos w=1u l=0.13u $ two in series, fast
xmnm7 nmp ck vss vss sg13_lv_nmos w=1u l=0.13u $ two in series, off while the master is open

* slave, open while ck is high; preset stores a one through its keeper, since a is usually stopped
* low while the divider is preset
xmps1 mst_b ck_b slv vdd sg13_lv_pmos w=1.2u l=0.13u $ pass gate
xmns1 mst_b a slv vss sg13_lv_nmos w=1.2u l=0.13u $ pass gate, opens with a
xmpsi1 psi slv vdd vdd sg13_lv_pmos w=3.2u l=0.13u $ two in series, drives the output gate
xmpsi2 slv_b pre psi vdd sg13_lv_pmos w=3.2u l=0.13u $ two in series, drives the output gate
xmnsi1 slv_b slv vss vss sg13_lv_nmos w=1.6u l=0.13u $ drives the output gate
xmnsi2 slv_b pre vss vss sg13_lv_nmos w=0.3u l=0.13u $ preset
xmps2 ps slv_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper
xmps3 slv ck ps vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, on while ck is low
xmns3 slv ck_b ns vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, on while ck is low
xmns2 ns slv_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper
xmpro sel_ref slv_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ refmux, bbpd and about 10 fF of wire
xmnro sel_ref slv_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ refmux, bbpd and about 10 fF of wire
xcw7 sel_ref vss cparasitic c={kwire*4f}

* first flop: next = sel, and never during preset, so that epsilon takes eps12 on the first
* edge after a preset whatever first held before
xmnfx1 x_first sel nfx vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xmnfx2 nfx preset_n vss vss sg13_lv_nmos w=0.4u l=0.13u $ two in series
xmpfx1 pfx sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ two in series
xmpfx3 pfx preset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ preset
xmpfx2 x_first ck pfx vdd sg13_lv_pmos w=0.5u l=0.13u $ two in series
xtf x_first ck y_first first_b vdd vss divider_tail
xmpfq first_b preset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static clamp, first = 0 with the clock stopped
xmpfo first first_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ ld stage, epsilon and wire
xmnfo first first_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ ld stage, epsilon and wire
xcw8 first vss cparasitic c={kwire*3f}

* ld flop: next = first and not sel, and never during preset. Preset in cycle 1
* must not let the next edge set ld.
xmnlx1 x_ld first nlx1 vss sg13_lv_nmos w=0.5u l=0.13u $ three in series
xmnlx2 nlx1 sel_b nlx2 vss sg13_lv_nmos w=0.5u l=0.13u $ three in series
xmnlx3 nlx2 preset_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ three in series
xmplx1 plx first vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmplx2 plx sel_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmplx3 plx preset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light
xmplx4 x_ld ck plx vdd sg13_lv_pmos w=0.5u l=0.13u $ two in series
xtl x_ld ck y_ld ld_b vdd vss divider_tail
xmplq ld_b preset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static clamp, ld = 0 with the clock stopped
xmplo ld ld_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ codereg input and wire
xmnlo ld ld_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ codereg input and wire
xcw9 ld vss cparasitic c={kwire*4f}

* clr flop: next = ld
xmncx x_clr ld vss vss sg13_lv_nmos w=0.3u l=0.13u $ light
xmpcx1 pcx ld vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ two in series
xmpcx2 x_clr ck pcx vdd sg13_lv_pmos w=0.5u l=0.13u $ two in series
xtc x_clr ck y_clr clr_b vdd vss divider_tail
xmpcq clr_b preset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static clamp, clr = 0 with the clock stopped
xmpco clr clr_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ bbpd input and wire
xmnco clr clr_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ bbpd input and wire
xcw10 clr vss cparasitic c={kwire*4f}

.ends divider

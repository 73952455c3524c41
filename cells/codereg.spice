* codereg: decoded select latches of one delay line, open while the line is idle

* latch, transparent while g is high, with a buffered output
* The output stage drives the select line itself. A line driven from the storage node was pulled by
* the odd stack that shares it, which moved the even taps at odd selg.
.subckt codereg_latch d q g ng vdd vss wn=1u wp=2u
xtn d g s vss sg13_lv_nmos w=0.5u l=0.13u $ pass, the storage node carries two small gates only
xtp d ng s vdd sg13_lv_pmos w=1u l=0.13u $ pass, twice the nmos
xfn ns s vss vss sg13_lv_nmos w=0.5u l=0.13u $ inverts for the keeper and the output stage
xfp ns s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xkp k1 ns vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ feedback, holds s while closed
xkq s g k1 vdd sg13_lv_pmos w=0.6u l=0.13u $ off while open, so the pass never fights it
xkr s ng k2 vss sg13_lv_nmos w=0.3u l=0.13u $ off while open
xks k2 ns vss vss sg13_lv_nmos w=0.3u l=0.13u $ feedback
xon q ns vss vss sg13_lv_nmos w={wn} l=0.13u $ output stage, sized to its line by the instance
xop q ns vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* as codereg_latch, with a complement taken from the storage node
.subckt codereg_latchc d q nq g ng vdd vss wn=1u wp=2u
xtn d g s vss sg13_lv_nmos w=0.5u l=0.13u $ pass, the storage node carries three small gates only
xtp d ng s vdd sg13_lv_pmos w=1u l=0.13u $ pass, twice the nmos
xfn ns s vss vss sg13_lv_nmos w=0.5u l=0.13u $ inverts for the keeper and the output stage
xfp ns s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xkp k1 ns vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ feedback, holds s while closed
xkq s g k1 vdd sg13_lv_pmos w=0.6u l=0.13u $ off while open
xkr s ng k2 vss sg13_lv_nmos w=0.3u l=0.13u $ off while open
xks k2 ns vss vss sg13_lv_nmos w=0.3u l=0.13u $ feedback
xon q ns vss vss sg13_lv_nmos w={wn} l=0.13u $ output stage, sized to its line by the instance
xop q ns vdd vdd sg13_lv_pmos w={wp} l=0.13u
xcn nq s vss vss sg13_lv_nmos w={wn} l=0.13u $ one stage against two for q, so nq leads q a little
xcp nq s vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* z = a xor s, and its complement
.subckt codereg_xor a na s ns z nz vdd vss
xan a ns z vss sg13_lv_nmos w=0.4u l=0.13u $ passes a while s is low
xap a s z vdd sg13_lv_pmos w=0.8u l=0.13u
xbn na s z vss sg13_lv_nmos w=0.4u l=0.13u $ passes na while s is high
xbp na ns z vdd sg13_lv_pmos w=0.8u l=0.13u
xcn nz z vss vss sg13_lv_nmos w=0.4u l=0.13u
xcp nz z vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends

.subckt codereg rec out in ld rst_n d_band1 d_band0 d_row0 d_row1 d_row2 d_row3 d_col0 d_col1 d_col2 d_col3 d_par
+ d_z3 d_z2 d_z1 d_z0 d_eps band1 band0 row0 row1 row2 row3 col0 col1 col2 col3 par npar z3 z2 z1 z0 eps
+ win ze nz3 nz2 nz1 nz0 nze vdd vss

* idle window, from the output falling in the recovery phase until in rises
* rec is low only after the output has risen while in is low, so the window stays shut while an edge is
* still in the chain (line 2 at long delays sees b fall first). e and o fall with the output, because the
* recovery precharges both selector nodes at once.
xwp1 w1 rec vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor2, the window can be as short as 150 ps
xwp2 win out w1 vdd sg13_lv_pmos w=2u l=0.13u
xwn1 win rec vss vss sg13_lv_nmos w=1u l=0.13u $ closes the window 45 ps after in rises
xwn2 win out vss vss sg13_lv_nmos w=0.5u l=0.13u
xiwn nwin win vss vss sg13_lv_nmos w=0.6u l=0.13u
xiwp nwin win vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* load window, the whole recovery phase while ld is high
* It opens as rec falls, with the output still high, so the new selects settle while the precharge is on
* and the new path's stack is charged with ne and no. in closes it through its own buffer, not through rec,
* because the second line copies the first and must close before the first line's outputs move. With in
* on the nor3 directly, gld swinging against a's edge in cycle 3 alone made that cycle 2 ps long.
* nld = nor(ld, nrst): the window is also open while the oscillator is held in reset, so the latches take
* the code before the first run. They power up holding anything (band 1 with the odd stack where the code
* was band 0, code 0), and a first run on that code changed band and stack at its first load and stopped.
xrsn nrst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n is static, minimum inverter
xrsp nrst rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnld nld ld vss vss sg13_lv_nmos w=0.3u l=0.13u $ ld is slow and static around the window
xnlr nld nrst vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the window open in reset
xpld nl1 ld vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, twice the inverter's 0.6u
xplr nld nrst nl1 vdd sg13_lv_pmos w=1.2u l=0.13u
xbn inn in vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeps the gate's swing off in, a fixed small load
xbp inn in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcn inq inn vss vss sg13_lv_nmos w=1u l=0.13u $ drives the nor3 input pair
xcp inq inn vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp1 g1 nld vdd vdd sg13_lv_pmos w=4u l=0.13u $ nor3, three in series into 20 fF of gates
xgp2 g2 rec g1 vdd sg13_lv_pmos w=4u l=0.13u
xgp3 gld inq g2 vdd sg13_lv_pmos w=4u l=0.13u $ in next to the output
xgn1 gld nld vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn2 gld rec vss vss sg13_lv_nmos w=0.5u l=0.13u
xgn3 gld inq vss vss sg13_lv_nmos w=2u l=0.13u $ closes the latches three stages after in rises
xign ngld gld vss vss sg13_lv_nmos w=1.5u l=0.13u $ 16 pmos pass gates and keepers
xigp ngld gld vdd vdd sg13_lv_pmos w=3u l=0.13u
xwc1 gld vss cparasitic c={kwire*4f}
xwc2 ngld vss cparasitic c={kwire*4f}

* loaded once a run
xband1 d_band1 band1 gld ngld vdd vss codereg_latch wn=1u wp=2u $ 30 um of band-line gates
xband0 d_band0 band0 gld ngld vdd vss codereg_latch wn=1u wp=2u
xrow0 d_row0 row0 gld ngld vdd vss codereg_latch wn=0.6u wp=1.2u $ three stack gates
xrow1 d_row1 row1 gld ngld vdd vss codereg_latch wn=0.6u wp=1.2u
xrow2 d_row2 row2 gld ngld vdd vss codereg_latch wn=0.6u wp=1.2u
xrow3 d_row3 row3 gld ngld vdd vss codereg_latch wn=0.6u wp=1.2u
xcol0 d_col0 col0 gld ngld vdd vss codereg_latch wn=1.5u wp=3u $ twelve stack gates
xcol1 d_col1 col1 gld ngld vdd vss codereg_latch wn=1.5u wp=3u
xcol2 d_col2 col2 gld ngld vdd vss codereg_latch wn=1.5u wp=3u
xcol3 d_col3 col3 gld ngld vdd vss codereg_latch wn=1.5u wp=3u
xpar d_par par npar gld ngld vdd vss codereg_latchc wn=1u wp=2u $ xsa or xsb and the ze xor
xz3 d_z3 z3 nz3 gld ngld vdd vss codereg_latchc wn=0.6u wp=1.2u $ 2.4 um of unit enables a side
xz2 d_z2 z2 nz2 gld ngld vdd vss codereg_latchc wn=0.4u wp=0.8u
xz1 d_z1 z1 nz1 gld ngld vdd vss codereg_latchc wn=0.3u wp=0.6u
xz0 d_z0 z0 nz0 gld ngld vdd vss codereg_latchc wn=0.3u wp=0.6u

* loaded every cycle
xeps d_eps eps neps win nwin vdd vss codereg_latchc wn=0.3u wp=0.6u

* eps unit enable, after the latch because eps changes every cycle
xze eps neps par npar ze nze vdd vss codereg_xor

.ends

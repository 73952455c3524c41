* codereg: code latches of one delay line, open while the line is idle

* latch, transparent while g is high
.subckt codereg_latch d q nq g ng vdd vss
xtn d g q vss sg13_lv_nmos w=0.5u l=0.13u $ pass, drives the storage node and its loads
xtp d ng q vdd sg13_lv_pmos w=1u l=0.13u $ pass, twice the nmos
xfn nq q vss vss sg13_lv_nmos w=0.5u l=0.13u $ complement for the decoders
xfp nq q vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ complement for the decoders
xkp k1 nq vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ feedback, holds q while closed
xkq q g k1 vdd sg13_lv_pmos w=0.6u l=0.13u $ off while open, so the pass never fights it
xkr q ng k2 vss sg13_lv_nmos w=0.3u l=0.13u $ off while open
xks k2 nq vss vss sg13_lv_nmos w=0.3u l=0.13u $ feedback
.ends

* z = seln xor selg0, and its complement
.subckt codereg_xor a na s ns z nz vdd vss
xan a ns z vss sg13_lv_nmos w=0.4u l=0.13u $ passes a while s is low
xap a s z vdd sg13_lv_pmos w=0.8u l=0.13u
xbn na s z vss sg13_lv_nmos w=0.4u l=0.13u $ passes na while s is high
xbp na ns z vdd sg13_lv_pmos w=0.8u l=0.13u
xcn nz z vss vss sg13_lv_nmos w=0.4u l=0.13u
xcp nz z vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends

.subckt codereg rec out ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps nselg4 nselg3 nselg2 nselg1 nselg0 win z3 z2 z1 z0 ze nz3 nz2 nz1 nz0 nze vdd vss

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

* load window, the idle window while ld is high
xgp1 ngld win vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand
xgp2 ngld ld vdd vdd sg13_lv_pmos w=1u l=0.13u
xgn1 ngld win g1 vss sg13_lv_nmos w=1.2u l=0.13u
xgn2 g1 ld vss vss sg13_lv_nmos w=1.2u l=0.13u
xign gld ngld vss vss sg13_lv_nmos w=1u l=0.13u $ 11 pass gates
xigp gld ngld vdd vdd sg13_lv_pmos w=2u l=0.13u
xwc1 gld vss cparasitic c={kwire*4f}
xwc2 ngld vss cparasitic c={kwire*4f}

* loaded once a run
xband1 d_band1 band1 nband1 gld ngld vdd vss codereg_latch
xband0 d_band0 band0 nband0 gld ngld vdd vss codereg_latch
xselg4 d_selg4 selg4 nselg4 gld ngld vdd vss codereg_latch
xselg3 d_selg3 selg3 nselg3 gld ngld vdd vss codereg_latch
xselg2 d_selg2 selg2 nselg2 gld ngld vdd vss codereg_latch
xselg1 d_selg1 selg1 nselg1 gld ngld vdd vss codereg_latch
xselg0 d_selg0 selg0 nselg0 gld ngld vdd vss codereg_latch
xseln3 d_seln3 seln3 nseln3 gld ngld vdd vss codereg_latch
xseln2 d_seln2 seln2 nseln2 gld ngld vdd vss codereg_latch
xseln1 d_seln1 seln1 nseln1 gld ngld vdd vss codereg_latch
xseln0 d_seln0 seln0 nseln0 gld ngld vdd vss codereg_latch

* loaded every cycle
xeps d_eps eps neps win nwin vdd vss codereg_latch

* interpolator enables
xz3 seln3 nseln3 selg0 nselg0 z3 nz3 vdd vss codereg_xor
xz2 seln2 nseln2 selg0 nselg0 z2 nz2 vdd vss codereg_xor
xz1 seln1 nseln1 selg0 nselg0 z1 nz1 vdd vss codereg_xor
xz0 seln0 nseln0 selg0 nselg0 z0 nz0 vdd vss codereg_xor
xze eps neps selg0 nselg0 ze nze vdd vss codereg_xor

.ends

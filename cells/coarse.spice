* coarse: tap chain of one delay line with its band loads and the even and odd tap selectors

.subckt coarse in out band1 band0 row0 row1 row2 row3 col0 col1 col2 col3 par npar win e o lb1 lb2 lb3 rec vdd vss vbp vbn

* splitter
* x(-1) = xm and y(-1) = ym start the two interleaved chains. The pass gate lets ym rise about when
* xm falls, so the taps come evenly spaced from the first stage on.
* The chain carries a pulse of its own, cut off by ind about 200 ps after in rises, not the whole high
* phase of in. A long pulse still held a deep selected tap high when in rose again, so the line fired at
* once, and both lines kept each other in that fast mode.
xsn xm in xs vss sg13_lv_nmos w=1.6u l=0.13u $ nand with nind, in next to the node
xsm xs nind vss vss sg13_lv_nmos w=3.2u l=0.13u $ on through the timed edge, wide
xsp xm in vdd vdd sg13_lv_pmos w=3.2u l=0.13u $ twice the nmos
xsq xm nind vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ ends the pulse, not timed
xtn in nind ym vss sg13_lv_nmos w=1.2u l=0.13u $ least skew between xm and ym at all corners
xtp in ind ym vdd sg13_lv_pmos w=2.4u l=0.13u $ twice the nmos
xtq ym ind vss vss sg13_lv_nmos w=1.2u l=0.13u $ holds ym low once the pulse ends

* pulse length, four slow inverters
xd1n d1 in vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on in
xd1p d1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u $ long channel sets the length
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xd3n nind d2 vss vss sg13_lv_nmos w=0.6u l=0.8u $ long, keeps the chain pulse in band 3 with the short xd3p
xd3p nind d2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ short, the timer recovers within line 2's low phase
xd4n ind nind vss vss sg13_lv_nmos w=0.6u l=0.13u
xd4p ind nind vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* inverted in for the recovery gate
xibn inb in vss vss sg13_lv_nmos w=1u l=0.13u $ 7 um of gate on inb
xibp inb in vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos

* recovery phase, from the output rising while in is low until in rises again
* rec is low in that phase and turns on the pull-ups of ne, no and merge. Keying it on out keeps them off
* while a late edge is still on its way, which happens in line 2 when b falls before its taps rise.
xrc1 rec1 out vdd vdd sg13_lv_pmos w=1u l=0.13u $ oai21: rec = !((out | hold) & inb)
xrc2 rec hold rec1 vdd sg13_lv_pmos w=1u l=0.13u
xrc3 rec inb vdd vdd sg13_lv_pmos w=4u l=0.13u $ ends the phase as in rises, before tap 0
xrc4 rec out rec2 vss sg13_lv_nmos w=2u l=0.13u $ starts the phase, 14 fF of pull-up gates
xrc5 rec hold rec2 vss sg13_lv_nmos w=2u l=0.13u
xrc6 rec2 inb vss vss sg13_lv_nmos w=3u l=0.13u
xrc7 hold rec vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the phase once out falls
xrc8 hold rec vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xwrec rec vss cparasitic c={kwire*3f}

* band lines, low when their load is on
* lb1 = band >= 1, lb2 = band >= 2, lb3 = band 3. Each line carries 33 load gates, 0.5 to 1 pF, and
* settles within about 0.5 ns, so a band change spreads over the first cycle after the load window.
xl1p l1m band1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ nor, two in series
xl1q lb1 band0 l1m vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ nor, two in series
xl1n lb1 band1 vss vss sg13_lv_nmos w=2u l=0.13u $ 0.5 pF of load gates
xl1o lb1 band0 vss vss sg13_lv_nmos w=2u l=0.13u $ as xl1n
xl2p lb2 band1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ 0.7 pF
xl2n lb2 band1 vss vss sg13_lv_nmos w=3u l=0.13u $ 0.7 pF
xl3p lb3 band1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ nand, 1.1 pF
xl3q lb3 band0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ nand
xl3n lb3 band1 l3m vss sg13_lv_nmos w=6u l=0.13u ng=2 $ nand, two in series
xl3o l3m band0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ nand, two in series
xwl1 lb1 vss cparasitic c={kwire*20f}
xwl2 lb2 vss cparasitic c={kwire*20f}
xwl3 lb3 vss cparasitic c={kwire*20f}

* chain
* Stage k: x(k) falls from y(k-1) and y(k-2), y(k) rises from x(k-1) and x(k-2); the taps are the y nodes,
* one rising edge per stage. The untimed edges are driven from two stages back only, so nothing fights
* the timed edge and the falling edge runs a little ahead of the rising one.
* Band loads are pmos with source and drain on the x node and the gate on a band line: off they add
* only diffusion and overlap, on they add the whole channel while x falls from vdd to mid-rail.
* The pmos of each stage share one header (gate vbp) and its nmos one footer (gate vbn). A header or
* footer on each timed device alone degraded the swing and lost the ratio fight with the unstarved
* untimed devices.
xb1xm xm lb1 xm vdd sg13_lv_pmos w=0.6u l=2u $ thermometer, steps of 1.4 on the tap delay
xb2xm xm lb2 xm vdd sg13_lv_pmos w=0.85u l=2u $ sizes 0.6, 0.85, 1.3 give 1, 1.4, 1.96, 2.74
xb3xm xm lb3 xm vdd sg13_lv_pmos w=1.3u l=2u
xwxm xm vss cparasitic c={kwire*0.4f}
xhp0 hp0 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u $ stage header; narrower rails let the chain pulse shrink away in band 3
xhn0 hn0 vbn vss vss sg13_lv_nmos w=12u l=0.13u $ stage footer, half the header
xwhp0 hp0 vss cparasitic c={kwire*0.5f}
xwhn0 hn0 vss cparasitic c={kwire*0.5f}
xnx0 x0 ym hn0 vss sg13_lv_nmos w=0.8u l=0.13u
xpx0 x0 ym hp0 vdd sg13_lv_pmos w=3.2u l=0.13u $ first stage has no k-2 input
xb1x0 x0 lb1 x0 vdd sg13_lv_pmos w=0.6u l=2u
xb2x0 x0 lb2 x0 vdd sg13_lv_pmos w=0.85u l=2u
xb3x0 x0 lb3 x0 vdd sg13_lv_pmos w=1.3u l=2u
xwx0 x0 vss cparasitic c={kwire*0.4f}
xpy0 y0 xm hp0 vdd sg13_lv_pmos w=3.2u l=0.13u $ first stage, no feed-forward to help it
xny0 y0 xm hn0 vss sg13_lv_nmos w=2.4u l=0.13u $ first stage has no k-2 input
xwy0 y0 vss cparasitic c={kwire*1.5f}
xhp1 hp1 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn1 hn1 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp1 hp1 vss cparasitic c={kwire*0.5f}
xwhn1 hn1 vss cparasitic c={kwire*0.5f}
xnx1 x1 y0 hn1 vss sg13_lv_nmos w=0.8u l=0.13u $ timed fall of x
xfx1 x1 ym hn1 vss sg13_lv_nmos w=0.3u l=0.13u $ feed-forward, aligns the two chains
xkx1 x1 ym hp1 vdd sg13_lv_pmos w=1.15u l=0.13u $ untimed rise of x, from two stages back
xb1x1 x1 lb1 x1 vdd sg13_lv_pmos w=0.6u l=2u
xb2x1 x1 lb2 x1 vdd sg13_lv_pmos w=0.85u l=2u
xb3x1 x1 lb3 x1 vdd sg13_lv_pmos w=1.3u l=2u
xwx1 x1 vss cparasitic c={kwire*0.4f}
xpy1 y1 x0 hp1 vdd sg13_lv_pmos w=1.6u l=0.13u $ timed rise of the tap
xfy1 y1 xm hp1 vdd sg13_lv_pmos w=0.6u l=0.13u $ feed-forward, twice the nmos one
xky1 y1 xm hn1 vss sg13_lv_nmos w=0.575u l=0.13u $ untimed fall of y, from two stages back
xwy1 y1 vss cparasitic c={kwire*1.5f}
xhp2 hp2 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn2 hn2 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp2 hp2 vss cparasitic c={kwire*0.5f}
xwhn2 hn2 vss cparasitic c={kwire*0.5f}
xnx2 x2 y1 hn2 vss sg13_lv_nmos w=0.8u l=0.13u
xfx2 x2 y0 hn2 vss sg13_lv_nmos w=0.3u l=0.13u
xkx2 x2 y0 hp2 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x2 x2 lb1 x2 vdd sg13_lv_pmos w=0.6u l=2u
xb2x2 x2 lb2 x2 vdd sg13_lv_pmos w=0.85u l=2u
xb3x2 x2 lb3 x2 vdd sg13_lv_pmos w=1.3u l=2u
xwx2 x2 vss cparasitic c={kwire*0.4f}
xpy2 y2 x1 hp2 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy2 y2 x0 hp2 vdd sg13_lv_pmos w=0.6u l=0.13u
xky2 y2 x0 hn2 vss sg13_lv_nmos w=0.575u l=0.13u
xwy2 y2 vss cparasitic c={kwire*1.5f}
xhp3 hp3 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn3 hn3 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp3 hp3 vss cparasitic c={kwire*0.5f}
xwhn3 hn3 vss cparasitic c={kwire*0.5f}
xnx3 x3 y2 hn3 vss sg13_lv_nmos w=0.8u l=0.13u
xfx3 x3 y1 hn3 vss sg13_lv_nmos w=0.3u l=0.13u
xkx3 x3 y1 hp3 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x3 x3 lb1 x3 vdd sg13_lv_pmos w=0.6u l=2u
xb2x3 x3 lb2 x3 vdd sg13_lv_pmos w=0.85u l=2u
xb3x3 x3 lb3 x3 vdd sg13_lv_pmos w=1.3u l=2u
xwx3 x3 vss cparasitic c={kwire*0.4f}
xpy3 y3 x2 hp3 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy3 y3 x1 hp3 vdd sg13_lv_pmos w=0.6u l=0.13u
xky3 y3 x1 hn3 vss sg13_lv_nmos w=0.575u l=0.13u
xwy3 y3 vss cparasitic c={kwire*1.5f}
xhp4 hp4 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn4 hn4 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp4 hp4 vss cparasitic c={kwire*0.5f}
xwhn4 hn4 vss cparasitic c={kwire*0.5f}
xnx4 x4 y3 hn4 vss sg13_lv_nmos w=0.8u l=0.13u
xfx4 x4 y2 hn4 vss sg13_lv_nmos w=0.3u l=0.13u
xkx4 x4 y2 hp4 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x4 x4 lb1 x4 vdd sg13_lv_pmos w=0.6u l=2u
xb2x4 x4 lb2 x4 vdd sg13_lv_pmos w=0.85u l=2u
xb3x4 x4 lb3 x4 vdd sg13_lv_pmos w=1.3u l=2u
xwx4 x4 vss cparasitic c={kwire*0.4f}
xpy4 y4 x3 hp4 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy4 y4 x2 hp4 vdd sg13_lv_pmos w=0.6u l=0.13u
xky4 y4 x2 hn4 vss sg13_lv_nmos w=0.575u l=0.13u
xwy4 y4 vss cparasitic c={kwire*1.5f}
xhp5 hp5 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn5 hn5 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp5 hp5 vss cparasitic c={kwire*0.5f}
xwhn5 hn5 vss cparasitic c={kwire*0.5f}
xnx5 x5 y4 hn5 vss sg13_lv_nmos w=0.8u l=0.13u
xfx5 x5 y3 hn5 vss sg13_lv_nmos w=0.3u l=0.13u
xkx5 x5 y3 hp5 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x5 x5 lb1 x5 vdd sg13_lv_pmos w=0.6u l=2u
xb2x5 x5 lb2 x5 vdd sg13_lv_pmos w=0.85u l=2u
xb3x5 x5 lb3 x5 vdd sg13_lv_pmos w=1.3u l=2u
xwx5 x5 vss cparasitic c={kwire*0.4f}
xpy5 y5 x4 hp5 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy5 y5 x3 hp5 vdd sg13_lv_pmos w=0.6u l=0.13u
xky5 y5 x3 hn5 vss sg13_lv_nmos w=0.575u l=0.13u
xwy5 y5 vss cparasitic c={kwire*1.5f}
xhp6 hp6 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn6 hn6 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp6 hp6 vss cparasitic c={kwire*0.5f}
xwhn6 hn6 vss cparasitic c={kwire*0.5f}
xnx6 x6 y5 hn6 vss sg13_lv_nmos w=0.8u l=0.13u
xfx6 x6 y4 hn6 vss sg13_lv_nmos w=0.3u l=0.13u
xkx6 x6 y4 hp6 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x6 x6 lb1 x6 vdd sg13_lv_pmos w=0.6u l=2u
xb2x6 x6 lb2 x6 vdd sg13_lv_pmos w=0.85u l=2u
xb3x6 x6 lb3 x6 vdd sg13_lv_pmos w=1.3u l=2u
xwx6 x6 vss cparasitic c={kwire*0.4f}
xpy6 y6 x5 hp6 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy6 y6 x4 hp6 vdd sg13_lv_pmos w=0.6u l=0.13u
xky6 y6 x4 hn6 vss sg13_lv_nmos w=0.575u l=0.13u
xwy6 y6 vss cparasitic c={kwire*1.5f}
xhp7 hp7 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn7 hn7 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp7 hp7 vss cparasitic c={kwire*0.5f}
xwhn7 hn7 vss cparasitic c={kwire*0.5f}
xnx7 x7 y6 hn7 vss sg13_lv_nmos w=0.8u l=0.13u
xfx7 x7 y5 hn7 vss sg13_lv_nmos w=0.3u l=0.13u
xkx7 x7 y5 hp7 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x7 x7 lb1 x7 vdd sg13_lv_pmos w=0.6u l=2u
xb2x7 x7 lb2 x7 vdd sg13_lv_pmos w=0.85u l=2u
xb3x7 x7 lb3 x7 vdd sg13_lv_pmos w=1.3u l=2u
xwx7 x7 vss cparasitic c={kwire*0.4f}
xpy7 y7 x6 hp7 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy7 y7 x5 hp7 vdd sg13_lv_pmos w=0.6u l=0.13u
xky7 y7 x5 hn7 vss sg13_lv_nmos w=0.575u l=0.13u
xwy7 y7 vss cparasitic c={kwire*1.5f}
xhp8 hp8 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn8 hn8 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp8 hp8 vss cparasitic c={kwire*0.5f}
xwhn8 hn8 vss cparasitic c={kwire*0.5f}
xnx8 x8 y7 hn8 vss sg13_lv_nmos w=0.8u l=0.13u
xfx8 x8 y6 hn8 vss sg13_lv_nmos w=0.3u l=0.13u
xkx8 x8 y6 hp8 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x8 x8 lb1 x8 vdd sg13_lv_pmos w=0.6u l=2u
xb2x8 x8 lb2 x8 vdd sg13_lv_pmos w=0.85u l=2u
xb3x8 x8 lb3 x8 vdd sg13_lv_pmos w=1.3u l=2u
xwx8 x8 vss cparasitic c={kwire*0.4f}
xpy8 y8 x7 hp8 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy8 y8 x6 hp8 vdd sg13_lv_pmos w=0.6u l=0.13u
xky8 y8 x6 hn8 vss sg13_lv_nmos w=0.575u l=0.13u
xwy8 y8 vss cparasitic c={kwire*1.5f}
xhp9 hp9 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn9 hn9 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp9 hp9 vss cparasitic c={kwire*0.5f}
xwhn9 hn9 vss cparasitic c={kwire*0.5f}
xnx9 x9 y8 hn9 vss sg13_lv_nmos w=0.8u l=0.13u
xfx9 x9 y7 hn9 vss sg13_lv_nmos w=0.3u l=0.13u
xkx9 x9 y7 hp9 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x9 x9 lb1 x9 vdd sg13_lv_pmos w=0.6u l=2u
xb2x9 x9 lb2 x9 vdd sg13_lv_pmos w=0.85u l=2u
xb3x9 x9 lb3 x9 vdd sg13_lv_pmos w=1.3u l=2u
xwx9 x9 vss cparasitic c={kwire*0.4f}
xpy9 y9 x8 hp9 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy9 y9 x7 hp9 vdd sg13_lv_pmos w=0.6u l=0.13u
xky9 y9 x7 hn9 vss sg13_lv_nmos w=0.575u l=0.13u
xwy9 y9 vss cparasitic c={kwire*1.5f}
xhp10 hp10 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn10 hn10 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp10 hp10 vss cparasitic c={kwire*0.5f}
xwhn10 hn10 vss cparasitic c={kwire*0.5f}
xnx10 x10 y9 hn10 vss sg13_lv_nmos w=0.8u l=0.13u
xfx10 x10 y8 hn10 vss sg13_lv_nmos w=0.3u l=0.13u
xkx10 x10 y8 hp10 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x10 x10 lb1 x10 vdd sg13_lv_pmos w=0.6u l=2u
xb2x10 x10 lb2 x10 vdd sg13_lv_pmos w=0.85u l=2u
xb3x10 x10 lb3 x10 vdd sg13_lv_pmos w=1.3u l=2u
xwx10 x10 vss cparasitic c={kwire*0.4f}
xpy10 y10 x9 hp10 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy10 y10 x8 hp10 vdd sg13_lv_pmos w=0.6u l=0.13u
xky10 y10 x8 hn10 vss sg13_lv_nmos w=0.575u l=0.13u
xwy10 y10 vss cparasitic c={kwire*1.5f}
xhp11 hp11 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn11 hn11 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp11 hp11 vss cparasitic c={kwire*0.5f}
xwhn11 hn11 vss cparasitic c={kwire*0.5f}
xnx11 x11 y10 hn11 vss sg13_lv_nmos w=0.8u l=0.13u
xfx11 x11 y9 hn11 vss sg13_lv_nmos w=0.3u l=0.13u
xkx11 x11 y9 hp11 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x11 x11 lb1 x11 vdd sg13_lv_pmos w=0.6u l=2u
xb2x11 x11 lb2 x11 vdd sg13_lv_pmos w=0.85u l=2u
xb3x11 x11 lb3 x11 vdd sg13_lv_pmos w=1.3u l=2u
xwx11 x11 vss cparasitic c={kwire*0.4f}
xpy11 y11 x10 hp11 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy11 y11 x9 hp11 vdd sg13_lv_pmos w=0.6u l=0.13u
xky11 y11 x9 hn11 vss sg13_lv_nmos w=0.575u l=0.13u
xwy11 y11 vss cparasitic c={kwire*1.5f}
xhp12 hp12 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn12 hn12 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp12 hp12 vss cparasitic c={kwire*0.5f}
xwhn12 hn12 vss cparasitic c={kwire*0.5f}
xnx12 x12 y11 hn12 vss sg13_lv_nmos w=0.8u l=0.13u
xfx12 x12 y10 hn12 vss sg13_lv_nmos w=0.3u l=0.13u
xkx12 x12 y10 hp12 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x12 x12 lb1 x12 vdd sg13_lv_pmos w=0.6u l=2u
xb2x12 x12 lb2 x12 vdd sg13_lv_pmos w=0.85u l=2u
xb3x12 x12 lb3 x12 vdd sg13_lv_pmos w=1.3u l=2u
xwx12 x12 vss cparasitic c={kwire*0.4f}
xpy12 y12 x11 hp12 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy12 y12 x10 hp12 vdd sg13_lv_pmos w=0.6u l=0.13u
xky12 y12 x10 hn12 vss sg13_lv_nmos w=0.575u l=0.13u
xwy12 y12 vss cparasitic c={kwire*1.5f}
xhp13 hp13 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn13 hn13 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp13 hp13 vss cparasitic c={kwire*0.5f}
xwhn13 hn13 vss cparasitic c={kwire*0.5f}
xnx13 x13 y12 hn13 vss sg13_lv_nmos w=0.8u l=0.13u
xfx13 x13 y11 hn13 vss sg13_lv_nmos w=0.3u l=0.13u
xkx13 x13 y11 hp13 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x13 x13 lb1 x13 vdd sg13_lv_pmos w=0.6u l=2u
xb2x13 x13 lb2 x13 vdd sg13_lv_pmos w=0.85u l=2u
xb3x13 x13 lb3 x13 vdd sg13_lv_pmos w=1.3u l=2u
xwx13 x13 vss cparasitic c={kwire*0.4f}
xpy13 y13 x12 hp13 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy13 y13 x11 hp13 vdd sg13_lv_pmos w=0.6u l=0.13u
xky13 y13 x11 hn13 vss sg13_lv_nmos w=0.575u l=0.13u
xwy13 y13 vss cparasitic c={kwire*1.5f}
xhp14 hp14 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn14 hn14 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp14 hp14 vss cparasitic c={kwire*0.5f}
xwhn14 hn14 vss cparasitic c={kwire*0.5f}
xnx14 x14 y13 hn14 vss sg13_lv_nmos w=0.8u l=0.13u
xfx14 x14 y12 hn14 vss sg13_lv_nmos w=0.3u l=0.13u
xkx14 x14 y12 hp14 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x14 x14 lb1 x14 vdd sg13_lv_pmos w=0.6u l=2u
xb2x14 x14 lb2 x14 vdd sg13_lv_pmos w=0.85u l=2u
xb3x14 x14 lb3 x14 vdd sg13_lv_pmos w=1.3u l=2u
xwx14 x14 vss cparasitic c={kwire*0.4f}
xpy14 y14 x13 hp14 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy14 y14 x12 hp14 vdd sg13_lv_pmos w=0.6u l=0.13u
xky14 y14 x12 hn14 vss sg13_lv_nmos w=0.575u l=0.13u
xwy14 y14 vss cparasitic c={kwire*1.5f}
xhp15 hp15 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn15 hn15 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp15 hp15 vss cparasitic c={kwire*0.5f}
xwhn15 hn15 vss cparasitic c={kwire*0.5f}
xnx15 x15 y14 hn15 vss sg13_lv_nmos w=0.8u l=0.13u
xfx15 x15 y13 hn15 vss sg13_lv_nmos w=0.3u l=0.13u
xkx15 x15 y13 hp15 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x15 x15 lb1 x15 vdd sg13_lv_pmos w=0.6u l=2u
xb2x15 x15 lb2 x15 vdd sg13_lv_pmos w=0.85u l=2u
xb3x15 x15 lb3 x15 vdd sg13_lv_pmos w=1.3u l=2u
xwx15 x15 vss cparasitic c={kwire*0.4f}
xpy15 y15 x14 hp15 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy15 y15 x13 hp15 vdd sg13_lv_pmos w=0.6u l=0.13u
xky15 y15 x13 hn15 vss sg13_lv_nmos w=0.575u l=0.13u
xwy15 y15 vss cparasitic c={kwire*1.5f}
xhp16 hp16 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn16 hn16 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp16 hp16 vss cparasitic c={kwire*0.5f}
xwhn16 hn16 vss cparasitic c={kwire*0.5f}
xnx16 x16 y15 hn16 vss sg13_lv_nmos w=0.8u l=0.13u
xfx16 x16 y14 hn16 vss sg13_lv_nmos w=0.3u l=0.13u
xkx16 x16 y14 hp16 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x16 x16 lb1 x16 vdd sg13_lv_pmos w=0.6u l=2u
xb2x16 x16 lb2 x16 vdd sg13_lv_pmos w=0.85u l=2u
xb3x16 x16 lb3 x16 vdd sg13_lv_pmos w=1.3u l=2u
xwx16 x16 vss cparasitic c={kwire*0.4f}
xpy16 y16 x15 hp16 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy16 y16 x14 hp16 vdd sg13_lv_pmos w=0.6u l=0.13u
xky16 y16 x14 hn16 vss sg13_lv_nmos w=0.575u l=0.13u
xwy16 y16 vss cparasitic c={kwire*1.5f}
xhp17 hp17 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn17 hn17 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp17 hp17 vss cparasitic c={kwire*0.5f}
xwhn17 hn17 vss cparasitic c={kwire*0.5f}
xnx17 x17 y16 hn17 vss sg13_lv_nmos w=0.8u l=0.13u
xfx17 x17 y15 hn17 vss sg13_lv_nmos w=0.3u l=0.13u
xkx17 x17 y15 hp17 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x17 x17 lb1 x17 vdd sg13_lv_pmos w=0.6u l=2u
xb2x17 x17 lb2 x17 vdd sg13_lv_pmos w=0.85u l=2u
xb3x17 x17 lb3 x17 vdd sg13_lv_pmos w=1.3u l=2u
xwx17 x17 vss cparasitic c={kwire*0.4f}
xpy17 y17 x16 hp17 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy17 y17 x15 hp17 vdd sg13_lv_pmos w=0.6u l=0.13u
xky17 y17 x15 hn17 vss sg13_lv_nmos w=0.575u l=0.13u
xwy17 y17 vss cparasitic c={kwire*1.5f}
xhp18 hp18 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn18 hn18 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp18 hp18 vss cparasitic c={kwire*0.5f}
xwhn18 hn18 vss cparasitic c={kwire*0.5f}
xnx18 x18 y17 hn18 vss sg13_lv_nmos w=0.8u l=0.13u
xfx18 x18 y16 hn18 vss sg13_lv_nmos w=0.3u l=0.13u
xkx18 x18 y16 hp18 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x18 x18 lb1 x18 vdd sg13_lv_pmos w=0.6u l=2u
xb2x18 x18 lb2 x18 vdd sg13_lv_pmos w=0.85u l=2u
xb3x18 x18 lb3 x18 vdd sg13_lv_pmos w=1.3u l=2u
xwx18 x18 vss cparasitic c={kwire*0.4f}
xpy18 y18 x17 hp18 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy18 y18 x16 hp18 vdd sg13_lv_pmos w=0.6u l=0.13u
xky18 y18 x16 hn18 vss sg13_lv_nmos w=0.575u l=0.13u
xwy18 y18 vss cparasitic c={kwire*1.5f}
xhp19 hp19 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn19 hn19 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp19 hp19 vss cparasitic c={kwire*0.5f}
xwhn19 hn19 vss cparasitic c={kwire*0.5f}
xnx19 x19 y18 hn19 vss sg13_lv_nmos w=0.8u l=0.13u
xfx19 x19 y17 hn19 vss sg13_lv_nmos w=0.3u l=0.13u
xkx19 x19 y17 hp19 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x19 x19 lb1 x19 vdd sg13_lv_pmos w=0.6u l=2u
xb2x19 x19 lb2 x19 vdd sg13_lv_pmos w=0.85u l=2u
xb3x19 x19 lb3 x19 vdd sg13_lv_pmos w=1.3u l=2u
xwx19 x19 vss cparasitic c={kwire*0.4f}
xpy19 y19 x18 hp19 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy19 y19 x17 hp19 vdd sg13_lv_pmos w=0.6u l=0.13u
xky19 y19 x17 hn19 vss sg13_lv_nmos w=0.575u l=0.13u
xwy19 y19 vss cparasitic c={kwire*1.5f}
xhp20 hp20 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn20 hn20 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp20 hp20 vss cparasitic c={kwire*0.5f}
xwhn20 hn20 vss cparasitic c={kwire*0.5f}
xnx20 x20 y19 hn20 vss sg13_lv_nmos w=0.8u l=0.13u
xfx20 x20 y18 hn20 vss sg13_lv_nmos w=0.3u l=0.13u
xkx20 x20 y18 hp20 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x20 x20 lb1 x20 vdd sg13_lv_pmos w=0.6u l=2u
xb2x20 x20 lb2 x20 vdd sg13_lv_pmos w=0.85u l=2u
xb3x20 x20 lb3 x20 vdd sg13_lv_pmos w=1.3u l=2u
xwx20 x20 vss cparasitic c={kwire*0.4f}
xpy20 y20 x19 hp20 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy20 y20 x18 hp20 vdd sg13_lv_pmos w=0.6u l=0.13u
xky20 y20 x18 hn20 vss sg13_lv_nmos w=0.575u l=0.13u
xwy20 y20 vss cparasitic c={kwire*1.5f}
xhp21 hp21 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn21 hn21 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp21 hp21 vss cparasitic c={kwire*0.5f}
xwhn21 hn21 vss cparasitic c={kwire*0.5f}
xnx21 x21 y20 hn21 vss sg13_lv_nmos w=0.8u l=0.13u
xfx21 x21 y19 hn21 vss sg13_lv_nmos w=0.3u l=0.13u
xkx21 x21 y19 hp21 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x21 x21 lb1 x21 vdd sg13_lv_pmos w=0.6u l=2u
xb2x21 x21 lb2 x21 vdd sg13_lv_pmos w=0.85u l=2u
xb3x21 x21 lb3 x21 vdd sg13_lv_pmos w=1.3u l=2u
xwx21 x21 vss cparasitic c={kwire*0.4f}
xpy21 y21 x20 hp21 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy21 y21 x19 hp21 vdd sg13_lv_pmos w=0.6u l=0.13u
xky21 y21 x19 hn21 vss sg13_lv_nmos w=0.575u l=0.13u
xwy21 y21 vss cparasitic c={kwire*1.5f}
xhp22 hp22 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn22 hn22 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp22 hp22 vss cparasitic c={kwire*0.5f}
xwhn22 hn22 vss cparasitic c={kwire*0.5f}
xnx22 x22 y21 hn22 vss sg13_lv_nmos w=0.8u l=0.13u
xfx22 x22 y20 hn22 vss sg13_lv_nmos w=0.3u l=0.13u
xkx22 x22 y20 hp22 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x22 x22 lb1 x22 vdd sg13_lv_pmos w=0.6u l=2u
xb2x22 x22 lb2 x22 vdd sg13_lv_pmos w=0.85u l=2u
xb3x22 x22 lb3 x22 vdd sg13_lv_pmos w=1.3u l=2u
xwx22 x22 vss cparasitic c={kwire*0.4f}
xpy22 y22 x21 hp22 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy22 y22 x20 hp22 vdd sg13_lv_pmos w=0.6u l=0.13u
xky22 y22 x20 hn22 vss sg13_lv_nmos w=0.575u l=0.13u
xwy22 y22 vss cparasitic c={kwire*1.5f}
xhp23 hp23 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn23 hn23 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp23 hp23 vss cparasitic c={kwire*0.5f}
xwhn23 hn23 vss cparasitic c={kwire*0.5f}
xnx23 x23 y22 hn23 vss sg13_lv_nmos w=0.8u l=0.13u
xfx23 x23 y21 hn23 vss sg13_lv_nmos w=0.3u l=0.13u
xkx23 x23 y21 hp23 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x23 x23 lb1 x23 vdd sg13_lv_pmos w=0.6u l=2u
xb2x23 x23 lb2 x23 vdd sg13_lv_pmos w=0.85u l=2u
xb3x23 x23 lb3 x23 vdd sg13_lv_pmos w=1.3u l=2u
xwx23 x23 vss cparasitic c={kwire*0.4f}
xpy23 y23 x22 hp23 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy23 y23 x21 hp23 vdd sg13_lv_pmos w=0.6u l=0.13u
xky23 y23 x21 hn23 vss sg13_lv_nmos w=0.575u l=0.13u
xwy23 y23 vss cparasitic c={kwire*1.5f}
xhp24 hp24 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn24 hn24 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp24 hp24 vss cparasitic c={kwire*0.5f}
xwhn24 hn24 vss cparasitic c={kwire*0.5f}
xnx24 x24 y23 hn24 vss sg13_lv_nmos w=0.8u l=0.13u
xfx24 x24 y22 hn24 vss sg13_lv_nmos w=0.3u l=0.13u
xkx24 x24 y22 hp24 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x24 x24 lb1 x24 vdd sg13_lv_pmos w=0.6u l=2u
xb2x24 x24 lb2 x24 vdd sg13_lv_pmos w=0.85u l=2u
xb3x24 x24 lb3 x24 vdd sg13_lv_pmos w=1.3u l=2u
xwx24 x24 vss cparasitic c={kwire*0.4f}
xpy24 y24 x23 hp24 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy24 y24 x22 hp24 vdd sg13_lv_pmos w=0.6u l=0.13u
xky24 y24 x22 hn24 vss sg13_lv_nmos w=0.575u l=0.13u
xwy24 y24 vss cparasitic c={kwire*1.5f}
xhp25 hp25 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn25 hn25 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp25 hp25 vss cparasitic c={kwire*0.5f}
xwhn25 hn25 vss cparasitic c={kwire*0.5f}
xnx25 x25 y24 hn25 vss sg13_lv_nmos w=0.8u l=0.13u
xfx25 x25 y23 hn25 vss sg13_lv_nmos w=0.3u l=0.13u
xkx25 x25 y23 hp25 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x25 x25 lb1 x25 vdd sg13_lv_pmos w=0.6u l=2u
xb2x25 x25 lb2 x25 vdd sg13_lv_pmos w=0.85u l=2u
xb3x25 x25 lb3 x25 vdd sg13_lv_pmos w=1.3u l=2u
xwx25 x25 vss cparasitic c={kwire*0.4f}
xpy25 y25 x24 hp25 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy25 y25 x23 hp25 vdd sg13_lv_pmos w=0.6u l=0.13u
xky25 y25 x23 hn25 vss sg13_lv_nmos w=0.575u l=0.13u
xwy25 y25 vss cparasitic c={kwire*1.5f}
xhp26 hp26 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn26 hn26 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp26 hp26 vss cparasitic c={kwire*0.5f}
xwhn26 hn26 vss cparasitic c={kwire*0.5f}
xnx26 x26 y25 hn26 vss sg13_lv_nmos w=0.8u l=0.13u
xfx26 x26 y24 hn26 vss sg13_lv_nmos w=0.3u l=0.13u
xkx26 x26 y24 hp26 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x26 x26 lb1 x26 vdd sg13_lv_pmos w=0.6u l=2u
xb2x26 x26 lb2 x26 vdd sg13_lv_pmos w=0.85u l=2u
xb3x26 x26 lb3 x26 vdd sg13_lv_pmos w=1.3u l=2u
xwx26 x26 vss cparasitic c={kwire*0.4f}
xpy26 y26 x25 hp26 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy26 y26 x24 hp26 vdd sg13_lv_pmos w=0.6u l=0.13u
xky26 y26 x24 hn26 vss sg13_lv_nmos w=0.575u l=0.13u
xwy26 y26 vss cparasitic c={kwire*1.5f}
xhp27 hp27 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn27 hn27 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp27 hp27 vss cparasitic c={kwire*0.5f}
xwhn27 hn27 vss cparasitic c={kwire*0.5f}
xnx27 x27 y26 hn27 vss sg13_lv_nmos w=0.8u l=0.13u
xfx27 x27 y25 hn27 vss sg13_lv_nmos w=0.3u l=0.13u
xkx27 x27 y25 hp27 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x27 x27 lb1 x27 vdd sg13_lv_pmos w=0.6u l=2u
xb2x27 x27 lb2 x27 vdd sg13_lv_pmos w=0.85u l=2u
xb3x27 x27 lb3 x27 vdd sg13_lv_pmos w=1.3u l=2u
xwx27 x27 vss cparasitic c={kwire*0.4f}
xpy27 y27 x26 hp27 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy27 y27 x25 hp27 vdd sg13_lv_pmos w=0.6u l=0.13u
xky27 y27 x25 hn27 vss sg13_lv_nmos w=0.575u l=0.13u
xwy27 y27 vss cparasitic c={kwire*1.5f}
xhp28 hp28 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn28 hn28 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp28 hp28 vss cparasitic c={kwire*0.5f}
xwhn28 hn28 vss cparasitic c={kwire*0.5f}
xnx28 x28 y27 hn28 vss sg13_lv_nmos w=0.8u l=0.13u
xfx28 x28 y26 hn28 vss sg13_lv_nmos w=0.3u l=0.13u
xkx28 x28 y26 hp28 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x28 x28 lb1 x28 vdd sg13_lv_pmos w=0.6u l=2u
xb2x28 x28 lb2 x28 vdd sg13_lv_pmos w=0.85u l=2u
xb3x28 x28 lb3 x28 vdd sg13_lv_pmos w=1.3u l=2u
xwx28 x28 vss cparasitic c={kwire*0.4f}
xpy28 y28 x27 hp28 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy28 y28 x26 hp28 vdd sg13_lv_pmos w=0.6u l=0.13u
xky28 y28 x26 hn28 vss sg13_lv_nmos w=0.575u l=0.13u
xwy28 y28 vss cparasitic c={kwire*1.5f}
xhp29 hp29 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn29 hn29 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp29 hp29 vss cparasitic c={kwire*0.5f}
xwhn29 hn29 vss cparasitic c={kwire*0.5f}
xnx29 x29 y28 hn29 vss sg13_lv_nmos w=0.8u l=0.13u
xfx29 x29 y27 hn29 vss sg13_lv_nmos w=0.3u l=0.13u
xkx29 x29 y27 hp29 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x29 x29 lb1 x29 vdd sg13_lv_pmos w=0.6u l=2u
xb2x29 x29 lb2 x29 vdd sg13_lv_pmos w=0.85u l=2u
xb3x29 x29 lb3 x29 vdd sg13_lv_pmos w=1.3u l=2u
xwx29 x29 vss cparasitic c={kwire*0.4f}
xpy29 y29 x28 hp29 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy29 y29 x27 hp29 vdd sg13_lv_pmos w=0.6u l=0.13u
xky29 y29 x27 hn29 vss sg13_lv_nmos w=0.575u l=0.13u
xwy29 y29 vss cparasitic c={kwire*1.5f}
xhp30 hp30 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn30 hn30 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp30 hp30 vss cparasitic c={kwire*0.5f}
xwhn30 hn30 vss cparasitic c={kwire*0.5f}
xnx30 x30 y29 hn30 vss sg13_lv_nmos w=0.8u l=0.13u
xfx30 x30 y28 hn30 vss sg13_lv_nmos w=0.3u l=0.13u
xkx30 x30 y28 hp30 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x30 x30 lb1 x30 vdd sg13_lv_pmos w=0.6u l=2u
xb2x30 x30 lb2 x30 vdd sg13_lv_pmos w=0.85u l=2u
xb3x30 x30 lb3 x30 vdd sg13_lv_pmos w=1.3u l=2u
xwx30 x30 vss cparasitic c={kwire*0.4f}
xpy30 y30 x29 hp30 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy30 y30 x28 hp30 vdd sg13_lv_pmos w=0.6u l=0.13u
xky30 y30 x28 hn30 vss sg13_lv_nmos w=0.575u l=0.13u
xwy30 y30 vss cparasitic c={kwire*1.5f}
xhp31 hp31 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn31 hn31 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp31 hp31 vss cparasitic c={kwire*0.5f}
xwhn31 hn31 vss cparasitic c={kwire*0.5f}
xnx31 x31 y30 hn31 vss sg13_lv_nmos w=0.8u l=0.13u
xfx31 x31 y29 hn31 vss sg13_lv_nmos w=0.3u l=0.13u
xkx31 x31 y29 hp31 vdd sg13_lv_pmos w=1.15u l=0.13u
xb1x31 x31 lb1 x31 vdd sg13_lv_pmos w=0.6u l=2u
xb2x31 x31 lb2 x31 vdd sg13_lv_pmos w=0.85u l=2u
xb3x31 x31 lb3 x31 vdd sg13_lv_pmos w=1.3u l=2u
xwx31 x31 vss cparasitic c={kwire*0.4f}
xpy31 y31 x30 hp31 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy31 y31 x29 hp31 vdd sg13_lv_pmos w=0.6u l=0.13u
xky31 y31 x29 hn31 vss sg13_lv_nmos w=0.575u l=0.13u
xwy31 y31 vss cparasitic c={kwire*1.5f}
xhp32 hp32 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u
xhn32 hn32 vbn vss vss sg13_lv_nmos w=12u l=0.13u
xwhp32 hp32 vss cparasitic c={kwire*0.5f}
xwhn32 hn32 vss cparasitic c={kwire*0.5f}
xpy32 y32 x31 hp32 vdd sg13_lv_pmos w=1.6u l=0.13u
xfy32 y32 x30 hp32 vdd sg13_lv_pmos w=0.6u l=0.13u
xky32 y32 x30 hn32 vss sg13_lv_nmos w=0.575u l=0.13u
xwy32 y32 vss cparasitic c={kwire*1.5f}

* gates that the missing stages 32 to 34 would hang on y31 and y32
xd31 vss y31 vss vss sg13_lv_nmos w=1.1u l=0.13u $ main and feed-forward nmos of x32 and x33
xe31 vdd y31 vdd vdd sg13_lv_pmos w=1.15u l=0.13u $ skew pmos of x33
xd32 vss y32 vss vss sg13_lv_nmos w=1.1u l=0.13u $ as y31
xe32 vdd y32 vdd vdd sg13_lv_pmos w=1.15u l=0.13u $ as y31

* select lines across the selectors
xwrow0 row0 vss cparasitic c={kwire*4f}
xwrow1 row1 vss cparasitic c={kwire*4f}
xwrow2 row2 vss cparasitic c={kwire*4f}
xwrow3 row3 vss cparasitic c={kwire*4f}
xwcol0 col0 vss cparasitic c={kwire*4f}
xwcol1 col1 vss cparasitic c={kwire*4f}
xwcol2 col2 vss cparasitic c={kwire*4f}
xwcol3 col3 vss cparasitic c={kwire*4f}
xwpar par vss cparasitic c={kwire*4f}
xwnpar npar vss cparasitic c={kwire*4f}

* odd taps, row at the top
* The select devices sit above the tap device, so a path that is not selected is cut next to ne or no
* and never shares charge with it, whatever the other taps do. The odd stack gets an always-on device
* and an always-off one where the even stack has its two parity devices, so that both parities see the
* same stack; a mismatch here would make the tap spacing alternate between even and odd selg.
xso no vdd noa vss sg13_lv_nmos w=4u l=0.13u $ as xsa, always on
xsx no vss nox vss sg13_lv_nmos w=4u l=0.13u $ as xsb, always off
xro0 noa row0 ro0 vss sg13_lv_nmos w=3u l=0.13u
xro1 noa row1 ro1 vss sg13_lv_nmos w=3u l=0.13u
xro2 noa row2 ro2 vss sg13_lv_nmos w=3u l=0.13u
xro3 noa row3 ro3 vss sg13_lv_nmos w=3u l=0.13u
xco0 ro0 col0 to0 vss sg13_lv_nmos w=3u l=0.13u $ three in series with row and tap
xto0 to0 y1 vss vss sg13_lv_nmos w=3u l=0.13u $ larger slows the chain, smaller the selector
xco1 ro0 col1 to1 vss sg13_lv_nmos w=3u l=0.13u
xto1 to1 y3 vss vss sg13_lv_nmos w=3u l=0.13u
xco2 ro0 col2 to2 vss sg13_lv_nmos w=3u l=0.13u
xto2 to2 y5 vss vss sg13_lv_nmos w=3u l=0.13u
xco3 ro0 col3 to3 vss sg13_lv_nmos w=3u l=0.13u
xto3 to3 y7 vss vss sg13_lv_nmos w=3u l=0.13u
xco4 ro1 col0 to4 vss sg13_lv_nmos w=3u l=0.13u
xto4 to4 y9 vss vss sg13_lv_nmos w=3u l=0.13u
xco5 ro1 col1 to5 vss sg13_lv_nmos w=3u l=0.13u
xto5 to5 y11 vss vss sg13_lv_nmos w=3u l=0.13u
xco6 ro1 col2 to6 vss sg13_lv_nmos w=3u l=0.13u
xto6 to6 y13 vss vss sg13_lv_nmos w=3u l=0.13u
xco7 ro1 col3 to7 vss sg13_lv_nmos w=3u l=0.13u
xto7 to7 y15 vss vss sg13_lv_nmos w=3u l=0.13u
xco8 ro2 col0 to8 vss sg13_lv_nmos w=3u l=0.13u
xto8 to8 y17 vss vss sg13_lv_nmos w=3u l=0.13u
xco9 ro2 col1 to9 vss sg13_lv_nmos w=3u l=0.13u
xto9 to9 y19 vss vss sg13_lv_nmos w=3u l=0.13u
xco10 ro2 col2 to10 vss sg13_lv_nmos w=3u l=0.13u
xto10 to10 y21 vss vss sg13_lv_nmos w=3u l=0.13u
xco11 ro2 col3 to11 vss sg13_lv_nmos w=3u l=0.13u
xto11 to11 y23 vss vss sg13_lv_nmos w=3u l=0.13u
xco12 ro3 col0 to12 vss sg13_lv_nmos w=3u l=0.13u
xto12 to12 y25 vss vss sg13_lv_nmos w=3u l=0.13u
xco13 ro3 col1 to13 vss sg13_lv_nmos w=3u l=0.13u
xto13 to13 y27 vss vss sg13_lv_nmos w=3u l=0.13u
xco14 ro3 col2 to14 vss sg13_lv_nmos w=3u l=0.13u
xto14 to14 y29 vss vss sg13_lv_nmos w=3u l=0.13u
xco15 ro3 col3 to15 vss sg13_lv_nmos w=3u l=0.13u
xto15 to15 y31 vss vss sg13_lv_nmos w=3u l=0.13u

* even taps, through na at even selg (tap 2k at selg 2k) and nb at odd selg (tap 2k at selg 2k-1)
xsa ne npar na vss sg13_lv_nmos w=4u l=0.13u $ four in series, a little wider
xsb ne par nb vss sg13_lv_nmos w=4u l=0.13u $ as xsa
xra0 na row0 ra0 vss sg13_lv_nmos w=3u l=0.13u
xrb0 nb row0 rb0 vss sg13_lv_nmos w=3u l=0.13u
xra1 na row1 ra1 vss sg13_lv_nmos w=3u l=0.13u
xrb1 nb row1 rb1 vss sg13_lv_nmos w=3u l=0.13u
xra2 na row2 ra2 vss sg13_lv_nmos w=3u l=0.13u
xrb2 nb row2 rb2 vss sg13_lv_nmos w=3u l=0.13u
xra3 na row3 ra3 vss sg13_lv_nmos w=3u l=0.13u
xrb3 nb row3 rb3 vss sg13_lv_nmos w=3u l=0.13u
xca0 ra0 col0 te0 vss sg13_lv_nmos w=3u l=0.13u
xte0 te0 y0 vss vss sg13_lv_nmos w=3u l=0.13u
xca1 ra0 col1 te1 vss sg13_lv_nmos w=3u l=0.13u
xcb1 rb0 col0 te1 vss sg13_lv_nmos w=3u l=0.13u
xte1 te1 y2 vss vss sg13_lv_nmos w=3u l=0.13u
xca2 ra0 col2 te2 vss sg13_lv_nmos w=3u l=0.13u
xcb2 rb0 col1 te2 vss sg13_lv_nmos w=3u l=0.13u
xte2 te2 y4 vss vss sg13_lv_nmos w=3u l=0.13u
xca3 ra0 col3 te3 vss sg13_lv_nmos w=3u l=0.13u
xcb3 rb0 col2 te3 vss sg13_lv_nmos w=3u l=0.13u
xte3 te3 y6 vss vss sg13_lv_nmos w=3u l=0.13u
xca4 ra1 col0 te4 vss sg13_lv_nmos w=3u l=0.13u
xcb4 rb0 col3 te4 vss sg13_lv_nmos w=3u l=0.13u
xte4 te4 y8 vss vss sg13_lv_nmos w=3u l=0.13u
xca5 ra1 col1 te5 vss sg13_lv_nmos w=3u l=0.13u
xcb5 rb1 col0 te5 vss sg13_lv_nmos w=3u l=0.13u
xte5 te5 y10 vss vss sg13_lv_nmos w=3u l=0.13u
xca6 ra1 col2 te6 vss sg13_lv_nmos w=3u l=0.13u
xcb6 rb1 col1 te6 vss sg13_lv_nmos w=3u l=0.13u
xte6 te6 y12 vss vss sg13_lv_nmos w=3u l=0.13u
xca7 ra1 col3 te7 vss sg13_lv_nmos w=3u l=0.13u
xcb7 rb1 col2 te7 vss sg13_lv_nmos w=3u l=0.13u
xte7 te7 y14 vss vss sg13_lv_nmos w=3u l=0.13u
xca8 ra2 col0 te8 vss sg13_lv_nmos w=3u l=0.13u
xcb8 rb1 col3 te8 vss sg13_lv_nmos w=3u l=0.13u
xte8 te8 y16 vss vss sg13_lv_nmos w=3u l=0.13u
xca9 ra2 col1 te9 vss sg13_lv_nmos w=3u l=0.13u
xcb9 rb2 col0 te9 vss sg13_lv_nmos w=3u l=0.13u
xte9 te9 y18 vss vss sg13_lv_nmos w=3u l=0.13u
xca10 ra2 col2 te10 vss sg13_lv_nmos w=3u l=0.13u
xcb10 rb2 col1 te10 vss sg13_lv_nmos w=3u l=0.13u
xte10 te10 y20 vss vss sg13_lv_nmos w=3u l=0.13u
xca11 ra2 col3 te11 vss sg13_lv_nmos w=3u l=0.13u
xcb11 rb2 col2 te11 vss sg13_lv_nmos w=3u l=0.13u
xte11 te11 y22 vss vss sg13_lv_nmos w=3u l=0.13u
xca12 ra3 col0 te12 vss sg13_lv_nmos w=3u l=0.13u
xcb12 rb2 col3 te12 vss sg13_lv_nmos w=3u l=0.13u
xte12 te12 y24 vss vss sg13_lv_nmos w=3u l=0.13u
xca13 ra3 col1 te13 vss sg13_lv_nmos w=3u l=0.13u
xcb13 rb3 col0 te13 vss sg13_lv_nmos w=3u l=0.13u
xte13 te13 y26 vss vss sg13_lv_nmos w=3u l=0.13u
xca14 ra3 col2 te14 vss sg13_lv_nmos w=3u l=0.13u
xcb14 rb3 col1 te14 vss sg13_lv_nmos w=3u l=0.13u
xte14 te14 y28 vss vss sg13_lv_nmos w=3u l=0.13u
xca15 ra3 col3 te15 vss sg13_lv_nmos w=3u l=0.13u
xcb15 rb3 col2 te15 vss sg13_lv_nmos w=3u l=0.13u
xte15 te15 y30 vss vss sg13_lv_nmos w=3u l=0.13u
xcb16 rb3 col3 te16 vss sg13_lv_nmos w=3u l=0.13u
xte16 te16 y32 vss vss sg13_lv_nmos w=3u l=0.13u

* precharge and drivers
* ne and no are precharged only in the recovery phase, so nothing fights a tap on its way up. The
* precharge wins over a tap that is still high, which ends the output pulse early; the chain carries
* the pulse on, so line 2 does not need b to stay high. The window clamp holds e and o low while the
* latches are open, so a code change never reaches the interpolator.
xpune ne rec vdd vdd sg13_lv_pmos w=4.5u l=0.13u $ wins over the 4-high stack at every corner
xkpne ne vss vdd vdd sg13_lv_pmos w=0.15u l=1u $ keeper for a long evaluation, a few uA
xwne ne vss cparasitic c={kwire*3f}
xdnep e ne vdd vdd sg13_lv_pmos w=4u l=0.13u $ timed rise of e into 16 unit gates
xdnen e ne vss vss sg13_lv_nmos w=1.5u l=0.13u $ threshold above mid-rail, fall still fast
xcne e win vss vss sg13_lv_nmos w=1u l=0.13u $ window clamp
xpuno no rec vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xkpno no vss vdd vdd sg13_lv_pmos w=0.15u l=1u
xwno no vss cparasitic c={kwire*3f}
xdnop o no vdd vdd sg13_lv_pmos w=4u l=0.13u
xdnon o no vss vss sg13_lv_nmos w=1.5u l=0.13u
xcno o win vss vss sg13_lv_nmos w=1u l=0.13u

.ends

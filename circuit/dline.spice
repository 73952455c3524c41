* dline: one delay line, tap chain and selectors, interpolator and code latches

.subckt dline in ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps vbp vbn out
+ band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps vdd vss

xcoarse in out band1 band0 selg4 selg3 selg2 selg1 selg0 nselg4 nselg3 nselg2 nselg1 nselg0 win e o lb1 lb2 lb3 rec vdd vss coarse
xinterp rec e o z3 z2 z1 z0 ze nz3 nz2 nz1 nz0 nze lb1 lb2 lb3 out vdd vss interp
xreg rec out ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps
+ band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps
+ nselg4 nselg3 nselg2 nselg1 nselg0 win z3 z2 z1 z0 ze nz3 nz2 nz1 nz0 nze vdd vss codereg

* selector outputs to the interpolator and the window gate
xwe e vss cparasitic c={kwire*4f}
xwo o vss cparasitic c={kwire*4f}
xwin win vss cparasitic c={kwire*3f}

* code bus from the latches to the decoders
xwband1 band1 vss cparasitic c={kwire*3f}
xwband0 band0 vss cparasitic c={kwire*3f}
xwselg4 selg4 vss cparasitic c={kwire*3f}
xwselg3 selg3 vss cparasitic c={kwire*3f}
xwselg2 selg2 vss cparasitic c={kwire*3f}
xwselg1 selg1 vss cparasitic c={kwire*3f}
xwselg0 selg0 vss cparasitic c={kwire*3f}
xwnselg4 nselg4 vss cparasitic c={kwire*3f}
xwnselg3 nselg3 vss cparasitic c={kwire*3f}
xwnselg2 nselg2 vss cparasitic c={kwire*3f}
xwnselg1 nselg1 vss cparasitic c={kwire*3f}
xwnselg0 nselg0 vss cparasitic c={kwire*3f}
xwz3 z3 vss cparasitic c={kwire*3f}
xwz2 z2 vss cparasitic c={kwire*3f}
xwz1 z1 vss cparasitic c={kwire*3f}
xwz0 z0 vss cparasitic c={kwire*3f}
xwze ze vss cparasitic c={kwire*3f}
xwnz3 nz3 vss cparasitic c={kwire*3f}
xwnz2 nz2 vss cparasitic c={kwire*3f}
xwnz1 nz1 vss cparasitic c={kwire*3f}
xwnz0 nz0 vss cparasitic c={kwire*3f}
xwnze nze vss cparasitic c={kwire*3f}

.ends

* dline: one delay line, tap chain and selectors, interpolator and decoded select latches

.subckt dline in ld rst_n d_band1 d_band0 d_row0 d_row1 d_row2 d_row3 d_col0 d_col1 d_col2 d_col3 d_par d_z3 d_z2 d_z1 d_z0
+ d_eps vbp vbn out band1 band0 row0 row1 row2 row3 col0 col1 col2 col3 par z3 z2 z1 z0 eps vdd vss

xcoarse in out band1 band0 row0 row1 row2 row3 col0 col1 col2 col3 par npar win e o lb1 lb2 lb3 rec vdd vss vbp vbn coarse
xinterp rec e o z3 z2 z1 z0 ze nz3 nz2 nz1 nz0 nze lb1 lb2 lb3 out vdd vss interp
xreg rec out in ld rst_n d_band1 d_band0 d_row0 d_row1 d_row2 d_row3 d_col0 d_col1 d_col2 d_col3 d_par d_z3 d_z2 d_z1 d_z0
+ d_eps band1 band0 row0 row1 row2 row3 col0 col1 col2 col3 par npar z3 z2 z1 z0 eps win ze nz3 nz2 nz1 nz0 nze
+ vdd vss codereg

* selector outputs to the interpolator and the window gate
xwe e vss cparasitic c={kwire*4f}
xwo o vss cparasitic c={kwire*4f}
xwin win vss cparasitic c={kwire*3f}

* latch outputs to the band gates and the interpolator
xwband1 band1 vss cparasitic c={kwire*3f}
xwband0 band0 vss cparasitic c={kwire*3f}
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

* lavmul oscillator: refmux, srflop, two delay lines, matching gate, output buffer, bias

.subckt osc ckref sel_ref rst_n ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps a b j ckout vdd vss
xbias vbp vbn vdd vss ibias
xmux ckref j sel_ref s vdd vss refmux
xflop s b rst_n a vdd vss srflop

* selects decoded ahead of the registers, so that the latches hand the lines settled select lines
xdec d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_row0 d_row1 d_row2 d_row3
+ d_col0 d_col1 d_col2 d_col3 d_par d_z3 d_z2 d_z1 d_z0 vdd vss codedec

* first line takes the decoded code, the second copies the first every cycle
xline1 a ld rst_n d_band1 d_band0 d_row0 d_row1 d_row2 d_row3 d_col0 d_col1 d_col2 d_col3 d_par d_z3 d_z2 d_z1 d_z0 d_eps
+ vbp vbn b band1 band0 row0 row1 row2 row3 col0 col1 col2 col3 par z3 z2 z1 z0 eps vdd vss dline
xgate b bg vdd vss gate
xline2 bg vdd vdd band1 band0 row0 row1 row2 row3 col0 col1 col2 col3 par z3 z2 z1 z0 eps vbp vbn j
+ copy_band1 copy_band0 copy_row0 copy_row1 copy_row2 copy_row3 copy_col0 copy_col1 copy_col2 copy_col3 copy_par
+ copy_z3 copy_z2 copy_z1 copy_z0 copy_eps vdd vss dline
xout a ckout vdd vss clkbuf

* estimated wire loads between blocks
xwa a vss cparasitic c={kwire*8f}
xwb b vss cparasitic c={kwire*6f}
xwbg bg vss cparasitic c={kwire*3f}
xwj j vss cparasitic c={kwire*6f}
xws s vss cparasitic c={kwire*2f}
xwdec1 d_row0 vss cparasitic c={kwire*3f}
xwdec2 d_row1 vss cparasitic c={kwire*3f}
xwdec3 d_row2 vss cparasitic c={kwire*3f}
xwdec4 d_row3 vss cparasitic c={kwire*3f}
xwdec5 d_col0 vss cparasitic c={kwire*3f}
xwdec6 d_col1 vss cparasitic c={kwire*3f}
xwdec7 d_col2 vss cparasitic c={kwire*3f}
xwdec8 d_col3 vss cparasitic c={kwire*3f}
xwdec9 d_par vss cparasitic c={kwire*3f}
xwdec10 d_z3 vss cparasitic c={kwire*3f}
xwdec11 d_z2 vss cparasitic c={kwire*3f}
xwdec12 d_z1 vss cparasitic c={kwire*3f}
xwdec13 d_z0 vss cparasitic c={kwire*3f}
xwcode1 band1 vss cparasitic c={kwire*4f}
xwcode2 band0 vss cparasitic c={kwire*4f}
xwcode3 row0 vss cparasitic c={kwire*4f}
xwcode4 row1 vss cparasitic c={kwire*4f}
xwcode5 row2 vss cparasitic c={kwire*4f}
xwcode6 row3 vss cparasitic c={kwire*4f}
xwcode7 col0 vss cparasitic c={kwire*4f}
xwcode8 col1 vss cparasitic c={kwire*4f}
xwcode9 col2 vss cparasitic c={kwire*4f}
xwcode10 col3 vss cparasitic c={kwire*4f}
xwcode11 par vss cparasitic c={kwire*4f}
xwcode12 z3 vss cparasitic c={kwire*4f}
xwcode13 z2 vss cparasitic c={kwire*4f}
xwcode14 z1 vss cparasitic c={kwire*4f}
xwcode15 z0 vss cparasitic c={kwire*4f}
xwcode16 eps vss cparasitic c={kwire*4f}
xwbias1 vbp vss cparasitic c={kwire*10f}
xwbias2 vbn vss cparasitic c={kwire*10f}
.ends osc

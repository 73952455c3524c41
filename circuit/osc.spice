* lavmul oscillator: refmux, srflop, two delay lines, matching gate, output buffer, bias

.subckt osc ckref sel_ref rst_n ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps a b j ckout vdd vss
xbias vbp vbn vdd vss ibias
xmux ckref j sel_ref s vdd vss refmux
xflop s b rst_n a vdd vss srflop

* first line takes the controller's code, the second copies the first every cycle
xline1 a ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps vbp vbn b
+ band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps vdd vss dline
xgate b bg vdd vss gate
xline2 bg vdd band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps vbp vbn j
+ copy_band1 copy_band0 copy_selg4 copy_selg3 copy_selg2 copy_selg1 copy_selg0 copy_seln3 copy_seln2 copy_seln1 copy_seln0 copy_eps vdd vss dline
xout a ckout vdd vss clkbuf

* estimated wire loads between blocks
xwa a vss cparasitic c={kwire*8f}
xwb b vss cparasitic c={kwire*6f}
xwbg bg vss cparasitic c={kwire*3f}
xwj j vss cparasitic c={kwire*6f}
xws s vss cparasitic c={kwire*2f}
xwcode1 band1 vss cparasitic c={kwire*4f}
xwcode2 band0 vss cparasitic c={kwire*4f}
xwcode3 selg4 vss cparasitic c={kwire*4f}
xwcode4 selg3 vss cparasitic c={kwire*4f}
xwcode5 selg2 vss cparasitic c={kwire*4f}
xwcode6 selg1 vss cparasitic c={kwire*4f}
xwcode7 selg0 vss cparasitic c={kwire*4f}
xwcode8 seln3 vss cparasitic c={kwire*4f}
xwcode9 seln2 vss cparasitic c={kwire*4f}
xwcode10 seln1 vss cparasitic c={kwire*4f}
xwcode11 seln0 vss cparasitic c={kwire*4f}
xwcode12 eps vss cparasitic c={kwire*4f}
xwbias1 vbp vss cparasitic c={kwire*10f}
xwbias2 vbn vss cparasitic c={kwire*10f}
.ends osc

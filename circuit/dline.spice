* dline: one delay line, coarse taps and interpolator with its own code register

.subckt dline in ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps vbp vbn out
+ band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps vdd vss

xcoarse in band1 band0 selg4 selg3 selg2 selg1 selg0 vbp vbn e o vdd vss coarse
xinterp e o selg0 seln3 seln2 seln1 seln0 eps out vdd vss interp

* The register is clocked by the line output, so it loads just after the rising edge has left the
* interpolator and the new code acts from the next rising edge.
xreg out ld d_band1 d_band0 d_selg4 d_selg3 d_selg2 d_selg1 d_selg0 d_seln3 d_seln2 d_seln1 d_seln0 d_eps
+ band1 band0 selg4 selg3 selg2 selg1 selg0 seln3 seln2 seln1 seln0 eps vdd vss codereg

* selector outputs, equal wires
xwe e vss cparasitic c={kwire*3f}
xwo o vss cparasitic c={kwire*3f}

* code bus inside the line
xwband1 band1 vss cparasitic c={kwire*3f}
xwband0 band0 vss cparasitic c={kwire*3f}
xwselg4 selg4 vss cparasitic c={kwire*3f}
xwselg3 selg3 vss cparasitic c={kwire*3f}
xwselg2 selg2 vss cparasitic c={kwire*3f}
xwselg1 selg1 vss cparasitic c={kwire*3f}
xwselg0 selg0 vss cparasitic c={kwire*4f}
xwseln3 seln3 vss cparasitic c={kwire*3f}
xwseln2 seln2 vss cparasitic c={kwire*3f}
xwseln1 seln1 vss cparasitic c={kwire*3f}
xwseln0 seln0 vss cparasitic c={kwire*3f}
xweps eps vss cparasitic c={kwire*3f}
xwclk out vss cparasitic c={kwire*3f}

.ends

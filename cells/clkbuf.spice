* clkbuf: output clock driver into 100 fF

.subckt clkbuf a ckout vdd vss
xmp1 c1 a vdd vdd sg13_lv_pmos w=1u l=0.13u $ small load on a
xmn1 c1 a vss vss sg13_lv_nmos w=0.6u l=0.13u $ small load on a
xmp2 c2 c1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ taper of about three
xmn2 c2 c1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 $ taper of about three
xmp3 c3 c2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 $ taper of about three, wide for equal delays
xmn3 c3 c2 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=4 $ taper of about three
xmpo ckout c3 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=8 $ 100 fF load, wide enough for equal edges
xmno ckout c3 vss vss sg13_lv_nmos w=14u l=0.13u ng=8 $ 100 fF load
xcw1 c3 vss cparasitic c={kwire*2f}
xcw2 ckout vss cparasitic c={kwire*4f}
.ends clkbuf

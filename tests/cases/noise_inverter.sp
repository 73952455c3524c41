* noise current of one inverter output held at half supply, integrated from 1 kHz to 10 GHz
* Run with the corner header of tt_1p20V_25C included after this line; the kit models come from it.
vdd vdd 0 1.2
vin in 0 0
vac acin 0 dc 0 ac 1
racin acin 0 1k
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn out in 0 0 sg13_lv_nmos w=0.5u l=0.13u
vsense out 0 0.6
hsense isense 0 vsense 1
.control
set num_threads=1
noise v(isense) vac dec 1 1k 10g 1
setplot noise2
print all
.endc
.end

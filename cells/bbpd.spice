* bbpd: bang-bang phase comparator of the mth J edge against the reference edge

.subckt bbpd_inv a y vdd vss wn=0.5u wp=0.8u l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xn y a vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
.ends

.subckt bbpd_nand2 a b y vdd vss wn=0.74u wp=0.8u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ set per instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u $ set per instance
xna y a nm vss sg13_lv_nmos w={wn} l=0.13u $ set per instance, two in series
xnb nm b vss vss sg13_lv_nmos w={wn} l=0.13u $ set per instance, two in series
.ends

.subckt bbpd_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holding only, light load on the flag
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holding only, light load on the flag
xpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holding only, light load on the flag
xna y a n1 vss sg13_lv_nmos w=0.5u l=0.13u $ three in series, holding only
xnb n1 b n2 vss sg13_lv_nmos w=0.5u l=0.13u $ three in series, holding only
xnc n2 c vss vss sg13_lv_nmos w=0.5u l=0.13u $ three in series, holding only
.ends

* static latch, open while ck is low
* q is the storage node. The keeper is clocked off while the latch is open, so the pass gate never fights it.
.subckt bbpd_latch d ck ckb q q_n vdd vss wn=0.3u wp=0.42u pn=0.3u pp=0.42u
xpt d ck q vdd sg13_lv_pmos w={pp} l=0.13u $ pass gate, set per instance
xnt d ckb q vss sg13_lv_nmos w={pn} l=0.13u $ pass gate, set per instance
xpi q_n q vdd vdd sg13_lv_pmos w={wp} l=0.13u $ forward inverter, set per instance
xni q_n q vss vss sg13_lv_nmos w={wn} l=0.13u $ forward inverter, set per instance
xpf1 pf q_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, weak
xpf2 q ckb pf vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, weak
xnf2 q ck nf vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, weak
xnf1 nf q_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, weak
.ends

* the same latch with a clear, for arming
* rst_n = 0 forces q_n high, so the keeper pulls q low whenever the latch is shut.
.subckt bbpd_arm d ck ckb rst_n q vdd vss
xpt d ck q vdd sg13_lv_pmos w=0.42u l=0.13u $ pass gate
xnt d ckb q vss sg13_lv_nmos w=0.3u l=0.13u $ pass gate
xfwd q rst_n q_n vdd vss bbpd_nand2 wn=0.5u wp=0.42u $ level only
xpf1 pf q_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, weak
xpf2 q ckb pf vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, weak
xnf2 q ck nf vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, weak
xnf1 nf q_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, weak
.ends

* rising-edge flop from two latches, q follows d
.subckt bbpd_flop d ck ckb q q_n vdd vss
xmaster d ck ckb master master_n vdd vss bbpd_latch wn=0.5u wp=0.74u pn=0.74u pp=1.12u $ short setup
xslave master_n ckb ck q_n q vdd vss bbpd_latch wn=0.74u wp=1.12u pn=0.74u pp=1.12u $ q is the cell output
.ends

* held flag, set by set_n and cleared by clear_n or rst_n
.subckt bbpd_flag set_n clear_n rst_n flag flag_n vdd vss
xset set_n flag_n flag vdd vss bbpd_nand2 wn=0.74u wp=2.4u $ fast rise into the arbiter
xhold flag clear_n rst_n flag_n vdd vss bbpd_nand3
.ends

.subckt bbpd ckref j a sel_ref clr rst_n early overrun clk_ctl vdd vss

* pin receivers
* ckref and j must see the same gates, so that both pins load their drivers equally.
xjinv j j_n vdd vss bbpd_inv $ same as xrinv
xrinv ckref ckref_n vdd vss bbpd_inv $ same as xjinv
xrdly ckref_n ckref_d vdd vss bbpd_inv $ clears the reference flag, loose timing
xclrinv clr clr_n vdd vss bbpd_inv wn=0.3u wp=0.42u $ clear timing is loose

* arm: sel_ref sampled while j is low
* The (m-1)th J edge rises about 100 ps ahead of sel_ref, and the latch closes on that edge, so it stays unarmed.
xarm sel_ref j j_n rst_n arm vdd vss bbpd_arm

* set gates
* The reference side copies the J side gate for gate, with the arm input tied high.
xsetj j arm set_j_n vdd vss bbpd_nand2 wn=1.2u wp=0.6u $ fast fall, sets the flag
xsetr ckref vdd set_ref_n vdd vss bbpd_nand2 wn=1.2u wp=0.6u $ fast fall, sets the flag

* held flags
* flag_j stays set until clr in cycle 3 of the next run, because a cold start can lead by most of a period.
xflagj set_j_n clr_n rst_n flag_j flag_j_n vdd vss bbpd_flag
xflagr set_ref_n ckref_d rst_n flag_ref flag_ref_n vdd vss bbpd_flag
xcwfj flag_j vss cparasitic c={kwire*2f}
xcwfr flag_ref vss cparasitic c={kwire*2f}

* arbiter
* Both grants see the same two inverters, so the flop load cannot unbalance the arbiter near a tie.
xgrantj grant_ref_n flag_j grant_j_n vdd vss bbpd_nand2 wn=3u wp=0.42u $ wide pull-down, fast regeneration
xgrantr grant_j_n flag_ref grant_ref_n vdd vss bbpd_nand2 wn=3u wp=0.42u $ wide pull-down, fast regeneration
xsensej grant_j_n sense_j vdd vss bbpd_inv $ light load on the grant
xsenser grant_ref_n sense_ref vdd vss bbpd_inv $ light load on the grant
xfirstj sense_ref j_first vdd vss bbpd_inv wn=0.74u wp=1.12u $ drives the capture flop
xfirstr sense_j ref_first vdd vss bbpd_inv wn=0.74u wp=1.12u $ unused copy, keeps the sides equal
xcwfirstj j_first vss cparasitic c={kwire*2f}
xcwfirstr ref_first vss cparasitic c={kwire*2f}

* overrun: sel_ref low or a high at the reference edge
* The latch shuts on ckref itself, ahead of a (about 60 ps later) and sel_ref (about 200 ps later).
xainv a a_n vdd vss bbpd_inv wn=0.3u wp=0.42u $ level only
xcond sel_ref a_n overrun_now vdd vss bbpd_nand2 $ level only
xoverrun overrun_now ckref ckref_n overrun_held overrun_held_n vdd vss bbpd_latch $ same pin load as xarm
xcwheld overrun_held vss cparasitic c={kwire*3f}

* clk_ctl delay chain
* About 370 ps at tt rather than 300, because near a tie at ss and -40 C the arbiter needs most of it.
xd1 ckref_n delay1 vdd vss bbpd_inv wn=0.3u wp=0.6u l=0.45u $ long channel, most of the delay
xd2 delay1 delay2 vdd vss bbpd_inv $ sharpens the slow edge
xd3 delay2 delay3 vdd vss bbpd_inv $ plain stage
xd4 delay3 delay4 vdd vss bbpd_inv wn=1u wp=1.5u $ drives the output and flop clock drivers
xd5 delay4 clk_ctl vdd vss bbpd_inv wn=1.48u wp=2.24u $ controller input and wire
xcwck clk_ctl vss cparasitic c={kwire*5f}

* flop clocks, in parallel with the output driver
* capture_n is taken one stage early through an always-on pass gate, so both phases switch together
* and the slave keeper lets go at once. A plain inverter after capture cost about 60 ps of clock to output.
xck delay4 capture vdd vss bbpd_inv wn=1u wp=1.5u $ two pass gates and two keepers
xsplitn delay3 vdd split vss sg13_lv_nmos w=0.5u l=0.13u $ stands in for one inverter delay
xsplitp delay3 vss split vdd sg13_lv_pmos w=0.74u l=0.13u $ stands in for one inverter delay
xckn split capture_n vdd vss bbpd_inv wn=1u wp=1.5u $ mirror of xck
xcwcap capture vss cparasitic c={kwire*2f}
xcwcapn capture_n vss cparasitic c={kwire*2f}

* capture
xcapj j_first capture capture_n early early_n vdd vss bbpd_flop $ sized in bbpd_flop
xcapo overrun_held capture capture_n overrun overrun_n vdd vss bbpd_flop $ sized in bbpd_flop
xcwe early vss cparasitic c={kwire*3f}
xcwo overrun vss cparasitic c={kwire*3f}
.ends bbpd

* srflop: pulse-triggered SR flip-flop, reset dominant

.subckt srflop s r rst_n a vdd vss

* set window
* The set stack conducts while s is high and sdb has not fallen yet, so the RC delay
* from s to sdb is the set pulse.
xrs s sn vss rppd w=0.5u l=17u $ RC sets the window, poly with a low temperature coefficient
xmcs vss sn vss vss sg13_lv_nmos w=0.6u l=0.5u $ gate capacitor of the RC
xmpsd sdb sn vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the middle of the set stack
xmnsd sdb sn vss vss sg13_lv_nmos w=1u l=0.13u $ drives the middle of the set stack

* reset pulse
* rpb is low for one RC delay after r rises, and stays low while rst_n is low.
xrr r rn vss rppd w=0.5u l=7.5u $ shorter than the set side, the AOI adds its own delay
xmcr vss rn vss vss sg13_lv_nmos w=0.6u l=0.5u $ same as the set side
xmprd rdb rn vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as the set side
xmnrd rdb rn vss vss sg13_lv_nmos w=1u l=0.13u $ same as the set side
xmprst rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xmnrst rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ static
xmnrp1 rpb r rpx vss sg13_lv_nmos w=4u l=0.13u $ pulse start, fast edge next to the node
xmnrp2 rpx rdb vss vss sg13_lv_nmos w=4u l=0.13u $ pulse start
xmnrp3 rpb rst vss vss sg13_lv_nmos w=1u l=0.13u $ clear, static
xmprp1 rpy r vdd vdd sg13_lv_pmos w=1u l=0.13u $ pulse end only
xmprp2 rpy rdb vdd vdd sg13_lv_pmos w=4u l=0.13u $ pulse end only
xmprp3 rpb rst rpy vdd sg13_lv_pmos w=5u l=0.13u ng=2 $ static, wide for a sharp pulse end
xcw1 rpb vss cparasitic c={kwire*1.5f}

* latch node
* rpb also blocks the set stack, so a set that overlaps a reset acts only after it.
xmnq1 q s q1 vss sg13_lv_nmos w=4.5u l=0.13u ng=2 $ set stack of three, s switches next to the node
xmnq2 q1 sdb q2 vss sg13_lv_nmos w=4.5u l=0.13u ng=2 $ set stack of three
xmnq3 q2 rpb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 $ blocks set during reset
xmpq q rpb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ reset
xmpk1 qk q vdd vdd sg13_lv_pmos w=1u l=0.13u $ keeper sense, sets how fast a tie resolves
xmnk1 qk q vss vss sg13_lv_nmos w=0.5u l=0.13u $ keeper sense, sets how fast a tie resolves
xmpk2 q qk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ keeper, loses to set and reset
xmnk2 q qk vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, loses to set and reset
xcw2 q vss cparasitic c={kwire*1f}

* output
xmpa a q vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 $ about 35 fF of fanout
xmna a q vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ equal edges with the pmos
xcw3 a vss cparasitic c={kwire*3f}

.ends srflop

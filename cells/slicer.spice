* StrongARM slicer

.subckt slicer inp inn clk qp qn vdd vss

* Clocked tail and input pair
xmtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; strong tail, the latch current flows through it
xminp dn inp tail vss sg13_lv_nmos w=8u l=0.15u ng=4 ; 1.2 um2 for offset, short L for latch current
xminn dp inn tail vss sg13_lv_nmos w=8u l=0.15u ng=4 ; matched to xminp

* Bleed the tail
* With the clock low the tail is otherwise set by the leakage of the off switch against the
* pair's subthreshold current, which gives the operating point nothing to hold at cold corners.
xmbleed tail vdd vss vss sg13_lv_nmos w=0.15u l=8u ng=1 ; about 2 uA, common to both sides so no offset

* Regenerative latch
xmnn xn xp dn vss sg13_lv_nmos w=8u l=0.13u ng=4 ; cross-coupled, wide so the latch regenerates fast at ss_hot
xmnp xp xn dp vss sg13_lv_nmos w=8u l=0.13u ng=4 ; matched to xmnn
xmpn xn xp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; cross-coupled, keeps both outputs high enough for the NMOS pair to regenerate
xmpp xp xn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; matched to xmpn

* Precharge
xmrxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; ample for a 500 ps reset phase
xmrxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; ample for a 500 ps reset phase
xmrdn dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; resets the inner nodes, removes memory
xmrdp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; resets the inner nodes, removes memory

* Set and reset buffers
* Keep the SR stage off the latch outputs. An SR latch driven straight from xn and xp
* coupled its own switching back into them and reversed slow decisions.
xmbsn set xn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pull-down, trip point near 0.5 V
xmbsp set xn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pull-up, trip point near 0.5 V
xmbrn reset xp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matched to the set buffer
xmbrp reset xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matched to the set buffer

* Output drivers
* xn low pulls qp up and set pulls qn down, and the reverse for xp. In the reset phase every
* driver is off and the keeper holds the last decision for the whole cycle.
xmdpu qp xn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; sized for the demux flop and 5 fF of route
xmdpd qp reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; sized for the demux flop and 5 fF of route
xmdnu qn xp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; matched to the qp driver
xmdnd qn set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matched to the qp driver

* Keeper
xmkpn qp qn vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; weak, overridden by the drivers
xmkpp qp qn vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; weak, overridden by the drivers
xmknn qn qp vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; matched to the qp keeper
xmknp qn qp vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; matched to the qp keeper

.ends slicer

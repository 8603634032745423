* Demux flip-flops

* Static master-slave flip-flop, captures on the rising edge of ck
.subckt demux_flop d ck ckb q vdd vss

* Hold the input in the master
xm1 d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; input gate, 2x min for 1 GHz at ss_hot
xm2 d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; input gate, pairs with xm1
xm3 mx m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives the slave gate and one feedback inverter
xm4 mx m vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; 1.5x the NMOS for balanced edges
xm5 mf mx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper, gated so it never fights the input
xm6 mf mx vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper
xm7 mf ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper gate
xm8 mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper gate

* Pass it to the slave
xm9 mx ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; transfer gate, same as the input gate
xm10 mx ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; transfer gate
xm11 q s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives the next flop and one keeper
xm12 q s vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; 1.5x the NMOS for balanced edges
xm13 sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper
xm14 sf q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper
xm15 sf ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper gate
xm16 sf ck s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper gate
.ends demux_flop

* Same flip-flop with an asynchronous reset that forces q low
.subckt demux_flop_reset d ck ckb rst q vdd vss

* Hold the input in the master
xm1 d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; input gate, 2x min for 1 GHz at ss_hot
xm2 d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; input gate, pairs with xm1
xm3 mx m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NOR pull-down, as the plain flop
xm4 mx rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset pull-down
xm5 mx m mp vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; stacked pull-up, 2x the plain flop's 0.45u
xm6 mp rst vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; stacked pull-up
xm7 mf mx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper
xm8 mf mx vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper
xm9 mf ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper gate
xm10 mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper gate

* Pass it to the slave
xm11 mx ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; transfer gate, same as the input gate
xm12 mx ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; transfer gate
xm13 q s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NOR pull-down
xm14 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; reset pull-down
xm15 q s sp vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; stacked pull-up, 2x for the series pair
xm16 sp rst vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ; stacked pull-up
xm17 sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper
xm18 sf q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper
xm19 sf ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper gate
xm20 sf ck s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper gate
.ends demux_flop_reset

* Output flip-flop with a stronger q stage for the wire to the logic
.subckt demux_flop_out d ck ckb q vdd vss

* Hold the input in the master
xm1 d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; input gate, as the plain flop
xm2 d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; input gate
xm3 mx m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as the plain flop
xm4 mx m vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; 1.5x the NMOS
xm5 mf mx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper
xm6 mf mx vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper
xm7 mf ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper gate
xm8 mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper gate

* Pass it to the slave
xm9 mx ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; transfer gate
xm10 mx ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; transfer gate
xm11 q s vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; 12 fF of wire and flop input in under 100 ps
xm12 q s vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ; 1.5x the NMOS
xm13 sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper
xm14 sf q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper
xm15 sf ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; min keeper gate
xm16 sf ck s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; min keeper gate
.ends demux_flop_out

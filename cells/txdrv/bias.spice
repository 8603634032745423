* Driver bias

.subckt txdrv_bias en vref enable_n ref_p ref_n ref_shifted gm_p gm_n vdd vss

* Invert enable
xm_en_p enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic inverter, light load
xm_en_n enable_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic inverter, light load

* Set gm with a constant-gm core
xm_gm_p1 gm_core gm_p vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ; 37 uA at 0.3 V overdrive
xm_gm_p2 gm_p gm_p vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ; matched to gm_p1
xm_gm_n1 gm_core gm_core vss vss sg13_lv_nmos w=7u l=0.26u ng=1 ; one finger of the OTA input devices
xm_gm_n2 gm_p gm_core gm_source vss sg13_lv_nmos w=28u l=0.26u ng=4 ; four fingers, so gm of one finger is about 1/Rs

* Mirror into a long NMOS for the OTA tail
xm_gm_copy gm_n gm_p vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ; matched to gm_p1
xm_gm_diode gm_n gm_n vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; long unit, tails match within a few percent
xr_gm gm_source vss vss rppd w=1u l=7u b=0 ; 1.9 kohm sets unit gm near 0.5 mS

* Start the core
xm_start gm_core start vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; kicks gm_core until the core conducts
xm_start_sense start gm_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; outruns start_pull once the core runs
xm_start_pull start en vss vss sg13_lv_nmos w=0.3u l=5u ng=1 ; weak, 9.2 uA at tt, 5.3 to 13.9 uA over the corners
xm_start_off start en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds start-up off while idle

* Compare vref with the reference resistor
* Feed the tail from its own wide diode, because a copy of gm_p needs 0.29 to 0.42 V of Vsd
* and the tail has only 0.16 V at ss, -20 C and 1.14 V.
xm_amp_bias amp_bias gm_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; a quarter of the gm_n diode, 8.5 uA at tt
xm_amp_bias_diode amp_bias amp_bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; weak inversion, low saturation voltage, small gate for a fast wake
xm_amp_tail amp_source amp_bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; matched to amp_bias_diode
xm_amp_ref amp_mirror vref amp_source amp_source sg13_lv_pmos w=120u l=0.5u ng=24 ; deep weak inversion keeps the tail above 0.15 V at ss_cold
xm_amp_sense amp_out x amp_source amp_source sg13_lv_pmos w=120u l=0.5u ng=24 ; matched to amp_ref
xm_amp_load1 amp_mirror amp_mirror vss vss sg13_lv_nmos w=1u l=4u ng=1 ; long, about the current density of amp_drive
xm_amp_load2 amp_out amp_mirror vss vss sg13_lv_nmos w=1u l=4u ng=1 ; matched to amp_load1

* Set the dominant pole
* Put a resistor in series with the capacitor for a zero near 16 MHz. With the capacitor alone
* a 10 mV vref step overshot node x by 33 % at ff_cold, and twice the capacitor still left 20 %.
xc_amp amp_zero vss cap_cmim w=36.5u l=36.5u ; 2 pF dominant pole of the reference loop
xr_amp_zero amp_out amp_zero vss rppd w=1u l=19u b=0 ; 5 kohm, 3.5 kohm overshoots more when hot and 15 kohm more at ff_cold

* Turn the amplifier output into ref_p
* The amplifier drives an NMOS gate and ref_p hangs on a PMOS diode, so both pair drains sit
* one NMOS Vgs above ground. With ref_p on the pair itself, ref_p rose with the supply until
* the input device lost its Vds at 110 C and 1.26 V.
xm_amp_drive ref_p amp_out vss vss sg13_lv_nmos w=2u l=4u ng=1 ; 10 uA, two loads wide
xm_amp_diode ref_p ref_p vdd vdd sg13_lv_pmos w=1.6u l=0.3u ng=1 ; a fifth of the reference unit

* Drive vref across rppd
* Place the shift resistor above the reference resistor, so that this source sits at the
* same Vsd as the tap shift source and the CMFB takes its reference input from here.
* A copy of this branch would add the mismatch of one more source to the common mode.
xm_ref ref_top ref_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; unit source, 50 uA
xr_ref_shift ref_top x vss rppd w=1u l=3.6u b=0 ; 1 kohm, 50 mV shift
xr_ref x vss vss rppd w=1u l=45.8u b=0 ; 11.9 kohm, 50 uA at 0.6 V

* Filter the OTA reference
* Hold the OTA reference gates with a capacitor behind a resistor, so that the capacitor
* stays out of the reference loop and the loop can be fast enough to wake in time.
xr_ref_filter ref_top ref_shifted vss rppd w=1u l=77.5u b=0 ; 20 kohm, no DC current
xc_ref_filter ref_shifted vss cap_cmim w=36.5u l=36.5u ; 2 pF holds the OTA reference gates still

* Copy the reference to NMOS
xm_ref_copy ref_n ref_p vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 ; unit source, 50 uA
xm_ref_diode ref_n ref_n vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ; NMOS unit for 50 uA

* Clamp in idle
xm_off_gm_p gm_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clamp only
xm_off_gm_n gm_core enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clamp only
xm_off_ref_p ref_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clamp only
xm_off_ref_n ref_n enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clamp only
xm_off_tail gm_n enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clamp only
xm_off_amp_bias amp_bias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clamp only
xm_off_amp amp_out enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clamp only, keeps ref_p off the diode in idle
.ends

* Sampler switch driver: phase decode, break-before-make and reset, static hv CMOS on avdd
.subckt switch_driver avdd avss osc_hv sel_ref sel_x rst_n bias_ok s_in s_in_b s_ref s_ref_b s_cm s_cm_b rst rst_b

* ready and reset outputs, unit gates are 0.5u NMOS and 1u PMOS
xn_rdy1 ready_n rst_n rdy_mid avss sg13_hv_nmos w=1u l=0.45u ng=1
xn_rdy2 rdy_mid bias_ok avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xp_rdy1 ready_n rst_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_rdy2 ready_n bias_ok avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xn_rdy ready ready_n avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_rdy ready ready_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xn_rst rst ready avss avss sg13_hv_nmos w=1u l=0.45u ng=1          ; 2x unit for the reset lines to three blocks
xp_rst rst ready avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
xn_rstb rst_b rst avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xp_rstb rst_b rst avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1

* select decode
xn_refb sel_ref_b sel_ref avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_refb sel_ref_b sel_ref avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xn_xb sel_x_b sel_x avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_xb sel_x_b sel_x avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1

xn_pin1 pick_in sel_x_b avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; NOR, series PMOS at 2x
xn_pin2 pick_in sel_ref avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_pin1 pin_mid sel_x_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
xp_pin2 pick_in sel_ref pin_mid avdd sg13_hv_pmos w=2u l=0.4u ng=1

xn_pref1 pick_ref sel_ref_b avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xn_pref2 pick_ref sel_x avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_pref1 pref_mid sel_ref_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
xp_pref2 pick_ref sel_x pref_mid avdd sg13_hv_pmos w=2u l=0.4u ng=1

* gate with osc_hv and ready
xn_goin1 go_in_n osc_hv goin_m1 avss sg13_hv_nmos w=1.5u l=0.45u ng=1 ; NAND3, series NMOS at 3x
xn_goin2 goin_m1 ready goin_m2 avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xn_goin3 goin_m2 pick_in avss avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xp_goin1 go_in_n osc_hv avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_goin2 go_in_n ready avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_goin3 go_in_n pick_in avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xn_goin go_in go_in_n avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_goin go_in go_in_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1

xn_goref1 go_ref_n osc_hv goref_m1 avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xn_goref2 goref_m1 ready goref_m2 avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xn_goref3 goref_m2 pick_ref avss avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xp_goref1 go_ref_n osc_hv avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_goref2 go_ref_n ready avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_goref3 go_ref_n pick_ref avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xn_goref go_ref go_ref_n avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_goref go_ref go_ref_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1

xn_gob1 go_b go_in avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xn_gob2 go_b go_ref avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_gob1 gob_mid go_in avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
xp_gob2 go_b go_ref gob_mid avdd sg13_hv_pmos w=2u l=0.4u ng=1

* inp switch: closes only while the vcm switch is open now and has been for the delay
* Each line and gate between an osc edge and a switch costs the whole-circuit transient about 80 time
* points a period, so the decode takes s_cm_b and the select gates as they are, with no buffers.
xn_in1 in_n go_in in_m1 avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xn_in2 in_m1 s_cm_b in_m2 avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xn_in3 in_m2 cm_off_dly avss avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xp_in1 in_n go_in avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_in2 in_n s_cm_b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_in3 in_n cm_off_dly avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xn_sin s_in in_n avss avss sg13_hv_nmos w=1u l=0.45u ng=1            ; 2x unit for two switch gates and the line
xp_sin s_in in_n avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
xn_sinb s_in_b s_in avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xp_sinb s_in_b s_in avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1

* refp switch
xn_ref1 ref_n go_ref ref_m1 avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xn_ref2 ref_m1 s_cm_b ref_m2 avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xn_ref3 ref_m2 cm_off_dly avss avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xp_ref1 ref_n go_ref avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_ref2 ref_n s_cm_b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_ref3 ref_n cm_off_dly avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xn_sref s_ref ref_n avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xp_sref s_ref ref_n avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
xn_srefb s_ref_b s_ref avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xp_srefb s_ref_b s_ref avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1

* both signal switches open, NOR of the two gates
xn_sig1 sig_off s_in avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xn_sig2 sig_off s_ref avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_sig1 sig_mid s_in avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1       ; series PMOS at 2x
xp_sig2 sig_off s_ref sig_mid avdd sg13_hv_pmos w=2u l=0.4u ng=1

* vcm switch: closes only while both signal switches are open now and have been for the delay
xn_cm1 cm_n go_b cm_m1 avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xn_cm2 cm_m1 sig_off cm_m2 avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xn_cm3 cm_m2 sig_off_dly avss avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xp_cm1 cm_n go_b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_cm2 cm_n sig_off avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_cm3 cm_n sig_off_dly avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xn_scm s_cm cm_n avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xp_scm s_cm cm_n avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
xn_scmb s_cm_b s_cm avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xp_scmb s_cm_b s_cm avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1

* break-before-make delays
* Each line holds the closing switch off for about 30 ns after the opening one has reached its
* rails, at every corner. The NAND3 also takes the undelayed signal, so a switch that starts to
* close locks the other one out at once, even after a pulse shorter than the line. A long inverter
* ramps a MIM capacitor at nearly constant current and a short one squares the ramp, so each line
* has one slow node. Four slow inverter stages cost the whole-circuit transient about 1800 time
* points a period.
xn_dcm1 dcm1 s_cm_b avss avss sg13_hv_nmos w=0.5u l=10u ng=1         ; about 10 uA into the ramp
xp_dcm1 dcm1 s_cm_b avdd avdd sg13_hv_pmos w=1.5u l=10u ng=1         ; 3x for the PMOS mobility
xc_dcm dcm1 avss cap_cmim w=12.6u l=12.6u                            ; 0.24 pF ramp
xn_dcm2 cm_off_dly dcm1 avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_dcm2 cm_off_dly dcm1 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1

xn_dsig1 dsig1 sig_off avss avss sg13_hv_nmos w=0.5u l=10u ng=1
xp_dsig1 dsig1 sig_off avdd avdd sg13_hv_pmos w=1.5u l=10u ng=1
xc_dsig dsig1 avss cap_cmim w=12.6u l=12.6u
xn_dsig2 sig_off_dly dsig1 avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_dsig2 sig_off_dly dsig1 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
.ends switch_driver

* bias with the devices around the three loop cuts, as the schematic gives them
.subckt bias avdd avss iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok
xmn_inc iref vcn n_in avss sg13_hv_nmos w=4u l=1u ng=1
xmn_otac ib_ota vcn n_ota avss sg13_hv_nmos w=4u l=1u ng=1
xmp_rp d_p vbp_ref avdd avdd sg13_hv_pmos w=4.8u l=210u ng=1
xmp_fol avss d_p vbp_ref vbp_ref sg13_hv_pmos w=20u l=1u ng=4
xmp_pk_dp d_p present avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1
xmn_rn d_n vbn_ref avss avss sg13_hv_nmos w=2.6u
+ l=385u ng=1
xmn_pk_dn d_n parked avss avss sg13_hv_nmos w=0.5u l=2u ng=1
xc_dpu avdd d_p cap_cmim w=31.6u l=31.6u
.ends
.subckt ota avdd avss inm inp out ibias
xmb0 ibias ibias avdd avdd sg13_hv_pmos w=2u l=4u ng=1
.ends ota

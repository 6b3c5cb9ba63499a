* bias with the PMOS reference drawn twice
.subckt bias avdd avss iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok
xmn_inc iref vcn n_in avss sg13_hv_nmos w=4u l=1u ng=1
xmp_rp d_p vbp_ref avdd avdd sg13_hv_pmos w=4.8u l=210u ng=1
xmp_rp2 d_p vbp_ref avdd avdd sg13_hv_pmos w=4.8u l=210u ng=1
xmn_rn d_n vbn_ref avss avss sg13_hv_nmos w=2.6u l=385u ng=1
.ends

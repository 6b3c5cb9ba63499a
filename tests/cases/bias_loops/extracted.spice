* bias as an extraction gives it, drains and sources in either order
.subckt bias avdd avss iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok
XM0 n_in vcn iref avss sg13_hv_nmos w=4e-06 l=1e-06 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
XM1 avdd vbp_ref d_p avdd sg13_hv_pmos w=4.8e-06 l=0.00021 ng=1 ad=1.6e-12 as=1.6e-12 pd=1e-05 ps=1e-05
XM2 d_n vbn_ref avss avss sg13_hv_nmos w=2.6e-06 l=0.000385 ng=1 ad=8.8e-13 as=8.8e-13 pd=6e-06 ps=6e-06
XM3 ib_ota vcn n_ota avss sg13_hv_nmos w=4e-06 l=1e-06 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
Cw0 vbp_ref avss 1e-15
.ends bias

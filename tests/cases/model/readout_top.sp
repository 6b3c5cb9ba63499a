* top level with couplings to vg
.subckt readout avdd avss vg s_in s_ref
xa vg avss cparasitic c=50f
xk_in s_in vg cparasitic c=0.3f
xk_ref vg s_ref
+ cparasitic c=0.2f                   ; continued line
xm1 vg s_in avss avss sg13_hv_nmos w=1u l=1u
.ends readout

* Sampling capacitor Cs and its three plate switches
.subckt sampler avdd avss inp refp vcm vg s_in s_in_b s_ref s_ref_b s_cm s_cm_b

* Cs = 22 pF, Metal5 bottom plate on the switch side
* No select line is routed near vg, which sees only the top plates.
xc_s1 vg plate cap_cmim w=60.5u l=60.5u                       ; 5.5 pF each, under the 5625 um2 of MIM.g
xc_s2 vg plate cap_cmim w=60.5u l=60.5u
xc_s3 vg plate cap_cmim w=60.5u l=60.5u
xc_s4 vg plate cap_cmim w=60.5u l=60.5u

* plate switches
xn_in plate s_in inp avss sg13_hv_nmos w=4u l=0.45u ng=2      ; 0.7 kOhm worst at ss_cold, small beside 100 kOhm
xp_in plate s_in_b inp avdd sg13_hv_pmos w=4u l=0.4u ng=2
xn_ref plate s_ref refp avss sg13_hv_nmos w=4u l=0.45u ng=2   ; same as the inp switch
xp_ref plate s_ref_b refp avdd sg13_hv_pmos w=4u l=0.4u ng=2
xn_cm plate s_cm vcm avss sg13_hv_nmos w=4u l=0.45u ng=2      ; same as the inp switch
xp_cm plate s_cm_b vcm avdd sg13_hv_pmos w=4u l=0.4u ng=2
.ends sampler

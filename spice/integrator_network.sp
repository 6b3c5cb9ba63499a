* Integrator network: Cint, Coff, the output load and the reset switch around the OTA
.subckt integrator_network avdd avss vg vint osc_hv rst rst_b

* feedback and offset capacitors, Metal5 plate on the driven side
xcint vg vint cap_cmim w=54.7u l=54.7u                        ; 4.5 pF, the vint step at 3.6 V stays inside the OTA's swing
xcoff vg osc_hv cap_cmim w=18.75u l=18.75u                     ; 0.53 pF, the shortest half period keeps 12 tau_s

* Output load, 64 pF in units under the kit's 5625 um2 limit per MIM. The OTA gm reaches
* 0.56 mS at ss_cold, and this load keeps the crossover near 1 MHz at a feedback factor of 0.8.
xcl1 vint avss cap_cmim w=73u l=73u
xcl2 vint avss cap_cmim w=73u l=73u
xcl3 vint avss cap_cmim w=73u l=73u
xcl4 vint avss cap_cmim w=73u l=73u
xcl5 vint avss cap_cmim w=73u l=73u
xcl6 vint avss cap_cmim w=73u l=73u
xcl7 vint avss cap_cmim w=73u l=73u
xcl8 vint avss cap_cmim w=73u l=73u

* reset switch across Cint, under 1 kOhm so that the loop keeps its margin in reset
xmrn vint rst vg avss sg13_hv_nmos w=4u l=0.5u ng=1
xmrp vint rst_b vg avdd sg13_hv_pmos w=4u l=0.5u ng=1
.ends integrator_network

* Integrator: OTA with Cint, Coff, the output load and the reset switch
.subckt integrator avdd avss vcm vg vint osc_hv rst rst_b ibias
xota avdd avss vg vcm vint ibias ota
xnetwork avdd avss vg vint osc_hv rst rst_b integrator_network
.ends integrator

* The loop bench instantiates the OTA and this network on their own so that it can put its
* probe between them. Keep every device of the integrator other than the OTA in here.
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

* wire loads, vint with the Metal5 plate of Cint
xw_vg vg avss cparasitic c=50f
xw_vint vint avss cparasitic c=80f
.ends integrator_network
